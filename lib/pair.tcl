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
        pin_row_gap 0.6
        pin_row_margin 1.0
        pin_bus_height 0.2
        strap_width 0.6
        strap_gap 1.0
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
            {-loads choice {none pins} {} none}
            {-stages int 4 256 32}
            {-rescue int 2 {-stages - 2} 8}
            {-rescue2 int 2 {-stages} 4}
            {-tap int {-rescue + 1} {-stages - 1} 20}} $args]
        set name [dict get $options name]
        set stages [dict get $options -stages]
        set tap [dict get $options -tap]
        set rescue [dict get $options -rescue]
        set rescue2 [dict get $options -rescue2]
        set loads [dict get $options -loads]

        # An even rescue tap reads "not arrived" in a rising race on a line
        # that never moves, and the stage before it does so in a falling race.
        if {$rescue % 2 != 0} {
            error "$command: -rescue must be an even stage from 2 to [expr {$stages - 2}], got $rescue"
        }

        # Only the pin loads hold second rescue taps.
        if {$loads eq "none" && "-rescue2" in [dict keys [lrange $args 1 end]]} {
            error "$command: -rescue2 is drawn only with -loads pins; a pair with -loads none has no second rescue taps"
        }

        set leaf [check_leaf $command sinv {IN OUT VDD VSS}]
        foreach piece {pring_h pring_v pring_c} {
            check_leaf $command $piece {VSS}
        }
        set taps [dict create FALL [expr {$rescue - 1}] RISE $rescue TAP $tap END $stages]
        set loaded_taps [dict create FALL2 [expr {$rescue2 - 1}] RISE2 $rescue2 FALL [expr {$rescue - 1}] RISE $rescue \
            TAP_FALL [expr {$tap - 1}] TAP $tap END_FALL [expr {$stages - 1}] END $stages]
        set notes [list "two lines of $stages sinv stages, TAP at stage $tap, rescue taps at stages $rescue and [expr {$rescue - 1}]" \
            "reference line on VREF, output line on VOUT, in one p+ guard ring"]
        if {$loads eq "pins"} {
            # The falling race is decided on the stage before each even tap,
            # which rises in it, so that every pin output falls.
            if {$tap - 1 == $rescue} {
                error "$command: -tap must be at least -rescue + 2 with -loads pins, got $tap"
            }
            # The pins of the second rescue taps sit between the input and
            # those of the first, which they would overlap closer than four
            # stages.
            if {$rescue2 % 2 != 0 || $rescue2 > $rescue - 4} {
                error "$command: -rescue2 must be an even stage from 2 to [expr {$rescue - 4}] with -loads pins, got $rescue2"
            }
            set outlines [dict create rinv [check_leaf $command rinv {A Y VDD VSS}] dpin [check_leaf $command dpin {A VDD VSS}]]
            build_cell $name {
                draw_loaded_pair $leaf $outlines $stages $loaded_taps
                write_netlist $name [loaded_pair_ports] [concat [pair_body $stages $loaded_taps lines] [loaded_pair_body]] \
                    [concat $notes [list "second rescue taps at stages $rescue2 and [expr {$rescue2 - 1}]" "comparator pins on every tap, equal on both lines"]]
            }
        } else {
            build_cell $name {
                draw_pair $leaf $stages $taps
                write_netlist $name [pair_ports] [pair_body $stages $taps ports] $notes
            }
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

    # LINES, RING, INPUT AND SUPPLIES
    # Draws the two lines with the shared VSS rail at middle, the input
    # strap and the rails, and returns the ports that these give.
    proc draw_lines {leaf stages left middle top width} {
        set height [pair_size stage_height]
        set ring [pair_size ring_width]
        set right [stage_joint $left $stages]

        # The output line is flipped, so both lines share the VSS rail.
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set x [stage_left $left $stage]
            place_cell [dict get $leaf cell] $x $middle Xr$stage
            place_cell [dict get $leaf cell] $x [expr {$middle - $height}] Xo$stage
            upsidedown
        }
        select clear

        # The p-taps of the two rows stop 0.1 um apart, closer than tap
        # spacing allows, so one strip covers both.
        paint_box psubdiff [expr {$left + 36}] [expr {$middle - 64}] [expr {$right - 36}] [expr {$middle + 64}]

        draw_ring $width $top
        set ports [dict create]

        # INPUT
        # One metal2 strap joins the first inputs of both lines.
        set row [pair_size tap_row_height]
        set strap_x [expr {$left + [pair_size in_strap_x]}]
        foreach y [list [expr {$middle + $row}] [expr {$middle - $row}]] {
            paint_box metal1 $left [expr {$y - 26}] [expr {$left + 145}] [expr {$y + 26}]
            paint_box via1 [expr {$strap_x - 26}] [expr {$y - 26}] [expr {$strap_x + 26}] [expr {$y + 26}]
        }
        paint_box metal2 [expr {$strap_x - 28}] [expr {$middle - $row - 32}] [expr {$strap_x + 28}] [expr {$middle + $row + 32}]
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
        return $ports
    }

    proc label_ports {ports order} {
        set index 0
        foreach port $order {
            lassign [dict get $ports $port] layer x1 y1 x2 y2
            box values ${x1}i ${y1}i ${x2}i ${y2}i
            label $port c $layer
            port make [incr index]
        }
        select clear
    }

    # PAIR WITH ITS TAPS AS PORTS
    proc draw_pair {leaf stages taps} {
        set height [pair_size stage_height]
        set ring [pair_size ring_width]
        set left [expr {$ring + [pair_size side_margin]}]
        set middle [expr {$ring + [pair_size row_margin] + $height}]
        set width [expr {[stage_joint $left $stages] + [pair_size side_margin] + $ring}]
        set top [expr {2 * $middle}]
        set ports [draw_lines $leaf $stages $left $middle $top $width]

        # TAPS
        # Every tap leaves the pair upwards on metal3. The output line's
        # column crosses the reference row, so the reference column gets a
        # stub of the same length down over the output row.
        set row [pair_size tap_row_height]
        set ref_y [expr {$middle + $row}]
        set out_y [expr {$middle - $row}]
        dict for {tap stage} $taps {
            set joint [stage_joint $left $stage]
            set ref_x [expr {$joint + [pair_size ref_tap_offset]}]
            set out_x [expr {$joint + [pair_size out_tap_offset]}]
            if {$stage == $stages} {
                end_extension $joint $ref_y $out_y
            }
            via_stack $ref_x $ref_y
            via_stack $out_x $out_y
            paint_box metal3 [expr {$ref_x - 30}] [expr {$out_y - 33}] [expr {$ref_x + 30}] $top
            paint_box metal3 [expr {$out_x - 30}] [expr {$out_y - 33}] [expr {$out_x + 30}] $top
            dict set ports REF_$tap [list metal3 [expr {$ref_x - 30}] [expr {$top - 60}] [expr {$ref_x + 30}] $top]
            dict set ports OUT_$tap [list metal3 [expr {$out_x - 30}] [expr {$top - 60}] [expr {$out_x + 30}] $top]
        }
        label_ports $ports [pair_ports]
    }

    # The last stage has no next input on its right, so metal1 is carried
    # out to where the output line's via lands, on both lines alike.
    proc end_extension {joint ref_y out_y} {
        set extension [expr {$joint + [pair_size end_extension]}]
        paint_box metal1 $joint [expr {$ref_y - 26}] $extension [expr {$ref_y + 26}]
        paint_box metal1 $joint [expr {$out_y - 26}] $extension [expr {$out_y + 26}]
    }

    # PAIR WITH THE COMPARATOR'S PINS
    # Pins and dummies of each tap, in cells of equal outline on both lines.
    # Each entry is the leaf and the port its output gives, if any. The
    # rising race is decided on the even taps, the falling race on the odd
    # stage before each, so that every pin output falls when its tap arrives.
    proc pair_pins {} {
        return {
            FALL2 {ref {{dpin {}}} out {{rinv POUT_F4}}}
            RISE2 {ref {{dpin {}}} out {{rinv POUT_R4}}}
            FALL {ref {{dpin {}}} out {{rinv POUT_F3}}}
            RISE {ref {{dpin {}}} out {{rinv POUT_R3}}}
            TAP_FALL {ref {{dpin {}}} out {{rinv POUT_F2}}}
            TAP {ref {{dpin {}}} out {{rinv POUT_R2}}}
            END_FALL {ref {{rinv PREF_F1} {rinv PREF_F2} {rinv PREF_F3} {rinv DONE_F}} out {{rinv POUT_F1} {dpin {}} {dpin {}} {dpin {}}}}
            END {ref {{rinv PREF_R1} {rinv PREF_R2} {rinv PREF_R3} {rinv DONE_R}} out {{rinv POUT_R1} {dpin {}} {dpin {}} {dpin {}}}}
        }
    }

    proc loaded_pair_ports {} {
        return {IN PREF_R1 PREF_R2 PREF_R3 DONE_R PREF_F1 PREF_F2 PREF_F3 DONE_F POUT_R1 POUT_F1 POUT_R2 POUT_F2 POUT_R3 POUT_F3 POUT_R4 POUT_F4 VREF VOUT VSS}
    }

    # Each tap of the reference line drives a row of pins above the pair,
    # and the same tap of the output line a mirror image of that row below
    # it, so that the wiring of a tap is the same on both lines. The pin
    # outputs leave upwards on metal4.
    proc draw_loaded_pair {leaf outlines stages taps} {
        set pitch [pair_size stage_pitch]
        set height [pair_size stage_height]
        set ring [pair_size ring_width]
        set piece [pair_size ring_piece_v]
        set gap [pair_size pin_row_gap]
        set margin [pair_size pin_row_margin]
        set rinv [dict get $outlines rinv]
        set row [expr {[dict get $rinv top] - [dict get $rinv bottom]}]
        set inside [expr {2 * ($row + $gap + $height + $margin)}]
        if {$inside % $piece != 0} {
            error "monocap::pair: the pin rows give a ring [format %g [expr {$inside * 0.005}]] um tall inside, not a whole number of [format %g [expr {$piece * 0.005}]] um pieces"
        }
        set out_rows [expr {$ring + $margin}]
        set middle [expr {$out_rows + $row + $gap + $height}]
        set ref_rows [expr {$middle + $height + $gap}]
        set top [expr {$ref_rows + $row + $margin + $ring}]
        set left [expr {$ring + [pair_size side_margin]}]

        # GROUP PLACES
        # The group of a falling-race tap ends at its riser and the group of
        # the even tap after it starts at that tap's riser, so the two never
        # cross each other's risers; both lines use the same offsets.
        set place [dict create]
        set reach {}
        foreach tap {FALL2 RISE2 FALL RISE TAP_FALL TAP END_FALL END} {
            set joint [stage_joint $left [dict get $taps $tap]]
            set sides [dict get [pair_pins] $tap]
            set widths {}
            foreach side {ref out} {
                set total 0
                foreach cell [dict get $sides $side] {
                    set outline [dict get $outlines [lindex $cell 0]]
                    incr total [expr {[dict get $outline right] - [dict get $outline left]}]
                }
                lappend widths $total
            }
            if {[lindex $widths 0] != [lindex $widths 1]} {
                error "monocap::pair: the pins of $tap are [join $widths { and }] units wide on the two lines"
            }
            if {[string match *FALL* $tap]} {
                set start [expr {$joint - [lindex $widths 0]}]
            } else {
                set start $joint
            }
            if {$reach ne {} && $start < $reach} {
                error "monocap::pair: the pins of $tap would overlap those of the tap before"
            }
            dict set place $tap [list $joint [expr {$start - $joint}]]
            set reach [expr {$start + [lindex $widths 0]}]
        }
        set right [expr {max([stage_joint $left $stages], $reach + [pair_size out_tap_offset])}]
        set straps [expr {$right + [pair_size strap_gap]}]
        set edge [expr {$straps + 2 * [pair_size strap_width] + 2 * [pair_size strap_gap]}]
        set width [expr {$ring + $pitch * int(ceil(double($edge - $ring) / $pitch)) + $ring}]

        set ports [draw_lines $leaf $stages $left $middle $top $width]

        # PINS
        set tap_row [pair_size tap_row_height]
        set bus [pair_size pin_bus_height]
        set sides [list \
            ref [list [pair_size ref_tap_offset] [expr {$middle + $tap_row}] $ref_rows 0 [expr {$ref_rows + $bus}]] \
            out [list [pair_size out_tap_offset] [expr {$middle - $tap_row}] $out_rows 1 [expr {$out_rows + $row - $bus}]]]
        set count 0
        dict for {tap spot} $place {
            lassign $spot joint offset
            if {[dict get $taps $tap] == $stages} {
                end_extension $joint [expr {$middle + $tap_row}] [expr {$middle - $tap_row}]
            }
            dict for {side geometry} $sides {
                lassign $geometry shift tap_y row_y flipped bus_y
                set riser [expr {$joint + $shift}]
                set x [expr {$joint + $offset + $shift}]
                set inputs [list $riser]

                # riser from the tap to the bus
                paint_box metal1 [expr {$riser - 32}] [expr {$tap_y - 26}] [expr {$riser + 32}] [expr {$tap_y + 26}]
                paint_box via1 [expr {$riser - 26}] [expr {$tap_y - 26}] [expr {$riser + 26}] [expr {$tap_y + 26}]
                m2_run $riser $tap_y $bus_y
                via2_pad $riser $bus_y

                foreach cell [dict get [pair_pins] $tap $side] {
                    lassign $cell leaf_name port
                    set outline [dict get $outlines $leaf_name]
                    place_cell $leaf_name $x $row_y X[string tolower $side]pin[incr count]
                    if {$flipped} {
                        upsidedown
                    }
                    set pin_a [pin_centre $outline A $x $row_y $row $flipped]
                    lassign $pin_a ax ay
                    via1_pad $ax $ay
                    m2_run $ax $ay $bus_y
                    via2_pad $ax $bus_y
                    lappend inputs $ax
                    if {$port ne {}} {
                        lassign [pin_centre $outline Y $x $row_y $row $flipped] yx yy
                        lassign [pin_centre $outline Y $x $out_rows $row 1] - low_y
                        dict set ports $port [pin_output $yx $yy $low_y $top]
                    }
                    incr x [expr {[dict get $outline right] - [dict get $outline left]}]
                }
                set low [tcl::mathfunc::min {*}$inputs]
                set high [tcl::mathfunc::max {*}$inputs]
                if {$high - $low < 200} {
                    set low [expr {($low + $high) / 2 - 100}]
                    set high [expr {$low + 200}]
                }
                paint_box metal3 [expr {$low - 33}] [expr {$bus_y - 33}] [expr {$high + 33}] [expr {$bus_y + 33}]
            }
        }
        select clear

        # PIN SUPPLIES
        # Rails of both pin rows run from the first group to two straps at
        # the right, one for VSS and one for VREF, which also meet the
        # reference line's rail and the shared VSS rail.
        lassign [dict get $place FALL2] joint offset
        set first [expr {$joint + $offset + [pair_size ref_tap_offset]}]
        set vss_strap $straps
        set vref_strap [expr {$straps + [pair_size strap_width] + [pair_size strap_gap]}]
        set strap [pair_size strap_width]
        set rails [list \
            VSS [list $ref_rows [expr {$ref_rows + 80}]] \
            VREF [list [expr {$ref_rows + $row - 80}] [expr {$ref_rows + $row}]] \
            VSS [list [expr {$out_rows + $row - 80}] [expr {$out_rows + $row}]] \
            VREF [list $out_rows [expr {$out_rows + 80}]] \
            VREF [list [expr {$middle + $height - 86}] [expr {$middle + $height}]] \
            VSS [list [expr {$middle - 60}] [expr {$middle + 60}]]]
        set low $top
        set high 0
        foreach {net span} $rails {
            lassign $span bottom up
            set low [expr {min($low, $bottom)}]
            set high [expr {max($high, $up)}]
            paint_box metal1 $first $bottom [expr {$vref_strap + $strap + 40}] $up
            set x [expr {($net eq "VSS" ? $vss_strap : $vref_strap) + $strap / 2}]
            foreach step {-40 40} {
                via1_pad [expr {$x + $step}] [expr {($bottom + $up) / 2}]
            }
        }
        paint_box metal2 $vss_strap $low [expr {$vss_strap + $strap}] $high
        paint_box metal2 $vref_strap $low [expr {$vref_strap + $strap}] $high
        label_ports $ports [loaded_pair_ports]
    }

    # The centre of a leaf's pin in a cell placed at x, row_y, upright or
    # flipped top to bottom within a row of the given height.
    proc pin_centre {outline pin x row_y row flipped} {
        lassign [dict get $outline $pin] left bottom right top
        set px [expr {$x + ($left + $right) / 2 - [dict get $outline left]}]
        set dy [expr {($bottom + $top) / 2 - [dict get $outline bottom]}]
        return [list $px [expr {$flipped ? $row_y + $row - $dy : $row_y + $dy}]]
    }

    # A metal2 run between two via pads on one column.
    proc m2_run {x from to} {
        paint_box metal2 [expr {$x - 28}] [expr {min($from, $to) - 37}] [expr {$x + 28}] [expr {max($from, $to) + 37}]
    }

    # A pin output stacked up to metal4, carried to the top edge and
    # brought back down to a metal3 port there. Every output's metal4 starts
    # at the level of the output pins' row, so that outputs of the
    # reference pins carry a stub as long as the run of the output pins.
    proc pin_output {x y low top} {
        via1_pad $x $y
        via2_pad $x $y
        via3_pad $x $y
        set end [expr {$top - 120}]
        paint_box metal4 [expr {$x - 30}] [expr {$low - 33}] [expr {$x + 30}] [expr {$end + 33}]
        via3_pad $x $end 33
        via2_free_m3 $x $end $top
        return [list metal3 [expr {$x - 33}] [expr {$top - 60}] [expr {$x + 33}] $top]
    }

    # A via3 with its pads. An island of metal3 needs the wide pad for its
    # minimum area; where metal3 runs on, the narrow one keeps neighbours apart.
    proc via3_pad {x y {m3 50}} {
        paint_box metal3 [expr {$x - $m3}] [expr {$y - max($m3, 39)}] [expr {$x + $m3}] [expr {$y + max($m3, 39)}]
        paint_box via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
        paint_box metal4 [expr {$x - 33}] [expr {$y - 39}] [expr {$x + 33}] [expr {$y + 39}]
    }

    # The metal3 stub that carries a port label at the top edge.
    proc via2_free_m3 {x y top} {
        paint_box metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] $top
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

    # Left edge of a stage, and the joint after it, where its output meets
    # the next stage's input.
    proc stage_left {left stage} {
        return [expr {$left + ($stage - 1) * [pair_size stage_pitch]}]
    }

    proc stage_joint {left stage} {
        return [expr {$left + $stage * [pair_size stage_pitch]}]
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

    # Stages of both lines. With taps "ports" the tapped stages drive the
    # tap ports, otherwise internal nets that the pins load.
    proc pair_body {stages taps as} {
        set names [dict create]
        dict for {tap stage} $taps {
            dict set names $stage $tap
        }
        set lines {}
        foreach {prefix line supply} {r REF VREF o OUT VOUT} {
            set input IN
            for {set stage 1} {$stage <= $stages} {incr stage} {
                if {![dict exists $names $stage]} {
                    set output $prefix$stage
                } elseif {$as eq "ports"} {
                    set output ${line}_[dict get $names $stage]
                } else {
                    set output ${prefix}_[string tolower [dict get $names $stage]]
                }
                lappend lines "X$prefix$stage $input $output $supply VSS sinv"
                set input $output
            }
        }
        return $lines
    }

    proc loaded_pair_body {} {
        set lines {}
        set count 0
        dict for {tap sides} [pair_pins] {
            foreach side {ref out} prefix {r o} {
                foreach cell [dict get $sides $side] {
                    lassign $cell leaf port
                    set input ${prefix}_[string tolower $tap]
                    incr count
                    if {$leaf eq "rinv"} {
                        lappend lines "X${side}pin$count $input $port VREF VSS rinv"
                    } else {
                        lappend lines "X${side}pin$count $input VREF VSS dpin"
                    }
                }
            }
        }
        return $lines
    }
}
