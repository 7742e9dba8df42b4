# MIM CAPACITOR ARRAY

namespace eval monocap {

    # Drawn unit sizes. Lengths are in Magic internal units (0.005 um).
    variable mim_sizes {
        10 {unit mim_unit_10 dummy mim_dummy_10 pitch 2400}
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
        set pitch [dict get $size pitch]

        check_mim_leaf $unit {TOP BOT} $pitch
        if {$ring > 0} {
            check_mim_leaf $dummy {BOT} $pitch
        }
        build_cell $name {
            # UNITS AND RING
            set body {}
            for {set row 0} {$row < $rows + 2 * $ring} {incr row} {
                for {set column 0} {$column < $columns + 2 * $ring} {incr column} {
                    set x [expr {$column * $pitch}]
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

            # TOP ON METAL5
            # One via4 lands on the centre of the first unit of every active
            # row, and the straps meet in a spine along the left edge.
            set half [expr {$pitch / 2}]
            set strap 200                               ;# half width, 2 um straps
            set landing 140                             ;# half width of the metal4 pad
            set cut 118                                 ;# half width of via4 with its borders
            set first [expr {$ring * $pitch + $half}]
            for {set row $ring} {$row < $ring + $rows} {incr row} {
                set y [expr {$row * $pitch + $half}]
                paint_box metal4 [expr {$first - $landing}] [expr {$y - $landing}] [expr {$first + $landing}] [expr {$y + $landing}]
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
            paint_box metal3 0 0 200 200
            label BOT c metal3
            port make 2
            select clear

            set notes [list \
                "$rows x $columns $unit, ring of $ring $dummy" \
                "pitch [expr {$pitch * 0.005}] um"]
            write_netlist $name {TOP BOT} $body $notes
        }
        return $name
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
    }

    proc format_um {bounds} {
        set words {}
        foreach value $bounds {
            lappend words [format %g [expr {$value * 0.005}]]
        }
        return [join $words { }]
    }
}
