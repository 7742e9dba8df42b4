# ROW AND CHANNEL ROUTING

namespace eval monocap {

    # Routing sizes in internal units (0.005 um). Pins of row cells sit on a
    # 0.46 um column grid, so metal2 drops of one row never touch, and
    # trunks run on metal3 tracks 0.7 um apart.
    variable route_sizes {
        column 92
        drop_half 20
        track_pitch 140
        track_margin 120
        trunk_half 33
        via2_half 28
        via2_m2_long 37
        via2_m3_half 33
        via1_half 26
        via1_m2_long 32
        trunk_shortest 100
    }

    proc route_size {key} {
        variable route_sizes
        return [dict get $route_sizes $key]
    }

    # Places cells left to right from x, abutted, with their bottom at y.
    # Each entry of cells is {instance leaf pins}, pins a dict of pin and
    # net. Returns a list of terminals {net x y} at the pin centres.
    proc place_row {cells outlines x y} {
        set terminals {}
        foreach entry $cells {
            lassign $entry instance leaf pins
            set outline [dict get $outlines $leaf]
            place_cell $leaf $x $y $instance
            dict for {pin net} $pins {
                lassign [dict get $outline $pin] left bottom right top
                set px [expr {$x + ($left + $right) / 2 - [dict get $outline left]}]
                set py [expr {$y + ($bottom + $top) / 2 - [dict get $outline bottom]}]
                lappend terminals [list $net $px $py]
            }
            incr x [expr {[dict get $outline right] - [dict get $outline left]}]
        }
        select clear
        return [list $x $terminals]
    }

