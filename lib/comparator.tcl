# DELAY-LINE COMPARATOR

namespace eval monocap {

    # Drawn sizes in um.
    variable comparator_sizes {
        row_start 6.0
        rail_height 0.4
        strap_gap 2.0
        strap_width 0.6
        strap_pitch 1.6
        column_via_rise 0.2
    }

    proc comparator_size {key} {
        variable comparator_sizes
        return [expr {round([dict get $comparator_sizes $key] * 200)}]
    }

    proc comparator {args} {
        set command monocap::comparator
        set options [parse_options $command {
            {-stages int 4 256 32}
            {-rescue int 2 {-stages - 3} 8}
            {-rescue2 int 2 {-stages} 4}
            {-tap int {-rescue + 2} {-stages - 1} 20}} $args]
        set name [dict get $options name]
        set pair ${name}_pair
        check_cell_name $command $pair

        set vref_row [comparator_vref_row]
        set vin_row [comparator_vin_row]
        set outlines [dict create]
        foreach entry [concat $vref_row $vin_row] {
            lassign $entry - leaf pins
            if {![dict exists $outlines $leaf]} {
                dict set outlines $leaf [check_leaf $command $leaf [concat [dict keys $pins] VDD VSS]]
            }
        }

        monocap::pair $pair -style interdigitated -guard pring -loads pins \
            -stages [dict get $options -stages] -tap [dict get $options -tap] -rescue [dict get $options -rescue] \
            -rescue2 [dict get $options -rescue2]
        if {[catch {
            set pair_outline [check_leaf $command $pair [loaded_pair_ports]]
            build_cell $name {
                draw_comparator $command $pair $pair_outline $vref_row $vin_row $outlines
                write_netlist $name [comparator_ports] [comparator_body $pair $vref_row $vin_row] \
                    [list "$pair: [dict get $options -stages] stages, TAP at stage [dict get $options -tap], rescue taps at stages [dict get $options -rescue] and [expr {[dict get $options -rescue] - 1}], second rescue taps at stages [dict get $options -rescue2] and [expr {[dict get $options -rescue2] - 1}]"]
            }
        } message options]} {
            discard_cell $pair
            return -options $options $message
        }
        return $name
    }

    proc comparator_ports {} {
        return {CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE}
    }

    # The pins of the taps sit in the pair. Decision 1 is VOP1, 2 is VOP2,
    # 3 the rescue and 4 the second rescue. Every pin output falls when its
    # tap arrives, so all eight arbiters are NOR arbiters.
    proc comparator_vref_row {} {
        set row {}
        foreach sense {r f} {
            foreach decision {1 2 3 4} {
                lappend row {*}[arbiter_group $sense $decision]
            }
        }
        return $row
    }

    # The level shifter takes both arbiter outputs. In reset both are low,
    # both shifter inputs are off, and the shifter holds the last decision.
    # The second rescue shares the reference pin of the first, so stage 32
    # and 31 of the reference line carry no more pins than before, and the
    # races of VOP1 and VOP2 end as soon.
    proc arbiter_group {sense decision} {
        set name $sense$decision
        set reference [expr {$decision == 4 ? "pref_${sense}3" : "pref_$name"}]
        return [list [list XA$name rarbn [list A $reference B pout_$name YA ya_$name YB yb_$name]]]
    }

    proc comparator_vin_row {} {
        set row {{Xclk clkbuf {A CLK Y launch}} {XLs lshift {A done_r AB done_f Y selb}}}
        foreach name {r1 r2 r3 r4 f1 f2 f3 f4} {
            lappend row [list XL$name lshift [list A ya_$name AB yb_$name Y high_$name]]
        }
        lappend row {Xsv vinv {A selb Y sel}} \
            {Xm1 vmuxi {A high_f1 B high_r1 S sel Y pick1}} {Xm2 vmuxi {A high_f2 B high_r2 S sel Y pick2}} \
            {Xm3 vmuxi {A high_f3 B high_r3 S sel Y pick3}} {Xm4 vmuxi {A high_f4 B high_r4 S sel Y pick4}} \
            {Xr34 vnand2 {A pick3 B pick4 Y want3}} {Xrb vinv {A want3 Y norescue}} \
            {Xv1 vnand2 {A pick1 B norescue Y want1}} {Xv2 vnand2 {A pick2 B norescue Y want2}} \
            {Xpg vpulse {A sel P open PB shut}} \
            {Xk1 vlatch {D want1 G open GB shut Q VOP1}} {Xk2 vlatch {D want2 G open GB shut Q VOP2}} \
            {Xk3 vlatch {D want3 G open GB shut Q RESCUE}} {Xs4 vinv {A shut Y strobeb}} {Xst vinv {A strobeb Y STROBE}}
        return $row
    }

