# SWITCH BANK

namespace eval monocap {

    # Drawn sizes in um. A unit leaf holds two 1 um fingers at L 0.15 um.
    variable switch_bank_sizes {
        unit_width 2.0
        length 0.15
        strap_inset 0.35
        stub_width 0.4
        label_length 0.3
        via1_box 0.26
        via1_gap 0.17
        via2_box 0.28
        via2_gap 0.2
        cut_margin 0.03
        m3_surround 0.025
        m3_space 0.3
    }

    variable switch_leaves {nfet_01v8 swn pfet_01v8_hvt swp}

    proc switch_size {key} {
        variable switch_bank_sizes
        return [expr {round([dict get $switch_bank_sizes $key] * 200)}]
    }

    proc switch_bank {args} {
        variable switch_bank_sizes
        variable switch_leaves
        set command monocap::switch_bank
        set unit [dict get $switch_bank_sizes unit_width]
        set options [parse_options $command [list \
            {-segments int 1 16} \
            [list -w um $unit [expr {16 * $unit}] {} $unit] \
            [list -l um [dict get $switch_bank_sizes length] [dict get $switch_bank_sizes length]] \
            [list -type choice [dict keys $switch_leaves] {}]] $args]
        set name [dict get $options name]
        set segments [dict get $options -segments]
        set units [expr {round([dict get $options -w] / $unit)}]
        set leaf [dict get $switch_leaves [dict get $options -type]]

        set outline [check_leaf $command $leaf {D G S B}]
        set left [dict get $outline left]
        set right [dict get $outline right]
        foreach pin {S B} {
            lassign [dict get $outline $pin] low - high
            if {$low != $left || $high != $right} {
                forget_cell $leaf
                error "$command: leaf cell $leaf has $pin short of its sides, so units would not join by abutment"
            }
        }

        build_cell $name {
            draw_switch_bank $outline $segments $units
            set body {}
            for {set segment 0} {$segment < $segments} {incr segment} {
                for {set index 0} {$index < $units} {incr index} {
                    lappend body "X${segment}_$index D$segment G$segment RAIL BODY $leaf"
                }
            }
            write_netlist $name [switch_bank_ports $segments] $body \
                [list "$segments segments of $units $leaf units each, W [dict get $options -w] um and L [dict get $options -l] um a segment"]
        }
        return $name
    }

    proc switch_bank_ports {segments} {
        set ports {RAIL BODY}
        for {set segment 0} {$segment < $segments} {incr segment} {
            lappend ports G$segment
        }
        for {set segment 0} {$segment < $segments} {incr segment} {
            lappend ports D$segment
        }
        return $ports
    }