    # Routes the nets of one channel whose bottom edge is at y. Each
    # terminal is {net x y side}: side "below" for a pin or column under
    # the channel, "above" for one over it. Every net gets one metal3 trunk
    # and every terminal a metal2 drop to it. A drop from below must end
    # under a drop from above in the same column, which orders the tracks;
    # a cycle in that order is an error. Returns {height track_of_net}.
    proc plan_channel {command channel terminals} {
        set column [route_size column]
        set reach [expr {[route_size via2_m3_half] + 2 * [route_size trunk_half]}]

        # SPANS
        # A trunk is never shorter than trunk_shortest, for metal3's
        # minimum area.
        set spans [dict create]
        foreach terminal $terminals {
            lassign $terminal net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        set shortest [route_size trunk_shortest]
        dict for {net span} $spans {
            lassign $span low high
            if {$high - $low < $shortest} {
                set middle [expr {($low + $high) / 2}]
                dict set spans $net [list [expr {$middle - $shortest / 2}] [expr {$middle + $shortest / 2}]]
            }
        }

        # COLUMN ORDER
        set below [dict create]
        foreach net [dict keys $spans] {
            dict set below $net {}
        }
        foreach first $terminals {
            lassign $first net1 x1 - side1
            foreach second $terminals {
                lassign $second net2 x2 - side2
                if {$net1 eq $net2 || abs($x1 - $x2) >= $column} {
                    continue
                }
                if {$side1 eq $side2} {
                    error "$command: in $channel, $net1 and $net2 both enter from $side1 within one column at x [format %.3f [expr {$x1 * 0.005}]] um"
                }
                if {$side1 eq "below"} {
                    # net1 must lie under net2
                    dict lappend below $net2 $net1
                }
            }
        }

        # TRACKS
        set track [dict create]
        set level 0
        while {[dict size $track] < [dict size $spans]} {
            set ready {}
            dict for {net span} $spans {
                if {[dict exists $track $net]} {
                    continue
                }
                set free 1
                foreach under [dict get $below $net] {
                    if {![dict exists $track $under] || [dict get $track $under] >= $level} {
                        set free 0
                    }
                }
                if {$free} {
                    lappend ready [list $net {*}$span]
                }
            }
            if {[llength $ready] == 0} {
                set left {}
                foreach net [dict keys $spans] {
                    if {![dict exists $track $net]} {
                        lappend left $net
                    }
                }
                error "$command: in $channel, the column order of nets [join $left {, }] is cyclic"
            }
            set edge {}
            foreach entry [lsort -integer -index 1 $ready] {
                lassign $entry net low high
                if {$edge ne {} && $low - $reach < $edge} {
                    continue
                }
                dict set track $net $level
                set edge [expr {$high + $reach}]
            }
            incr level
        }
        set height [expr {2 * [route_size track_margin] + ($level - 1) * [route_size track_pitch]}]
        return [list $height $track]
    }

    # Draws a planned channel with its bottom at y. Nets named in labels get
    # a label on their trunk, so that benches can probe them.
    proc draw_channel {terminals track y {labels {}}} {
        set first [expr {$y + [route_size track_margin]}]
        set pitch [route_size track_pitch]
        set half [route_size drop_half]
        set spans [dict create]
        foreach terminal $terminals {
            lassign $terminal net x ty side
            set ny [expr {$first + [dict get $track $net] * $pitch}]
            if {$side eq "below"} {
                paint_box metal2 [expr {$x - $half}] $ty [expr {$x + $half}] $ny
            } else {
                paint_box metal2 [expr {$x - $half}] $ny [expr {$x + $half}] $ty
            }
            via2_pad $x $ny
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}] $ny]
            } else {
                dict set spans $net [list $x $x $ny]
            }
        }
        set pad [route_size via2_m3_half]
        set trunk [route_size trunk_half]
        set shortest [route_size trunk_shortest]
        dict for {net span} $spans {
            lassign $span low high ny
            if {$high - $low < $shortest} {
                set middle [expr {($low + $high) / 2}]
                set low [expr {$middle - $shortest / 2}]
                set high [expr {$middle + $shortest / 2}]
            }
            paint_box metal3 [expr {$low - $pad}] [expr {$ny - $trunk}] [expr {$high + $pad}] [expr {$ny + $trunk}]
            if {$net in $labels} {
                box values ${low}i [expr {$ny - $trunk}]i ${low}i [expr {$ny + $trunk}]i
                label $net c metal3
            }
        }
    }

    proc via1_pad {x y} {
        set cut [route_size via1_half]
        set long [route_size via1_m2_long]
        paint_box via1 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        paint_box metal2 [expr {$x - $cut}] [expr {$y - $long}] [expr {$x + $cut}] [expr {$y + $long}]
    }

    proc via2_pad {x y} {
        set cut [route_size via2_half]
        set long [route_size via2_m2_long]
        set m3 [route_size via2_m3_half]
        paint_box metal2 [expr {$x - $cut}] [expr {$y - $long}] [expr {$x + $cut}] [expr {$y + $long}]
        paint_box via2 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        paint_box metal3 [expr {$x - $m3}] [expr {$y - $m3}] [expr {$x + $m3}] [expr {$y + $m3}]
    }

    # ROW CELLS
    # One row of VIN leaves that share the rails, under one routing
    # channel, as the phase driver and the sequencer are drawn.
    variable row_cell_sizes {
        port_length 0.3
        port_width 0.2
        rail_height 0.4
        rail_tab 0.4
    }

    proc row_cell_size {key} {
        variable row_cell_sizes
        return [expr {round([dict get $row_cell_sizes $key] * 200)}]
    }

    # Checks every leaf of the row and that all share one height. Returns
    # the outlines by leaf and the height.
    proc row_leaves {command row} {
        set outlines [dict create]
        foreach entry $row {
            lassign $entry - leaf pins
            if {![dict exists $outlines $leaf]} {
                dict set outlines $leaf [check_leaf $command $leaf [concat [dict keys $pins] VDD VSS]]
            }
        }
        set height {}
        dict for {leaf outline} $outlines {
            set tall [expr {[dict get $outline top] - [dict get $outline bottom]}]
            if {$height eq {}} {
                set height $tall
            } elseif {$tall != $height} {
                error "$command: leaf cell $leaf is [format %.2f [expr {$tall * 0.005}]] um tall, the row needs [format %.2f [expr {$height * 0.005}]] um"
            }
        }
        return [list $outlines $height]
    }

    # Places the row, routes it and adds the ports: every signal port of
    # ports (all but the last two, VIN and VSS) leaves the top edge on
    # metal2 in the column of its first pin, an input when it is in inputs
    # and an output otherwise.
    proc draw_row_cell {command row outlines height ports inputs {labels {}}} {
        lassign [place_row $row $outlines 0 0] right pins
        set signals [lrange $ports 0 end-2]

        # CHANNEL
        set below {}
        set columns [dict create]
        foreach pin $pins {
            lassign $pin net x y
            lappend below [list $net $x $y below]
            if {$net in $signals && ![dict exists $columns $net]} {
                dict set columns $net $x
            }
        }
        set above {}
        foreach port $signals {
            if {![dict exists $columns $port]} {
                error "$command: no leaf pin carries port $port"
            }
            lappend above [list $port [dict get $columns $port] 0 above]
        }
        lassign [plan_channel $command "the channel over the row" [concat $below $above]] channel tracks
        set top [expr {$height + $channel}]
        set above [lmap terminal $above {lreplace $terminal 2 2 $top}]
        draw_channel [concat $below $above] $tracks $height $labels
        foreach pin $pins {
            lassign $pin - x y
            via1_pad $x $y
        }

        # PORTS
        set length [row_cell_size port_length]
        set half [expr {[row_cell_size port_width] / 2}]
        set index 0
        foreach port $signals {
            incr index
            set x [dict get $columns $port]
            set direction [expr {$port in $inputs ? "input" : "output"}]
            add_port $index $port metal2 [list [expr {$x - $half}] [expr {$top - $length}] [expr {$x + $half}] $top] 0 $direction signal
        }
        set rail [row_cell_size rail_height]
        set tab [row_cell_size rail_tab]
        add_port [incr index] VIN metal1 [list 0 [expr {$height - $rail}] $tab $height] 0 inout power
        add_port [incr index] VSS metal1 [list 0 0 $tab $rail] 0 inout ground
        select clear
    }

    proc row_body {row} {
        set lines {}
        foreach entry $row {
            lassign $entry instance leaf pins
            lappend lines "$instance [join [dict values $pins]] VIN VSS $leaf"
        }
        return $lines
    }
}
