# POWER SLICE

namespace eval monocap {

    # Drawn sizes in um.
    variable slice_sizes {
        bus_width 2.0
        bus_pitch 3.8
        driver_lift 12.0
        bank_lift 1.2
        bank_gap 3.0
        gate_via_drop 0.6
        strap_width 1.2
        strap_inset 0.6
        pad 0.5
        run_lift 1.6
        top_width 1.6
        bot_width 1.0
        stub_width 0.4
        rail_reach 4.0
        cap_gap 8.0
        via3 0.32
        via4 1.18
        via4_pad 1.4
    }

    proc slice_size {key} {
        variable slice_sizes
        return [expr {round([dict get $slice_sizes $key] * 200)}]
    }

    # Switch positions: device, rail net, body net, gate net, plate net.
    proc slice_switches {} {
        return {
            s1 {pfet_01v8_hvt VIN VIN g1 top}
            s3 {nfet_01v8 VOUT VSS g3 top}
            s2 {nfet_01v8 VOUT VSS g2 bot}
            s4 {nfet_01v8 VSS VSS g4 bot}
        }
    }

    proc slice {args} {
        set command monocap::slice
        set options [parse_options $command {
            {-rows int 1 16 4}
            {-cols int 1 16 5}
            {-w1 um 2.0 32.0 6.0 2.0}
            {-w2 um 2.0 32.0 8.0 2.0}
            {-w3 um 2.0 32.0 8.0 2.0}
            {-w4 um 2.0 32.0 4.0 2.0}} $args]
        set name [dict get $options name]
        set parts {}
        foreach part {s1 s2 s3 s4 cfly pdrv} {
            check_cell_name $command ${name}_$part
            lappend parts ${name}_$part
        }

        if {[catch {
            dict for {switch entry} [slice_switches] {
                set width [dict get $options -w[string index $switch 1]]
                switch_bank ${name}_$switch -segments 1 -w $width -l 0.15 -type [lindex $entry 0]
            }
            mim_array ${name}_cfly -rows [dict get $options -rows] -cols [dict get $options -cols] -unit 50 -dummies 1
            phase_driver ${name}_pdrv

            set outlines [dict create]
            foreach switch {s1 s2 s3 s4} {
                dict set outlines $switch [check_leaf $command ${name}_$switch {RAIL BODY G0 D0}]
            }
            dict set outlines cfly [check_leaf $command ${name}_cfly {TOP BOT}]
            dict set outlines pdrv [check_leaf $command ${name}_pdrv [phase_driver_ports]]

            build_cell $name {
                draw_slice $command $name $outlines
                set notes [list \
                    "S1 [dict get $options -w1] um, S2 [dict get $options -w2] um, S3 [dict get $options -w3] um, S4 [dict get $options -w4] um, L 0.15 um" \
                    "flying capacitor [dict get $options -rows] x [dict get $options -cols] mim_stack_50 with a ring of dummies"]
                write_netlist $name {PHASE VIN VOUT VSS} [slice_body $name] $notes
            }
        } message result]} {
            foreach part $parts {
                discard_cell $part
            }
            return -options $result $message
        }
        return $name
    }

    proc slice_body {name} {
        set lines [list "Xdrv PHASE g1 g2 g3 g4 VIN VSS ${name}_pdrv"]
        dict for {switch entry} [slice_switches] {
            lassign $entry - rail body gate plate
            lappend lines "X$switch $rail $body $gate $plate ${name}_$switch"
        }
        lappend lines "Xcap top bot ${name}_cfly"
        return $lines
    }

    proc box_centre {box} {
        lassign $box left bottom right top
        return [list [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]]
    }

    # A via stack from metal2 (or metal1 with via1) to a metal4 strap.
    proc strap_stack {x y from} {
        set pad [expr {[slice_size pad] / 2}]
        set cut [expr {[slice_size via3] / 2}]
        if {$from eq "metal1"} {
            via1_pad $x $y
        }
        via2_pad $x $y
        paint_box metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        paint_box via3 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        paint_box metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }

    proc via4_stack {x y} {
        set cut [expr {[slice_size via4] / 2}]
        set pad [expr {[slice_size via4_pad] / 2}]
        paint_box metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        paint_box via4 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        paint_box metal5 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }

    proc draw_slice {command name outlines} {
        set bus [slice_size bus_width]
        set pitch [slice_size bus_pitch]
        set strap [slice_size strap_width]
        set inset [slice_size strap_inset]
        set stub [expr {[slice_size stub_width] / 2}]
        set buses [dict create VSS 0 VOUT $pitch VIN [expr {2 * $pitch}]]

        # DRIVER
        set driver [dict get $outlines pdrv]
        set driver_x [expr {[slice_size rail_reach] + $strap}]
        set driver_y [slice_size driver_lift]
        set driver_top [expr {$driver_y + [dict get $driver top] - [dict get $driver bottom]}]
        place_cell ${name}_pdrv $driver_x $driver_y Xdrv

        # BANKS
        # Left to right S1, S3, S2, S4, so that the two switches of each
        # plate sit together and the runs to the capacitor never cross.
        set x [expr {$driver_x + [slice_size bank_gap]}]
        set banks [dict create]
        dict for {switch entry} [slice_switches] {
            set outline [dict get $outlines $switch]
            dict set banks $switch $x
            incr x [expr {[dict get $outline right] - [dict get $outline left] + [slice_size bank_gap]}]
        }
        set banks_right $x

        # GATE CHANNEL
        set below {}
        foreach port {PHASE G1 G2 G3 G4} {
            lassign [box_centre [dict get $driver $port]] px
            set net [expr {$port eq "PHASE" ? "PHASE" : [string tolower $port]}]
            lappend below [list $net [expr {$driver_x + $px - [dict get $driver left]}] $driver_top below]
        }
        set above {}
        dict for {switch entry} [slice_switches] {
            lassign [box_centre [dict get [dict get $outlines $switch] G0]] gx
            lappend above [list [lindex $entry 3] [expr {[dict get $banks $switch] + $gx}] 0 above]
        }
        lassign [plan_channel $command "the gate channel" [concat $below $above]] height tracks
        set bank_y [expr {$driver_top + $height + [slice_size bank_lift]}]
        set via_y [expr {$bank_y - [slice_size gate_via_drop]}]
        set above [lmap terminal $above {lreplace $terminal 2 2 $via_y}]
        draw_channel [concat $below $above] $tracks $driver_top {g1 g2 g3 g4}
        foreach terminal $above {
            lassign $terminal - gx
            via2_pad $gx $via_y
            paint_box metal3 [expr {$gx - $stub}] [expr {$via_y - [route_size via2_m3_half]}] [expr {$gx + $stub}] [expr {$bank_y + 40}]
        }

        # SWITCHES AND PLATE RUNS
        set straps {}
        set run_y 0
        set top_x {}
        set bot_x {}
        dict for {switch entry} [slice_switches] {
            lassign $entry - rail body - plate
            set outline [dict get $outlines $switch]
            set bx [dict get $banks $switch]
            set bank_height [expr {[dict get $outline top] - [dict get $outline bottom]}]
            place_cell ${name}_$switch $bx $bank_y X$switch
            set run_y [expr {$bank_y + $bank_height + [slice_size run_lift]}]

            lassign [box_centre [dict get $outline RAIL]] - rail_y
            lassign [box_centre [dict get $outline BODY]] - body_y
            set left [expr {$bx + $inset}]
            set right [expr {$bx + [dict get $outline right] - [dict get $outline left] - $inset}]
            strap_stack $left [expr {$bank_y + $rail_y}] metal2
            strap_stack $right [expr {$bank_y + $body_y}] metal2
            lappend straps [list $rail $left [expr {$bank_y + $rail_y}]] [list $body $right [expr {$bank_y + $body_y}]]

            lassign [box_centre [dict get $outline D0]] dx dy
            set dx [expr {$bx + $dx}]
            paint_box metal3 [expr {$dx - $stub}] [expr {$bank_y + $dy}] [expr {$dx + $stub}] [expr {$run_y + $stub}]
            lappend ${plate}_x $dx
        }

        # PLATE RUNS TO THE CAPACITOR
        set cap [dict get $outlines cfly]
        set cap_x [expr {$banks_right + [slice_size cap_gap]}]
        place_cell ${name}_cfly $cap_x 0 Xcap
        lassign [box_centre [dict get $cap TOP]] top_px
        lassign [box_centre [dict get $cap BOT]] bot_px
        set top_end [expr {$cap_x + $top_px - [dict get $cap left]}]
        set bot_end [expr {$cap_x + $bot_px - [dict get $cap left]}]
        set half [expr {[slice_size top_width] / 2}]
        foreach dx $top_x {
            set cut [expr {[slice_size via3] / 2}]
            set pad [expr {[slice_size pad] / 2}]
            paint_box metal3 [expr {$dx - $pad}] [expr {$run_y - $pad}] [expr {$dx + $pad}] [expr {$run_y + $pad}]
            paint_box via3 [expr {$dx - $cut}] [expr {$run_y - $cut}] [expr {$dx + $cut}] [expr {$run_y + $cut}]
            via4_stack $dx $run_y
        }
        paint_box metal5 [expr {[lindex $top_x 0] - $half}] [expr {$run_y - $half}] $top_end [expr {$run_y + $half}]
        box values [expr {[lindex $top_x 0] - $half}]i [expr {$run_y - $half}]i [expr {[lindex $top_x 0] + $half}]i [expr {$run_y + $half}]i
        label top c metal5
        set half [expr {[slice_size bot_width] / 2}]
        paint_box metal3 [expr {[lindex $bot_x 0] - $half}] [expr {$run_y - $half}] $bot_end [expr {$run_y + $half}]
        box values [expr {[lindex $bot_x 0] - $half}]i [expr {$run_y - $half}]i [expr {[lindex $bot_x 0] + $half}]i [expr {$run_y + $half}]i
        label bot c metal3

        # DRIVER SUPPLIES
        # The driver's rails run out to the left, clear of the channel drops.
        set reach [slice_size rail_reach]
        foreach {net port column} [list VIN VIN [expr {$driver_x - $strap}] VSS VSS [expr {$driver_x - $reach}]] {
            lassign [dict get $driver $port] - low - high
            set low [expr {$driver_y + $low - [dict get $driver bottom]}]
            set high [expr {$driver_y + $high - [dict get $driver bottom]}]
            paint_box metal1 [expr {$column - $strap}] $low [expr {$driver_x + 20}] $high
            set y [expr {($low + $high) / 2}]
            strap_stack $column $y metal1
            lappend straps [list $net $column $y]
        }

        # STRAPS AND BUSES
        set half [expr {$strap / 2}]
        foreach entry $straps {
            lassign $entry net sx sy
            set bus_y [expr {[dict get $buses $net] + $bus / 2}]
            paint_box metal4 [expr {$sx - $half}] $bus_y [expr {$sx + $half}] $sy
            via4_stack $sx $bus_y
        }
        dict for {net y} $buses {
            paint_box metal5 0 $y $banks_right [expr {$y + $bus}]
        }

        # PORTS
        # PHASE leaves on the left edge along its metal3 trunk, whose column
        # is the leftmost of the gate channel.
        lassign [lsearch -inline -index 0 $below PHASE] - phase_x
        set phase_y [expr {$driver_top + [route_size track_margin] + [dict get $tracks PHASE] * [route_size track_pitch]}]
        set trunk [route_size trunk_half]
        paint_box metal3 0 [expr {$phase_y - $trunk}] $phase_x [expr {$phase_y + $trunk}]
        box values 0i [expr {$phase_y - $trunk}]i [expr {2 * $trunk}]i [expr {$phase_y + $trunk}]i
        label PHASE c metal3
        port make 1
        set index 1
        foreach net {VIN VOUT VSS} {
            set y [dict get $buses $net]
            box values 0i ${y}i ${bus}i [expr {$y + $bus}]i
            label $net c metal5
            port make [incr index]
        }
        select clear
    }
}
