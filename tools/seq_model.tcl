# Model of the sequencer (lib/sequencer.tcl) and writer of the files that
# check the drawn one against it:
#
#   tclsh tools/seq_model.tcl bench > benches/seq.sp
#   tclsh tools/seq_model.tcl stand_in > tests/cases/seq_stub.spice
#
# Both files are generated: edit this script and write them again. The
# model follows the plan (architecture, Sequencer and phase generation;
# Start-up and slow output lines) and nothing of the drawing.

namespace eval seq_model {
    variable slices 16
    variable forced 4
    variable requests {NONE VOP1 VOP2 BOTH}

    # TIMING OF THE BENCH
    # Decision k has its STROBE rising edge at k periods. VOP1 and VOP2
    # change setup_ns before it, the 1 ns minimum of row comp_strobe, and
    # EN changes half a period before it. Each phase bit is read sample_ns
    # after the edge. Before each edge STROBE is low for only low_ns, 1.5 ns
    # at half VIN with its edges. The comparator's STROBE is low for 3.85 to
    # 7.4 ns, and for 1.86 ns at the first decision after EN at ff_hot.
    variable period_ns 100
    variable setup_ns 1
    variable sample_ns 40
    variable edge_ns 0.5
    variable low_ns 1.0

    # THE PATTERNS
    # A power-up state that no clear made, then pairs of EN and request:
    # two and three toggles, VOP2 alone, nothing, EN low in the middle
    # (twice, the second time during the forced decisions), the four forced
    # decisions after EN rises whatever the request, and the hand-over to
    # the comparator: three decisions with no request, VOP1, and both,
    # which wraps past slice 15.
    variable power_up {pointer 13 counter 7 phase1 {1 2 5 7 11 12 13}}
    variable patterns {
        {1 VOP1} {1 BOTH} {1 VOP2} {1 NONE}
        {0 VOP1}
        {1 NONE} {1 VOP1}
        {0 NONE}
        {1 NONE} {1 VOP1} {1 NONE} {1 BOTH} {1 NONE} {1 NONE}
        {1 NONE} {1 VOP1} {1 BOTH}
    }
}

# A state: the pointer, the start-up counter and the phase bit of each
# slice (1 for phase 1). phase1 lists the slices in phase 1.
proc seq_model::state {pointer counter phase1} {
    variable slices
    if {![string is integer -strict $pointer] || $pointer < 0 || $pointer >= $slices} {
        error "seq_model: pointer must be 0 to [expr {$slices - 1}], got '$pointer'"
    }
    if {![string is integer -strict $counter] || $counter < 0 || $counter > 7} {
        error "seq_model: the counter has three bits, got '$counter'"
    }
    set bits [lrepeat $slices 0]
    foreach slice $phase1 {
        if {![string is integer -strict $slice] || $slice < 0 || $slice >= $slices} {
            error "seq_model: no slice '$slice'"
        }
        lset bits $slice 1
    }
    return [dict create pointer $pointer counter $counter bits $bits]
}

# One decision: EN as it stands at the STROBE edge and the request.
proc seq_model::step {state en request} {
    variable slices
    variable forced
    variable requests
    if {$en ni {0 1}} {
        error "seq_model: EN must be 0 or 1, got '$en'"
    }
    if {$request ni $requests} {
        error "seq_model: unknown request '$request', allowed: [join $requests {, }]"
    }
    if {!$en} {
        return [state 0 0 {}]
    }
    set pointer [dict get $state pointer]
    set counter [dict get $state counter]
    set bits [dict get $state bits]
    set force [expr {$counter < $forced}]
    set three [expr {$force || $request in {VOP2 BOTH}}]
    set count [expr {$three ? 3 : ($request eq "NONE" ? 0 : 2)}]
    for {set k 0} {$k < $count} {incr k} {
        set slice [expr {($pointer + $k) % $slices}]
        lset bits $slice [expr {1 - [lindex $bits $slice]}]
    }
    dict set state pointer [expr {($pointer + $count) % $slices}]
    if {$force} {
        dict set state counter [expr {$counter + 1}]
    }
    dict set state bits $bits
    return $state
}

# The states from the power-up state through every decision of patterns.
proc seq_model::run {state patterns} {
    set states [list $state]
    foreach decision $patterns {
        if {[llength $decision] != 2} {
            error "seq_model: a decision is EN and a request, got '$decision'"
        }
        set state [step $state {*}$decision]
        lappend states $state
    }
    return $states
}

