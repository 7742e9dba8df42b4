# DELAY LINE

namespace eval monocap {

    proc delay_line {args} {
        set command monocap::delay_line

        # Stage N drives OUT, and LVS cannot match two ports on one net
        # without an ideal element, so TAP stops one stage short.
        set options [parse_options $command {
            {-stages int 2 256}
            {-stack choice {2} {}}
            {-tap int 1 {-stages - 1}}} $args]
        set name [dict get $options name]
        set stages [dict get $options -stages]
        set tap [dict get $options -tap]

        set leaf [check_leaf $command sinv {IN OUT VDD VSS}]
        set in [dict get $leaf IN]
        set out [dict get $leaf OUT]
        if {[lindex $in 1] + [lindex $in 3] != [lindex $out 1] + [lindex $out 3]} {
            forget_cell sinv
            error "$command: leaf cell sinv has IN and OUT at different heights, so stages would not join by abutment"
        }
        build_cell $name {
            draw_delay_line $leaf $stages $tap
            write_netlist $name {IN OUT TAP VDD VSS} [delay_line_body $stages $tap] \
                [list "sinv stages: $stages, stack: 2, TAP at the output of stage $tap"]
        }
        return $name
    }

    proc draw_delay_line {leaf stages tap} {
        # STAGES
        set left [dict get $leaf left]
        set bottom [dict get $leaf bottom]
        set top [dict get $leaf top]
        set pitch [expr {[dict get $leaf right] - $left}]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set x [expr {$left + ($stage - 1) * $pitch}]
            box values ${x}i ${bottom}i ${x}i ${bottom}i
            getcell [dict get $leaf cell]
            identify X$stage
        }
        select clear

        # TAP ROUTE
        # The via sits on the met1 joint between stage tap and the next one.
        set half 26     ;# half the 0.26 um via1 pad
        set surround 6  ;# 0.03 um of metal past the pad
        lassign [dict get $leaf OUT] - low - high
        set middle [expr {($low + $high) / 2}]
        set joint [expr {$left + $tap * $pitch}]
        paint_box metal1 [expr {$joint - $half - $surround}] [expr {$middle - $half}] \
            [expr {$joint + $half + $surround}] [expr {$middle + $half}]
        paint_box metal2 [expr {$joint - $half}] [expr {$middle - $half - $surround}] [expr {$joint + $half}] $top
        paint_box via1 [expr {$joint - $half}] [expr {$middle - $half}] [expr {$joint + $half}] [expr {$middle + $half}]

        # PORTS
        set last [expr {($stages - 1) * $pitch}]
        add_port 1 IN metal1 [dict get $leaf IN] 0 input signal
        add_port 2 OUT metal1 [dict get $leaf OUT] $last output signal
        set pin [list [expr {$joint - $half}] [expr {$top - 2 * $half}] [expr {$joint + $half}] $top]
        add_port 3 TAP metal2 $pin 0 output signal
        add_port 4 VDD metal1 [dict get $leaf VDD] 0 inout power
        add_port 5 VSS metal1 [dict get $leaf VSS] 0 inout ground
    }

    # The label gets metal of its own in the top cell, so it is a pin there.
    proc add_port {index text layer area shift direction use} {
        lassign $area left bottom right top
        paint_box $layer [expr {$left + $shift}] $bottom [expr {$right + $shift}] $top
        label $text c $layer
        port make $index
        port $text class $direction
        port $text use $use
    }

    proc delay_line_body {stages tap} {
        set lines {}
        set input IN
        for {set stage 1} {$stage <= $stages} {incr stage} {
            if {$stage == $stages} {
                set output OUT
            } elseif {$stage == $tap} {
                set output TAP
            } else {
                set output stage$stage
            }
            lappend lines "X$stage $input $output VDD VSS sinv"
            set input $output
        }
        return $lines
    }
}
