# MATCHED DELAY-LINE PAIR

namespace eval monocap {

    # Drawn sizes in um. The guard-ring pieces set the margins, because the
    # ring is tiled from them: its length is a whole number of stage pitches
    # and its height a whole number of vertical pieces.
    variable pair_sizes {
        stage_pitch 1.8
        stage_height 3.2
        ring_width 0.6
        ring_piece_v 1.6
        side_margin 1.8
        row_margin 0.8
        ref_tap_offset -0.2
        out_tap_offset 0.45
        tap_row_height 1.285
        end_extension 0.61
        in_strap_x 0.2
    }

    proc pair {args} {
        set command monocap::pair
        set options [parse_options $command {
            {-style choice {interdigitated} {}}
            {-guard choice {pring} {}}
            {-stages int 4 256 32}
            {-rescue int 2 {-stages - 2} 8}
            {-tap int {-rescue + 1} {-stages - 1} 20}} $args]
        set name [dict get $options name]
        set stages [dict get $options -stages]
        set tap [dict get $options -tap]
        set rescue [dict get $options -rescue]

        # An even rescue tap reads "not arrived" in a rising race on a line
        # that never moves, and the stage before it does so in a falling race.
        if {$rescue % 2 != 0} {
            error "$command: -rescue must be an even stage from 2 to [expr {$stages - 2}], got $rescue"
        }

        set leaf [check_leaf $command sinv {IN OUT VDD VSS}]
        foreach piece {pring_h pring_v pring_c} {
            check_leaf $command $piece {VSS}
        }
        build_cell $name {
            draw_pair $leaf $stages [list $tap $rescue [expr {$rescue - 1}]]
            write_netlist $name [pair_ports] [pair_body $stages $tap $rescue] \
                [list "two lines of $stages sinv stages, TAP at stage $tap, rescue taps at stages $rescue and [expr {$rescue - 1}]" \
                      "reference line on VREF, output line on VOUT, in one p+ guard ring"]
        }
        return $name
    }

    proc pair_ports {} {
        return {IN REF_END OUT_END REF_TAP OUT_TAP REF_RISE OUT_RISE REF_FALL OUT_FALL VREF VOUT VSS}
    }

    # Sizes of pair_sizes in internal units (0.005 um).
    proc pair_size {key} {
        variable pair_sizes
        return [expr {round([dict get $pair_sizes $key] * 200)}]
    }

    proc draw_pair {leaf stages taps} {
        set pitch [pair_size stage_pitch]
        set height [pair_size stage_height]
        set ring [pair_size ring_width]
        set left [expr {$ring + [pair_size side_margin]}]
        set middle [expr {$ring + [pair_size row_margin] + $height}]
        set right [expr {$left + $stages * $pitch}]
        set width [expr {$right + [pair_size side_margin] + $ring}]
        set top [expr {2 * $middle}]

        # LINES
        # The output line is flipped, so both lines share the VSS rail.
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set x [expr {$left + ($stage - 1) * $pitch}]
            place_cell [dict get $leaf cell] $x $middle Xr$stage
            place_cell [dict get $leaf cell] $x [expr {$middle - $height}] Xo$stage
            upsidedown
        }
        select clear

        # The p-taps of the two rows stop 0.1 um apart, closer than tap
        # spacing allows, so one strip covers both.
        paint_box psubdiff [expr {$left + 36}] [expr {$middle - 64}] [expr {$right - 36}] [expr {$middle + 64}]

        # GUARD RING
        draw_ring $width $top
        set ports [dict create]

        # TAPS
        # Every tap leaves the pair upwards on metal3. The output line's
        # column crosses the reference row, so the reference column gets a
        # stub of the same length down over the output row.
        set row [pair_size tap_row_height]
        set ref_y [expr {$middle + $row}]
        set out_y [expr {$middle - $row}]
        set names {REF_TAP OUT_TAP REF_RISE OUT_RISE REF_FALL OUT_FALL}
        foreach stage [concat $taps $stages] {reference output} [concat $names {REF_END OUT_END}] {
            set joint [expr {$left + $stage * $pitch}]
            set ref_x [expr {$joint + [pair_size ref_tap_offset]}]
            set out_x [expr {$joint + [pair_size out_tap_offset]}]
            if {$stage == $stages} {
                set extension [expr {$joint + [pair_size end_extension]}]
                paint_box metal1 $joint [expr {$ref_y - 26}] $extension [expr {$ref_y + 26}]
                paint_box metal1 $joint [expr {$out_y - 26}] $extension [expr {$out_y + 26}]
            }
            via_stack $ref_x $ref_y
            via_stack $out_x $out_y
            paint_box metal3 [expr {$ref_x - 30}] [expr {$out_y - 33}] [expr {$ref_x + 30}] $top
            paint_box metal3 [expr {$out_x - 30}] [expr {$out_y - 33}] [expr {$out_x + 30}] $top
            dict set ports $reference [list metal3 [expr {$ref_x - 30}] [expr {$top - 60}] [expr {$ref_x + 30}] $top]
            dict set ports $output [list metal3 [expr {$out_x - 30}] [expr {$top - 60}] [expr {$out_x + 30}] $top]
        }