proc seq_model::ns {value} {
    return [format %gn $value]
}

# PWL points of a level that takes value k from the time given by start k.
proc seq_model::pwl {levels start} {
    variable edge_ns
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    set k 0
    foreach level $levels {
        if {$level ne $previous} {
            set t [expr {[{*}$start $k]}]
            lappend points [ns $t] $previous [ns [expr {$t + $edge_ns}]] $level
            set previous $level
        }
        incr k
    }
    return "PWL([join $points])"
}

proc seq_model::bench {} {
    variable slices
    variable forced
    variable period_ns
    variable setup_ns
    variable sample_ns
    variable edge_ns
    variable low_ns
    variable power_up
    variable patterns

    set states [run [state {*}[dict values $power_up]] $patterns]
    set decisions [llength $patterns]
    set lines {}
    lappend lines "seq: decision patterns through the sequencer against the model in tools/seq_model.tcl"
    lappend lines "* Generated by tools/seq_model.tcl (tclsh tools/seq_model.tcl bench); edit the script, not this file."
    lappend lines "* Decision k has STROBE rising at k * $period_ns ns. VOP1 and VOP2 change $setup_ns ns before it,"
    lappend lines "* the minimum of row comp_strobe, and EN half a period before it. Every phase"
    lappend lines "* bit is read $sample_ns ns after each edge, and the power-up state $sample_ns ns from the start;"
    lappend lines "* seq_errors counts the bits that differ from the model. STROBE is low for only"
    lappend lines "* $low_ns ns before each edge after the first, shorter than any of the comparator's in bench startup."
    lappend lines ""
    lappend lines "Vin vin 0 {vdd}"

    # SOURCES
    set vop1 {}
    set vop2 {}
    set en {}
    foreach decision [linsert $patterns 0 {1 NONE}] {
        lassign $decision level request
        lappend en [expr {$level ? "{vdd}" : 0}]
        lappend vop1 [expr {$request in {VOP1 BOTH} ? "{vdd}" : 0}]
        lappend vop2 [expr {$request in {VOP2 BOTH} ? "{vdd}" : 0}]
    }
    set change [list apply [list k "expr {\$k * $period_ns - $setup_ns}"]]
    set half [list apply [list k "expr {(\$k - 0.5) * $period_ns}"]]
    lappend lines "Vvop1 vop1 0 [pwl $vop1 $change]"
    lappend lines "Vvop2 vop2 0 [pwl $vop2 $change]"
    lappend lines "Ven en 0 [pwl $en $half]"
    set high [expr {$period_ns - $low_ns - 2 * $edge_ns}]
    lappend lines "Vstrobe strobe 0 PULSE(0 {vdd} [ns $period_ns] [ns $edge_ns] [ns $edge_ns] [ns $high] [ns $period_ns])"
    lappend lines ""

    # SEQUENCER
    # Each phase bit drives the phase input of one slice's driver (an
    # inverter and a NOR) over up to 2.4 mm of met2 across the converter,
    # about 0.1 fF/um: 300 fF stands for both.
    set outputs {}
    for {set slice 0} {$slice < $slices} {incr slice} {
        lappend outputs ph$slice
    }
    lappend lines "Xdut vop1 vop2 strobe en [join $outputs] vin 0 sequencer"
    foreach output $outputs {
        lappend lines "C$output $output 0 300f"
    }
    lappend lines ""

    # POWER-UP STATE
    # Each flip-flop's slave latch holds s (equal to Q) and sb; the
    # operating point starts from them, and the clock is low, so the
    # slaves keep them.
    lappend lines "* power-up state: pointer [dict get $power_up pointer], counter [dict get $power_up counter], phase 1 in slices [join [dict get $power_up phase1] {, }]"
    set first [lindex $states 0]
    set held {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend held xp$bit [expr {([dict get $first pointer] >> $bit) & 1}]
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend held xc$bit [expr {([dict get $first counter] >> $bit) & 1}]
    }
    set slice 0
    foreach value [dict get $first bits] {
        lappend held xph$slice $value
        incr slice
    }
    foreach {flop value} $held {
        lappend lines ".ic v(xdut.${flop}_s)=[expr {$value ? "{vdd}" : 0}] v(xdut.${flop}_sb)=[expr {$value ? 0 : "{vdd}"}]"
    }
    lappend lines ""

    # CHECK
    # The run is resampled every step_ns, so that sample k is a fixed index.
    set stop [expr {$decisions * $period_ns + $period_ns / 2}]
    set step_ns 1
    set saved [concat vin $outputs]
    lappend lines ".control"
    lappend lines "save [join $saved]"
    lappend lines "tran [ns $step_ns] [ns $stop]"
    lappend lines "linearize [join $saved]"
    lappend lines "let half = 0.5 * v(vin)\[10\]"
    lappend lines "* expected phase bits after the power-up state and each decision"
    for {set slice 0} {$slice < $slices} {incr slice} {
        set column [lmap state $states {lindex [dict get $state bits] $slice}]
        lappend lines "compose e$slice values [join $column]"
    }
    lappend lines "let seq_errors = 0"
    lappend lines "let k = 0"
    lappend lines "while k le $decisions"
    lappend lines "  let at = [expr {round($sample_ns / $step_ns)}] + k * [expr {round($period_ns / $step_ns)}]"
    set terms {}
    for {set slice 0} {$slice < $slices} {incr slice} {
        lappend terms "abs((v(ph$slice)\[at\] gt half) - e$slice\[k\])"
    }
    set width 4
    for {set start 0} {$start < $slices} {incr start $width} {
        set sum [join [lrange $terms $start [expr {$start + $width - 1}]] " + "]
        if {$start == 0} {
            lappend lines "  let wrong = $sum"
        } else {
            lappend lines "  let wrong = wrong + $sum"
        }
    }
    lappend lines "  if wrong gt 0"
    lappend lines "    echo \"seq: after decision \$&k, \$&wrong phase bits differ from the model\""
    lappend lines "  end"
    lappend lines "  let seq_errors = seq_errors + wrong"
    lappend lines "  let k = k + 1"
    lappend lines "end"
    lappend lines "print seq_errors"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# A sequencer whose phase bits follow the model by PWL sources, for the
# tests of the bench. Parameter flip (0 or 1) turns slice 5's bit after
# decision 9 the wrong way, so the bench must count one error. The nodes
# that the bench's .ic names are tied down through resistors.
proc seq_model::stand_in {} {
    variable slices
    variable period_ns
    variable power_up
    variable patterns
    set states [run [state {*}[dict values $power_up]] $patterns]
    set lines {}
    lappend lines "* seq_stub: a stand-in sequencer whose phase bits follow tools/seq_model.tcl by PWL sources"
    lappend lines "* Generated by tools/seq_model.tcl (tclsh tools/seq_model.tcl stand_in); edit the script, not this file."
    lappend lines "* Parameter flip = 1 turns slice 5's bit after decision 9 the wrong way."
    set outputs {}
    for {set slice 0} {$slice < $slices} {incr slice} {
        lappend outputs PH$slice
    }
    lappend lines ".subckt sequencer VOP1 VOP2 STROBE EN [join $outputs] VIN VSS"
    set after [list apply [list k "expr {\$k * $period_ns + 5}"]]
    for {set slice 0} {$slice < $slices} {incr slice} {
        set levels {}
        set k 0
        foreach state $states {
            set bit [lindex [dict get $state bits] $slice]
            if {$slice == 5 && $k == 9} {
                lappend levels [expr {$bit ? "{vdd*(1-flip)}" : "{vdd*flip}"}]
            } else {
                lappend levels [expr {$bit ? "{vdd}" : 0}]
            }
            incr k
        }
        lappend lines "Vph$slice PH$slice VSS [pwl $levels $after]"
    }
    set flops {}
    for {set bit 0} {$bit < 4} {incr bit} { lappend flops xp$bit }
    for {set bit 0} {$bit < 3} {incr bit} { lappend flops xc$bit }
    for {set slice 0} {$slice < $slices} {incr slice} { lappend flops xph$slice }
    foreach flop $flops {
        lappend lines "R${flop}_s ${flop}_s VSS 1Meg"
        lappend lines "R${flop}_sb ${flop}_sb VSS 1Meg"
    }
    lappend lines ".ends sequencer"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        bench    { puts [seq_model::bench] }
        stand_in { puts [seq_model::stand_in] }
        default {
            puts stderr "usage: tclsh tools/seq_model.tcl bench|stand_in"
            exit 2
        }
    }
}