    # Pin positions of a row placed from x, relative to the row's bottom.
    proc row_pins {cells outlines x} {
        set pins {}
        foreach entry $cells {
            lassign $entry instance leaf map
            set outline [dict get $outlines $leaf]
            dict for {pin net} $map {
                lassign [dict get $outline $pin] left bottom right top
                lappend pins [list $net [expr {$x + ($left + $right) / 2 - [dict get $outline left]}] \
                    [expr {($bottom + $top) / 2 - [dict get $outline bottom]}]]
            }
            incr x [expr {[dict get $outline right] - [dict get $outline left]}]
        }
        return [list $x $pins]
    }

    proc draw_comparator {command pair pair_outline vref_row vin_row outlines} {
        set row_height [expr {[dict get [dict get $outlines rarbn] top] - [dict get [dict get $outlines rarbn] bottom]}]
        set start [comparator_size row_start]
        lassign [row_pins $vref_row $outlines $start] vref_end vref_pins
        lassign [row_pins $vin_row $outlines $start] vin_end vin_pins

        # PAIR
        place_cell $pair 0 0 Xpair
        select clear
        set pair_top [dict get $pair_outline top]
        set pair_right [dict get $pair_outline right]
        set rise [comparator_size column_via_rise]
        set columns {}
        foreach port [lrange [loaded_pair_ports] 0 end-3] {
            set net [expr {$port eq "IN" ? "launch" : [string tolower $port]}]
            lassign [dict get $pair_outline $port] left - right
            lappend columns [list $net [expr {($left + $right) / 2}] [expr {$pair_top + $rise}] [expr {($right - $left) / 2}]]
        }

        # NETS BY CHANNEL
        # A net of one row stays in the channel on the pair side of it, a
        # net of both rows runs between them, and VIN nets and ports above.
        set in_vref [dict create]
        set in_vin [dict create]
        foreach pin $vref_pins { dict set in_vref [lindex $pin 0] 1 }
        foreach pin $vin_pins { dict set in_vin [lindex $pin 0] 1 }
        set low {}
        set between {}
        set high {}
        foreach pin $vref_pins {
            lassign $pin net x dy
            if {[dict exists $in_vin $net]} {
                lappend between [list $net $x $dy below]
            } else {
                lappend low [list $net $x $dy above]
            }
        }
        foreach pin $vin_pins {
            lassign $pin net x dy
            if {[dict exists $in_vref $net] || $net in [lmap column $columns {lindex $column 0}]} {
                lappend between [list $net $x $dy above]
            } else {
                lappend high [list $net $x $dy below]
            }
        }
        # A pair net of the VIN row alone rises past the VREF row's end on
        # one met2 drop into the channel between the rows.
        set rising {}
        foreach column $columns {
            lassign $column net x y
            if {$net eq "launch" || ([dict exists $in_vin $net] && ![dict exists $in_vref $net])} {
                dict set rising $net 1
                lappend between [list $net $x 0 below]
                if {$x > $start - [route_size column] && $x < $vref_end + [route_size column]} {
                    error "$command: the drop of $net at x [format %.2f [expr {$x * 0.005}]] um runs into the VREF row"
                }
            } else {
                lappend low [list $net $x $y below]
            }
        }

        # CHANNEL PLANS
        set low_y [expr {$pair_top + $rise + [route_size via2_m3_half]}]
        lassign [plan_channel $command "the channel over the pair" $low] low_height low_tracks
        set vref_y [expr {$low_y + $low_height}]
        lassign [plan_channel $command "the channel between the rows" $between] between_height between_tracks
        set between_y [expr {$vref_y + $row_height}]
        set vin_y [expr {$between_y + $between_height}]
        set high_y [expr {$vin_y + $row_height}]
        set ports {}
        foreach pin $vin_pins {
            lassign $pin net x
            if {$net in [comparator_ports]} {
                lappend ports [list $net $x 0 above]
            }
        }
        lassign [plan_channel $command "the channel over the rows" [concat $high $ports]] high_height high_tracks
        set top [expr {$high_y + $high_height}]

        # ROWS
        place_row $vref_row $outlines $start $vref_y
        place_row $vin_row $outlines $start $vin_y

        # CHANNELS
        set low [lmap terminal $low {
            lassign $terminal net x y side
            expr {$side eq "above" ? [list $net $x [expr {$vref_y + $y}] $side] : $terminal}
        }]
        set between [lmap terminal $between {
            lassign $terminal net x y side
            if {[dict exists $rising $net] && $side eq "below"} {
                list $net $x [expr {$pair_top + $rise}] $side
            } elseif {$side eq "below"} {
                list $net $x [expr {$vref_y + $y}] $side
            } else {
                list $net $x [expr {$vin_y + $y}] $side
            }
        }]
        set high [lmap terminal [concat $high $ports] {
            lassign $terminal net x y side
            expr {$side eq "above" ? [list $net $x $top $side] : [list $net $x [expr {$vin_y + $y}] $side]}
        }]
        set probes {}
        foreach sense {r f} {
            foreach decision {1 2 3} {
                lappend probes pref_$sense$decision pout_$sense$decision
            }
            lappend probes pout_${sense}4
        }
        draw_channel $low $low_tracks $low_y $probes
        draw_channel $between $between_tracks $between_y
        draw_channel $high $high_tracks $high_y

        # PIN AND COLUMN VIAS
        foreach pin $vref_pins {
            lassign $pin - x dy
            via1_pad $x [expr {$vref_y + $dy}]
        }
        foreach pin $vin_pins {
            lassign $pin - x dy
            via1_pad $x [expr {$vin_y + $dy}]
        }
        foreach column $columns {
            lassign $column - x y half
            paint_box metal3 [expr {$x - $half}] [expr {$pair_top - 20}] [expr {$x + $half}] [expr {$y + 33}]
            via2_pad $x $y
        }

        # SUPPLIES
        # Straps on metal2 to the right of everything, met by the rails.
        set edge [expr {max($pair_right, $vref_end, $vin_end) + [comparator_size strap_gap]}]
        foreach channel [list $low $between $high] {
            foreach terminal $channel {
                set edge [expr {max($edge, [lindex $terminal 1] + [comparator_size strap_gap])}]
            }
        }
        set pitch [comparator_size strap_pitch]
        set width [comparator_size strap_width]
        set straps [dict create]
        foreach net {VSS VREF VOUT VIN} {
            dict set straps $net $edge
            paint_box metal2 $edge 0 [expr {$edge + $width}] $top
            incr edge $pitch
        }
        set right [expr {$edge - $pitch + $width}]
        set rails {}
        foreach net {VREF VOUT VSS} {
            lassign [dict get $pair_outline $net] - bottom - up
            lappend rails [list $net $pair_right $bottom $up]
        }
        set rail [comparator_size rail_height]
        foreach {y supply end} [list $vref_y VREF $vref_end $vin_y VIN $vin_end] {
            lappend rails [list VSS $end $y [expr {$y + $rail}]]
            lappend rails [list $supply $end [expr {$y + $row_height - $rail}] [expr {$y + $row_height}]]
        }
        foreach rail $rails {
            lassign $rail net from bottom up
            paint_box metal1 [expr {$from - 10}] $bottom [expr {$right + 40}] $up
            set x [expr {[dict get $straps $net] + $width / 2}]
            foreach offset {-40 40} {
                via1_pad [expr {$x + $offset}] [expr {($bottom + $up) / 2}]
            }
        }

        # PORTS
        set index 0
        foreach port [comparator_ports] {
            incr index
            if {[dict exists $straps $port]} {
                set x [dict get $straps $port]
                box values ${x}i [expr {$top - 60}]i [expr {$x + $width}]i ${top}i
            } else {
                set x [lindex [lsearch -inline -index 0 $ports $port] 1]
                box values [expr {$x - 20}]i [expr {$top - 60}]i [expr {$x + 20}]i ${top}i
            }
            label $port c metal2
            port make $index
        }
        select clear
    }

    proc comparator_body {pair vref_row vin_row} {
        set nets [lmap port [lrange [loaded_pair_ports] 1 end-3] {string tolower $port}]
        set lines [list "Xpair launch [join $nets] VREF VOUT VSS $pair"]
        foreach {row supply} [list $vref_row VREF $vin_row VIN] {
            foreach entry $row {
                lassign $entry instance leaf pins
                lappend lines "$instance [join [dict values $pins]] $supply VSS $leaf"
            }
        }
        return $lines
    }
}
