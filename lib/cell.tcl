# CELL OUTPUT

namespace eval monocap {

    # Opens a fresh cell name, runs body to draw it and write its netlist,
    # then saves it. On any error the cell and its files are removed, so a
    # refused or failed build leaves nothing behind. Leaves are checked
    # before this, because loading one moves the window off the new cell.
    proc build_cell {name body} {
        discard_cell $name
        if {[catch {
            cellname create $name
            load $name
            if {[cellname list window] ne $name} {
                error "could not open a new cell $name"
            }
            uplevel 1 $body
            save $name
            foreach file [list $name.mag $name.spice] {
                if {![file isfile $file]} {
                    error "$file was not written"
                }
            }
        } message options]} {
            discard_cell $name
            return -options $options $message
        }
    }

    proc discard_cell {name} {
        if {$name in [cellname list allcells]} {
            forget_cell $name
        }
        file delete -force $name.mag $name.spice
    }

    # Writes the subcircuit of a tiled cell. The leaf subcircuits it calls
    # stay in leaves/*.spice.
    proc write_netlist {name ports body {notes {}}} {
        set temporary $name.spice.partial
        set channel [open $temporary w]
        puts $channel "* $name, written by monocap from its tiler arguments"
        foreach note $notes {
            puts $channel "* $note"
        }
        puts $channel ".subckt $name [join $ports]"
        foreach line $body {
            puts $channel $line
        }
        puts $channel ".ends $name"
        close $channel
        file rename -force $temporary $name.spice
    }
}

# LEAF CHECKS

namespace eval monocap {

    # Opens a leaf and returns its outline (left bottom right top, internal
    # units) and the box of each port. Magic makes an empty cell of a missing
    # or unreadable file without an error, and a tiler would place it without
    # complaint, so both are refused here.
    proc check_leaf {command leaf ports} {
        if {$leaf ni [cellname list allcells]} {
            set found {}
            foreach folder [path search] {
                if {[file isfile [file join $folder $leaf.mag]]} {
                    set found [file join $folder $leaf.mag]
                    break
                }
            }
            if {$found eq {}} {
                error "$command: leaf cell $leaf not found, there is no $leaf.mag in Magic's search path"
            }
        }

        set saved [units]
        units internal
        try {
            load $leaf
            select top cell
            lassign [box values] left bottom right top
            set present {}
            for {set index [port first]} {$index >= 0} {set index [port $index next]} {
                lappend present [port $index name]
            }
            select clear
            set missing [lmap port $ports {if {$port in $present} continue; set port}]

            # an empty cell reads back with a 1 by 1 box
            if {$right - $left <= 1 || $top - $bottom <= 1} {
                forget_cell $leaf
                error "$command: leaf cell $leaf loaded empty, its $leaf.mag is damaged or not a layout"
            }
            if {[llength $missing] > 0} {
                forget_cell $leaf
                error "$command: leaf cell $leaf lacks the ports [join $missing {, }], its $leaf.mag is damaged or not this leaf"
            }

            set outline [dict create cell $leaf left $left bottom $bottom right $right top $top]
            foreach port $ports {
                findlabel $port
                dict set outline $port [box values]
            }
        } finally {
            units {*}$saved
        }
        return $outline
    }

    # Drops a cell from memory, so that the next load reads its file again.
    # A loaded cell cannot be deleted, so the window steps off it first.
    proc forget_cell {cell} {
        load monocap_scratch
        catch {cellname delete $cell}
        catch {cellname delete monocap_scratch}
    }
}

# DRAWING

namespace eval monocap {

    proc paint_box {layer left bottom right top} {
        box values ${left}i ${bottom}i ${right}i ${top}i
        paint $layer
    }
}