    proc draw_switch_bank {outline segments units} {
        set cell [dict get $outline cell]
        set pitch [expr {[dict get $outline right] - [dict get $outline left]}]
        set bottom [dict get $outline bottom]
        set top [expr {[dict get $outline top] - $bottom}]
        set width [expr {$segments * $units * $pitch}]
        set via1 [switch_size via1_box]
        set via2 [switch_size via2_box]
        set margin [switch_size cut_margin]
        set surround [switch_size m3_surround]
        set half [expr {[switch_size stub_width] / 2}]
        set label [switch_size label_length]

        # Pin boxes relative to the leaf's lower left corner.
        foreach pin {D G S B} {
            lassign [dict get $outline $pin] x1 y1 x2 y2
            set pins($pin) [list [expr {$x1 - [dict get $outline left]}] [expr {$y1 - $bottom}] \
                [expr {$x2 - [dict get $outline left]}] [expr {$y2 - $bottom}]]
        }

        # UNITS
        # Every unit carries its own via1 on each pin, so the rail and
        # body straps join all of them and each segment strap its own. The
        # cuts keep the metal margin above and below, where every pin has
        # room for it; the drain strip is only one cut wide.
        for {set position 0} {$position < $segments * $units} {incr position} {
            set x [expr {$position * $pitch}]
            place_cell $cell $x 0 X[expr {$position / $units}]_[expr {$position % $units}]
            foreach pin {D G S B} {
                lassign $pins($pin) x1 y1 x2 y2
                fill_cuts via1 $via1 [switch_size via1_gap] [expr {$x + $x1}] [expr {$y1 + $margin}] \
                    [expr {$x + $x2}] [expr {$y2 - $margin}]
            }
        }
        select clear

        # RAIL AND BODY
        lassign $pins(S) - s1 - s2
        lassign $pins(B) - b1 - b2
        paint_box metal2 0 $s1 $width $s2
        paint_box metal2 0 $b1 $width $b2
        set ports [dict create RAIL [list metal2 0 $s1 $label $s2] BODY [list metal2 0 $b1 $label $b2]]

        # SEGMENT STRAPS AND PORTS
        # A gate leaves on metal3 through the bottom edge and a drain
        # through the top edge, both over the segment's middle. The drain's
        # via2 keep clear of the gate stub below them.
        set inset [switch_size strap_inset]
        lassign $pins(G) - g1 - g2
        lassign $pins(D) - d1 - d2
        for {set segment 0} {$segment < $segments} {incr segment} {
            set low [expr {$segment * $units * $pitch + $inset}]
            set high [expr {($segment + 1) * $units * $pitch - $inset}]
            set middle [expr {($low + $high) / 2}]
            paint_box metal2 $low $g1 $high $g2
            paint_box metal2 $low $d1 $high $d2

            set cuts [fill_cuts via2 $via2 [switch_size via2_gap] [expr {$middle - $via2 / 2}] $g1 [expr {$middle + $via2 / 2}] $g2]
            set gate_top [expr {[lindex $cuts 3] + $surround}]
            paint_box metal3 [expr {$middle - $half}] 0 [expr {$middle + $half}] $gate_top
            set drain_low [expr {max($d1, $gate_top + [switch_size m3_space] + $surround)}]
            set cuts [fill_cuts via2 $via2 [switch_size via2_gap] [expr {$middle - $via2 / 2}] $drain_low \
                [expr {$middle + $via2 / 2}] $d2]
            paint_box metal3 [expr {$middle - $half}] [expr {[lindex $cuts 1] - $surround}] [expr {$middle + $half}] $top

            dict set ports G$segment [list metal3 [expr {$middle - $half}] 0 [expr {$middle + $half}] $label]
            dict set ports D$segment [list metal3 [expr {$middle - $half}] [expr {$top - $label}] [expr {$middle + $half}] $top]
        }

        # PORT LABELS
        set index 0
        foreach port [switch_bank_ports $segments] {
            lassign [dict get $ports $port] layer x1 y1 x2 y2
            box values ${x1}i ${y1}i ${x2}i ${y2}i
            label $port c $layer
            port make [incr index]
            port $port class [expr {[string match G* $port] ? "input" : "inout"}]
        }
        select clear
    }

    # Paints as many square cuts of size as fit in the area, gap apart and
    # centred, and returns the box that they cover. An area that holds none
    # is a drawing fault of the leaf.
    proc fill_cuts {layer size gap left bottom right top} {
        set columns [expr {($right - $left + $gap) / ($size + $gap)}]
        set rows [expr {($top - $bottom + $gap) / ($size + $gap)}]
        if {$columns < 1 || $rows < 1} {
            error "no room for a $layer cut in [format_um [list $left $bottom $right $top]] um"
        }
        set x0 [expr {$left + ($right - $left - $columns * $size - ($columns - 1) * $gap) / 2}]
        set y0 [expr {$bottom + ($top - $bottom - $rows * $size - ($rows - 1) * $gap) / 2}]
        for {set column 0} {$column < $columns} {incr column} {
            for {set row 0} {$row < $rows} {incr row} {
                set x [expr {$x0 + $column * ($size + $gap)}]
                set y [expr {$y0 + $row * ($size + $gap)}]
                paint_box $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
            }
        }
        set x1 [expr {$x0 + $columns * $size + ($columns - 1) * $gap}]
        set y1 [expr {$y0 + $rows * $size + ($rows - 1) * $gap}]
        return [list $x0 $y0 $x1 $y1]
    }
}
