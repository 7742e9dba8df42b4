namespace eval slice_bench_tests {}

# Runs a bench on the stand-in slice of tests/cases with the given
# thresholds, switch resistances and leaks.
proc slice_bench_tests::run {name bench parameters {stand_in slice_stub.spice}} {
    return [harness::bench $name $bench [harness::stand_in $stand_in $parameters]]
}

# HAND VALUES
# pd charges with tau = 10 ns. Rising, t = -10 ns ln(1 - v / 1.8 V) gives
# 1.8232, 2.5131, 10.9861 and 15.0408 ns at 0.3, 0.4, 1.2 and 1.4 V;
# falling, t = 10 ns ln(1.8 V / v) gives 17.9176, 15.0408, 4.0547 and
# 2.5131 ns. With a1 1.2, a2 1.4, a3 0.3 and a4 0.4, S1 and S2 wait for G4
# (8.4730 and 12.5277 ns) and S3 and S4 for G1 (13.8629 and 10.9861 ns).
# Phase 1 settles from the later of G1 and G2 in 1500 ohm * 100 pF *
# ln(100) = 690.78 ns, 705.82 ns after the edge; phase 2 from the later of
# G3 and G4 in 800 ohm * 100 pF * ln(100), 386.33 ns. The gates turn over
# 0.2 V of pd, so the time step the simulator takes reads up to 0.06 ns
# off these values.
set slice_bench_tests::first {tau 10n a1 1.2 a2 1.4 a3 0.3 a4 0.4 rs1 700 rs2 800 rs3 500 rs4 300 lk1 360Meg lk2 1e15}
harness::case "slice reports the hand values of a known slice" {
    set figures [dict get [slice_bench_tests::run slice_first slice.sp $slice_bench_tests::first] figures]
    foreach {name value tolerance} {
        rpath_p1_ohm 1500 1 rpath_p2_ohm 800 1 cs_p1_pf 100 0.1 cs_p2_pf 100 0.1
        dead_s1_ns 8.4730 0.1 dead_s2_ns 12.5277 0.1 dead_s3_ns 13.8629 0.1 dead_s4_ns 10.9861 0.1
        dead_min_ns 8.4730 0.1 dead_max_ns 13.8629 0.1
        settle_p1_ns 705.82 2 settle_p2_ns 386.33 2 settle_ns 705.82 2
        leak_vin_p1_na 23 0.1 leak_vin_p2_na 18 0.1 leak_vin_na 23 0.1 leak_vout_p1_na 10 0.1 leak_vout_p2_na 10 0.1
    } {
        harness::near $figures $name $value $tolerance
    }
}

# Swapped thresholds make G3 and G2 the later gates to turn off, S2 and S4
# the shortest and longest waits, phase 2 the slower path (1500 ohm,
# 17.92 + 690.78 ns) and phase 2 the larger leak.
harness::case "slice takes the later gate and the extremes in the other order too" {
    set parameters [dict merge $slice_bench_tests::first {a1 1.4 a2 1.2 a3 0.4 a4 0.3 rs1 300 rs2 500 rs3 700 rs4 800 lk1 1e15 lk2 360Meg}]
    set figures [dict get [slice_bench_tests::run slice_second slice.sp $parameters] figures]
    foreach {name value tolerance} {
        rpath_p1_ohm 800 1 rpath_p2_ohm 1500 1
        dead_s1_ns 12.5277 0.1 dead_s2_ns 8.4730 0.1 dead_s3_ns 10.9861 0.1 dead_s4_ns 13.8629 0.1
        dead_min_ns 8.4730 0.1 dead_max_ns 13.8629 0.1
        settle_p1_ns 383.45 2 settle_p2_ns 708.69 2 settle_ns 708.69 2
        leak_vin_p1_na 18 0.1 leak_vin_p2_na 23 0.1 leak_vin_na 23 0.1
    } {
        harness::near $figures $name $value $tolerance
    }
}

harness::case "a gate that never turns leaves the dead times unprinted" {
    set outcome [slice_bench_tests::run slice_stuck slice.sp [dict merge $slice_bench_tests::first {a3 5}]]
    set figures [dict get $outcome figures]
    foreach name {dead_s1_ns dead_min_ns dead_max_ns} {
        harness::assert {![dict exists $figures $name]} "$name was printed"
    }
    harness::assert {[string match "*off3_p1*failed*" [dict get $outcome log]]} "no failed measurement of G3 in the log"
}

harness::case "slice prints nothing without a slice" {
    set outcome [slice_bench_tests::run slice_missing slice.sp {} {}]
    harness::assert {[dict size [dict get $outcome figures]] == 0} "printed [dict get $outcome figures]"
}

# OPEN LOOP
# With 0.1 ns of gate delay the stand-in is resistive switches of 1500 and
# 800 ohm on 100 pF, whose impedance is SSL (1 - e^-(x1 + x2)) /
# ((1 - e^-x1) (1 - e^-x2)) with x = T / 2 / (R_path Cs): 10000.0, 2597.3
# and 1271.2 ohm at 250 kHz, 1 MHz and 4 MHz (tools/sizing.tcl).
harness::case "openloop reports the hand values of resistive switches" {
    set parameters [dict merge $slice_bench_tests::first {tau 0.1n}]
    set figures [dict get [slice_bench_tests::run openloop_first openloop.sp $parameters] figures]
    harness::near $figures zout_250k_ohm 10000.0 50
    harness::near $figures zout_1m_ohm 2597.3 15
    harness::near $figures zout_4m_ohm 1271.2 15
}

harness::case "openloop prints nothing without a slice" {
    set outcome [slice_bench_tests::run openloop_missing openloop.sp {} {}]
    harness::assert {[dict size [dict get $outcome figures]] == 0} "printed [dict get $outcome figures]"
}
