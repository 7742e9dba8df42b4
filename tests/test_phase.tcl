namespace eval phase_tests {}

# Runs benches/phase.sp with a stand-in driver from tests/cases and the
# kit's tt models for the switch loads, and returns the figures it printed
# as a dict of name and list of values, plus the log.
proc phase_tests::run {name stand_in} {
    set header [concat [list ".lib [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice] tt"] [harness::stand_in $stand_in]]
    return [harness::bench $name phase.sp $header {} "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"]
}

# HAND VALUES
# The stand-in charges 10 ns RC from PHASE, and its gates cross VIN/2 where
# the RC passes 0.3 V (G3), 0.4 V (G4), 1.2 V (G1) and 1.4 V (G2). Rising,
# t = -10 ns ln(1 - v / 1.8 V): 1.8232, 2.5131, 10.9861 and 15.0408 ns.
# Falling, t = 10 ns ln(1.8 V / v): 17.9176, 15.0408, 4.0547 and 2.5131 ns.
# S1 and S2 wait for G4, S3 and S4 for G1. It leaks 18 nA, and 5 nA more
# while PHASE is high.
harness::case "phase reports the hand values of a known driver" {
    set figures [dict get [phase_tests::run phase_stub pdrv_stub.spice] figures]
    harness::near $figures dead_s1_ns 8.4730 0.02
    harness::near $figures dead_s2_ns 12.5277 0.02
    harness::near $figures dead_s3_ns 13.8629 0.02
    harness::near $figures dead_s4_ns 10.9861 0.02
    harness::near $figures dead_min_ns 8.4730 0.02
    harness::near $figures dead_max_ns 13.8629 0.02
    harness::near $figures vin_leak_hi_na 23 0.1
    harness::near $figures vin_leak_lo_na 18 0.1
    harness::assert {[llength [dict get $figures dead_s1_ns]] == 2} "dead_s1_ns is not printed for both entries into phase 1"
}

harness::case "phase prints no dead time for a gate that never switches" {
    set outcome [phase_tests::run phase_stuck pdrv_stuck.spice]
    set figures [dict get $outcome figures]
    foreach name {dead_s1_ns dead_s2_ns dead_s3_ns dead_s4_ns dead_min_ns dead_max_ns} {
        harness::assert {![dict exists $figures $name]} "$name was printed with G3 stuck"
    }
    harness::assert {[string match "*off3*failed*" [dict get $outcome log]]} "the failed measure is not reported"
}

harness::case "phase fails without a driver" {
    set outcome [phase_tests::run phase_missing {}]
    harness::assert {[dict size [dict get $outcome figures]] == 0} "figures were printed without a driver"
}
