namespace eval comp_tests {}

# Runs a bench deck with the comparator stand-in of tests/cases and the
# given parameters, and returns the figures it printed as a dict of name
# and list of values, plus the log.
proc comp_tests::run {name bench parameters {stand_in comp_stub.spice}} {
    return [harness::bench $name $bench [harness::stand_in $stand_in $parameters] [list [file join $harness::root benches search.ctl]]]
}

proc comp_tests::near {figures name expected tolerance} {
    harness::assert {[dict exists $figures $name]} "$name was not printed"
    set value [lindex [dict get $figures $name] end]
    harness::assert {abs($value - $expected) <= $tolerance} "$name = $value, expected $expected within $tolerance"
}

proc comp_tests::absent {figures name} {
    harness::assert {![dict exists $figures $name]} "$name was printed"
}

# THRESHOLD SEARCH
# The stand-in asks for charge below its threshold in each sense, and its
# output-line pin arrives 2 ns per mV later below it, so the secant lands
# on the threshold and two runs 0.25 mV either side bracket it, so the
# figure lies within the 0.5 mV resolution of the search.
harness::case "comp finds a known threshold in at most five runs" {
    set figures [dict get [comp_tests::run comp_known comp.sp {rise1 3.1 fall1 -1.2}] figures]
    comp_tests::near $figures threshold_rise_mv 3.1 0.25
    comp_tests::near $figures threshold_fall_mv -1.2 0.25
    harness::assert {[lindex [dict get $figures comp_runs] end] <= 5} "comp_runs = [dict get $figures comp_runs]"
    # the slope rests on areas taken over a coarse time step, so only its size is checked
    comp_tests::near $figures gain_rise_ps_per_mv 2000 1000
}
harness::case "comp reports the larger rising threshold as threshold_mv" {
    set figures [dict get [comp_tests::run comp_rise_larger comp.sp {rise1 3.1 fall1 -1.2}] figures]
    comp_tests::near $figures threshold_mv 3.1 0.25
}
harness::case "comp reports the larger falling threshold as threshold_mv" {
    set figures [dict get [comp_tests::run comp_fall_larger comp.sp {rise1 -1.2 fall1 3.1}] figures]
    comp_tests::near $figures threshold_mv 3.1 0.25
}
harness::case "comp keeps the sign of a larger negative threshold" {
    set figures [dict get [comp_tests::run comp_negative comp.sp {rise1 2 fall1 -5}] figures]
    comp_tests::near $figures threshold_mv -5 0.25
}

# Without a usable arrival difference the secant says nothing, and the
# search widens and bisects on the decisions alone, to within 0.5 mV.
harness::case "comp finds a threshold from decisions alone" {
    set figures [dict get [comp_tests::run comp_blind comp.sp {rise1 7.3 fall1 -21.7 pins 0}] figures]
    comp_tests::near $figures threshold_rise_mv 7.3 0.25
    comp_tests::near $figures threshold_fall_mv -21.7 0.25
}
harness::case "comp finds a threshold far outside the first levels" {
    set figures [dict get [comp_tests::run comp_far comp.sp {rise1 40 fall1 -60 pins 0}] figures]
    comp_tests::near $figures threshold_rise_mv 40 0.25
    comp_tests::near $figures threshold_fall_mv -60 0.25
}
# A stand-in that also asks from its threshold to wobble mV above it, and
# not in the wobble mV below, flips three times, and the runs 0.25 mV either
# side of the secant's guess disagree with their order. Any of its flips is
# a threshold, so the figure lies within the band widened by the resolution.
harness::case "comp finds a flip where the decisions disagree over 0.5 mV" {
    set figures [dict get [comp_tests::run comp_wobble comp.sp {rise1 3.1 fall1 -1.2 wobble 0.5}] figures]
    comp_tests::near $figures threshold_rise_mv 3.1 0.75
    comp_tests::near $figures threshold_fall_mv -1.2 0.75
}
harness::case "comp finds a flip where the decisions disagree over 1.5 mV" {
    set figures [dict get [comp_tests::run comp_wobble_wide comp.sp {rise1 3.1 fall1 -1.2 wobble 1.5}] figures]
    comp_tests::near $figures threshold_rise_mv 3.1 1.75
    comp_tests::near $figures threshold_fall_mv -1.2 1.75
}
harness::case "comp prints no threshold for a comparator that asks above it" {
    set figures [dict get [comp_tests::run comp_upside comp.sp {rise1 2 fall1 2 sense -1}] figures]
    comp_tests::absent $figures threshold_rise_mv
    comp_tests::absent $figures threshold_mv
}
harness::case "comp prints no threshold for a comparator that never asks" {
    set figures [dict get [comp_tests::run comp_never comp.sp {rise1 -5000 fall1 -5000 pins 0}] figures]
    comp_tests::absent $figures threshold_rise_mv
    comp_tests::absent $figures threshold_mv
}
harness::case "comp prints no threshold without a comparator" {
    set outcome [comp_tests::run comp_missing comp.sp {} {}]
    comp_tests::absent [dict get $outcome figures] threshold_mv
}

# DECISIONS
# An output of the stand-in crosses 90% of VIN 0.55 ns after its edge time,
# from the tanh of 0.5 ns, and about 0.1 ns later through its RC.
set comp_tests::lag 0.65
harness::case "decide finds every threshold and the slowest output" {
    set figures [dict get [comp_tests::run decide_known decide.sp \
        {rise1 0.4 fall1 0.4 rise2 -37 fall2 -35 rise3 -120 fall3 -118 delay1 30 delay2 44 delay3 38 strobe 3}] figures]
    comp_tests::near $figures vop1_threshold_mv 0.4 0.25
    comp_tests::near $figures vop2_margin_mv 35 0.25
    comp_tests::near $figures rescue_rise_mv 120 0.25
    comp_tests::near $figures decision_ns [expr {44 + $comp_tests::lag}] 0.2
    comp_tests::near $figures strobe_margin_ns 3 0.1
}
harness::case "decide picks the slowest output in the other order" {
    set figures [dict get [comp_tests::run decide_other decide.sp \
        {rise1 0.4 fall1 0.4 rise2 -35 fall2 -37 delay1 44 delay2 30 delay3 38}] figures]
    comp_tests::near $figures vop2_margin_mv 35 0.25
    comp_tests::near $figures decision_ns [expr {44 + $comp_tests::lag}] 0.2
}
harness::case "decide times a slow release as the slowest output" {
    set figures [dict get [comp_tests::run decide_release decide.sp \
        {rise1 0.4 fall1 0.4 rise2 -37 fall2 -35 delay1 30 delay2 44 delay3 38 release 10 strobe 12}] figures]
    comp_tests::near $figures decision_ns [expr {54 + $comp_tests::lag}] 0.2
    comp_tests::near $figures decision_vop1_ns [expr {40 + $comp_tests::lag}] 0.2
    comp_tests::near $figures strobe_margin_ns 2 0.1
}
harness::case "decide prints nothing when an output never asks" {
    set figures [dict get [comp_tests::run decide_never decide.sp {rise3 -5000 fall3 -5000 pins 0}] figures]
    comp_tests::absent $figures decision_ns
    comp_tests::absent $figures vop2_margin_mv
}
