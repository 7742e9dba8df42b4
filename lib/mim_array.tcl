# MIM CAPACITOR ARRAY

namespace eval monocap {

    # Drawn sizes in um.
    variable mim_sizes {
        10 {unit mim_unit_10 dummy mim_dummy_10 pitch 12.0 landing centre}
        50 {unit mim_stack_50 dummy mim_stack_dummy_50 pitch 50.0 landing pad}
        out50 {unit mim_out_50 dummy mim_out_dummy_50 pitch 50.0 landing pad}
    }

    # spine_gap keeps the TOP spine a metal5 space clear of the units
    # when there is no ring.
    variable mim_wiring_sizes {
        strap_width 2.0
        centre_pad_width 1.4
        via4_width 1.18
        bot_pad_width 1.0
        spine_width 4.0
        spine_gap 1.5
    }

    proc mim_wiring_size {key} {
        variable mim_wiring_sizes
        return [expr {round([dict get $mim_wiring_sizes $key] * 200)}]
    }

    proc mim_array {args} {
        variable mim_sizes
        set spec [list \
            {-rows int 1 64} \
            {-cols int 1 64} \
            [list -unit choice [dict keys $mim_sizes] {}] \
            {-dummies int 0 4}]
        set options [parse_options monocap::mim_array $spec $args]
        set name [dict get $options name]
        set rows [dict get $options -rows]
        set columns [dict get $options -cols]
        set ring [dict get $options -dummies]
        set size [dict get $mim_sizes [dict get $options -unit]]
        set unit [dict get $size unit]
        set dummy [dict get $size dummy]
        set pitch [expr {round([dict get $size pitch] * 200)}]
        set landing [dict get $size landing]

        set outline [check_mim_leaf $unit {TOP BOT} $pitch]
        if {$ring > 0} {
            check_mim_leaf $dummy {BOT} $pitch
        }
        if {$landing eq "pad"} {
            set top_pad [dict get $outline TOP]
            if {[lindex $top_pad 0] != 0} {
                forget_cell $unit
                error "monocap::mim_array: the TOP pad of leaf $unit starts at [format_um [lrange $top_pad 0 0]] um, it must reach the left edge"
            }
            set left [expr {[mim_wiring_size spine_width] + [mim_wiring_size spine_gap]}]
        } else {
            set left 0
        }

        build_cell $name {
            set body [place_mim_units $unit $dummy $rows $columns $ring $pitch $left]
            if {$landing eq "pad"} {
                wire_mim_pads $rows $ring $pitch $left $top_pad
            } else {
                wire_mim_centres $rows $ring $pitch
            }
            set notes [list \
                "$rows x $columns $unit, ring of $ring $dummy" \
                "pitch [expr {$pitch * 0.005}] um"]
            write_netlist $name {TOP BOT} $body $notes
        }
        return $name
    }

    # Returns the netlist lines of the units and the ring.
    proc place_mim_units {unit dummy rows columns ring pitch left} {
        set body {}
        for {set row 0} {$row < $rows + 2 * $ring} {incr row} {
            for {set column 0} {$column < $columns + 2 * $ring} {incr column} {
                set x [expr {$left + $column * $pitch}]
                set y [expr {$row * $pitch}]
                box values ${x}i ${y}i ${x}i ${y}i
                if {$row >= $ring && $row < $ring + $rows && $column >= $ring && $column < $ring + $columns} {
                    getcell $unit
                    identify unit_${row}_$column
                    lappend body "Xunit_${row}_$column TOP BOT $unit"
                } else {
                    getcell $dummy
                    identify dummy_${row}_$column
                    lappend body "Xdummy_${row}_$column BOT $dummy"
                }
            }
        }
        select clear
        return $body
    }

    # TOP ON METAL5 STRAPS
    # One via4 lands on the centre of the first unit of every active row,
    # and the straps meet in a spine along the left edge.
    proc wire_mim_centres {rows ring pitch} {
        set half [expr {$pitch / 2}]
        set strap [expr {[mim_wiring_size strap_width] / 2}]
        set pad [expr {[mim_wiring_size centre_pad_width] / 2}]
        set cut [expr {[mim_wiring_size via4_width] / 2}]
        set first [expr {$ring * $pitch + $half}]
        for {set row $ring} {$row < $ring + $rows} {incr row} {
            set y [expr {$row * $pitch + $half}]
            paint_box metal4 [expr {$first - $pad}] [expr {$y - $pad}] [expr {$first + $pad}] [expr {$y + $pad}]
            paint_box via4 [expr {$first - $cut}] [expr {$y - $cut}] [expr {$first + $cut}] [expr {$y + $cut}]
            paint_box metal5 0 [expr {$y - $strap}] [expr {$first + $strap}] [expr {$y + $strap}]
        }
        set low [expr {$ring * $pitch + $half - $strap}]
        set high [expr {($ring + $rows - 1) * $pitch + $half + $strap}]
        paint_box metal5 0 $low [expr {2 * $strap}] $high

        # PINS
        set middle [expr {($ring + $rows / 2) * $pitch + $half}]
        box values 0i [expr {$middle - $strap}]i [expr {2 * $strap}]i [expr {$middle + $strap}]i
        label TOP c metal5
        port make 1

        # BOT on the plate margin of the corner leaf
        set pad [mim_wiring_size bot_pad_width]
        paint_box metal3 0 0 $pad $pad
        label BOT c metal3
        port make 2
        select clear
    }

    # TOP AND BOT ON THE LEFT EDGE
    # The stacked units join BOT on their metal3 sheet and TOP on their
    # metal4 sheet by abutment, and each ties its metal5 to metal3 inside,
    # so that one unit passes LVS alone. The tiler only brings TOP out: a
    # metal5 strap from the spine to the TOP pad of the first unit of
    # every active row, over a band that the dummies keep clear of metal5.
    proc wire_mim_pads {rows ring pitch left top_pad} {
        lassign $top_pad - pad_bottom pad_right pad_top
        set spine [mim_wiring_size spine_width]
        set height [expr {($rows + 2 * $ring) * $pitch}]
        set reach [expr {$left + $ring * $pitch + $pad_right}]
        for {set row $ring} {$row < $ring + $rows} {incr row} {
            set y [expr {$row * $pitch}]
            paint_box metal5 0 [expr {$y + $pad_bottom}] $reach [expr {$y + $pad_top}]
        }
        paint_box metal5 0 0 $spine $height
        paint_box metal3 0 0 $left $height

        # PINS
        box values 0i 0i ${spine}i ${height}i
        label TOP c metal5
        port make 1
        box values 0i 0i ${left}i ${height}i
        label BOT c metal3
        port make 2
        select clear
    }

    # Units join their plates by abutment, so a leaf off its pitch would
    # leave gaps or overlaps in the plates.
    proc check_mim_leaf {leaf ports pitch} {
        set outline [check_leaf monocap::mim_array $leaf $ports]
        set bounds [lmap side {left bottom right top} {dict get $outline $side}]
        if {$bounds ne [list 0 0 $pitch $pitch]} {
            forget_cell $leaf
            error "monocap::mim_array: leaf $leaf spans [format_um $bounds] um, expected [format_um [list 0 0 $pitch $pitch]] um"
        }
        return $outline
    }

    proc format_um {bounds} {
        set words {}
        foreach value $bounds {
            lappend words [format %g [expr {$value * 0.005}]]
        }
        return [join $words { }]
    }
}