        # INPUT
        # One metal2 strap joins the first inputs of both lines.
        set strap_x [expr {$left + [pair_size in_strap_x]}]
        foreach y [list $ref_y $out_y] {
            paint_box metal1 $left [expr {$y - 26}] [expr {$left + 145}] [expr {$y + 26}]
            paint_box via1 [expr {$strap_x - 26}] [expr {$y - 26}] [expr {$strap_x + 26}] [expr {$y + 26}]
        }
        paint_box metal2 [expr {$strap_x - 28}] [expr {$out_y - 32}] [expr {$strap_x + 28}] [expr {$ref_y + 32}]
        paint_box via2 [expr {$strap_x - 28}] [expr {$middle - 28}] [expr {$strap_x + 28}] [expr {$middle + 28}]
        paint_box metal3 [expr {$strap_x - 33}] [expr {$middle - 33}] [expr {$strap_x + 33}] $top
        dict set ports IN [list metal3 [expr {$strap_x - 33}] [expr {$top - 60}] [expr {$strap_x + 33}] $top]

        # SUPPLIES
        # The rails run out over the ring, which has no metal1. VSS picks up
        # the ring on both sides.
        set vref [list [expr {$middle + $height - 86}] [expr {$middle + $height}]]
        set vout [list [expr {$middle - $height}] [expr {$middle - $height + 86}]]
        set vss [list [expr {$middle - 60}] [expr {$middle + 60}]]
        paint_box metal1 $left [lindex $vref 0] $width [lindex $vref 1]
        paint_box metal1 $left [lindex $vout 0] $width [lindex $vout 1]
        paint_box metal1 0 [lindex $vss 0] $width [lindex $vss 1]
        foreach x [list [expr {$ring / 2}] [expr {$width - $ring / 2}]] {
            paint_box viali [expr {$x - 17}] [expr {$middle - 17}] [expr {$x + 17}] [expr {$middle + 17}]
        }
        dict set ports VREF [list metal1 [expr {$width - 60}] [lindex $vref 0] $width [lindex $vref 1]]
        dict set ports VOUT [list metal1 [expr {$width - 60}] [lindex $vout 0] $width [lindex $vout 1]]
        dict set ports VSS [list metal1 [expr {$width - 60}] [lindex $vss 0] $width [lindex $vss 1]]

        # PORTS
        set index 0
        foreach port [pair_ports] {
            lassign [dict get $ports $port] layer x1 y1 x2 y2
            box values ${x1}i ${y1}i ${x2}i ${y2}i
            label $port c $layer
            port make [incr index]
        }
        select clear
    }

    # A via1 and a via2 stacked on a metal1 pad. The metal1 and metal2 pads
    # reach further on one axis, where the cut enclosure rules ask for more.
    proc via_stack {x y} {
        paint_box metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
        paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
        paint_box metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
        paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
        paint_box metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    }

    proc place_cell {cell x y id} {
        box values ${x}i ${y}i ${x}i ${y}i
        getcell $cell
        identify $id
    }

    # Tiles a closed ring of guard-ring pieces on the outline of the cell.
    proc draw_ring {width top} {
        set ring [pair_size ring_width]
        set pitch [pair_size stage_pitch]
        set piece [pair_size ring_piece_v]
        set count 0
        foreach x [list 0 [expr {$width - $ring}]] {
            foreach y [list 0 [expr {$top - $ring}]] {
                place_cell pring_c $x $y ring_c[incr count]
            }
        }
        for {set x $ring} {$x < $width - $ring} {incr x $pitch} {
            place_cell pring_h $x 0 ring_b[incr count]
            place_cell pring_h $x [expr {$top - $ring}] ring_t[incr count]
        }
        for {set y $ring} {$y < $top - $ring} {incr y $piece} {
            place_cell pring_v 0 $y ring_l[incr count]
            place_cell pring_v [expr {$width - $ring}] $y ring_r[incr count]
        }
        select clear
    }

    proc pair_body {stages tap rescue} {
        set names [dict create $tap TAP $rescue RISE [expr {$rescue - 1}] FALL $stages END]
        set lines {}
        foreach {prefix line supply} {r REF VREF o OUT VOUT} {
            set input IN
            for {set stage 1} {$stage <= $stages} {incr stage} {
                if {[dict exists $names $stage]} {
                    set output ${line}_[dict get $names $stage]
                } else {
                    set output $prefix$stage
                }
                lappend lines "X$prefix$stage $input $output $supply VSS sinv"
                set input $output
            }
        }
        return $lines
    }
}
