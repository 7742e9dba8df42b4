# CELL OUTPUT

namespace eval monocap {

    # Runs body to draw cell name. On any error the cell and its files are
    # removed, so a refused or failed build leaves nothing behind.
    proc build_cell {name body} {
        file delete -force $name.mag $name.spice
        if {[catch {uplevel 1 $body} message options]} {
            discard_cell $name
            return -options $options $message
        }
    }

    proc discard_cell {name} {
        if {$name in [cellname list allcells]} {
            # a loaded cell cannot be deleted, so step off it first
            load monocap_scratch
            catch {cellname delete $name}
            catch {cellname delete monocap_scratch}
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
