namespace eval startup_tests {}

# The stand-in's sequencer clock follows each STROBE rise by 8 ns unless
# clk_start and clk_period say otherwise.
proc startup_tests::run {name parameters {stand_in startup_stub.spice}} {
    set parameters [dict merge {clk_start 358n clk_period 500n} $parameters]
    return [harness::bench $name startup.sp [harness::stand_in $stand_in $parameters]]
}

# HAND VALUES
# The peak is pk; VOUT at the fifth STROBE edge (2.35 us) is 0.81 V. With
# neither request at edge 5, VOP1 at edge 6 and at the six after it, one
# decision of eight is idle.
harness::case "startup reports the hand values of a known start" {
    set figures [dict get [startup_tests::run startup_first {pk 0.834 a5 0 b5 0 a6 1 b6 0 a7 1}] figures]
    harness::near $figures peak_v 0.834 0.001
    harness::near $figures forced_end_v 0.81 0.001
    harness::near $figures idle_decisions 1 0
    harness::near $figures requests 7 0
    harness::near $figures strobe_rises 12 0
    harness::near $figures lost_clocks 0 0
}

# The same with the idle decision last and a request of VOP2 alone first,
# and with both idle.
harness::case "startup counts idle decisions in either order" {
    set figures [dict get [startup_tests::run startup_second {pk 0.86 a5 0 b5 1 a6 0 b6 0 a7 1}] figures]
    harness::near $figures peak_v 0.86 0.001
    harness::near $figures idle_decisions 1 0
    harness::near $figures requests 7 0
    set figures [dict get [startup_tests::run startup_idle {pk 0.82 a5 0 b5 0 a6 0 b6 0 a7 0}] figures]
    harness::near $figures idle_decisions 8 0
    harness::near $figures requests 0 0
}

# Just past the row: a comparator that asks at every decision after the
# forcing leaves no idle decision.
harness::case "startup counts no idle decision when both ask" {
    set figures [dict get [startup_tests::run startup_busy {pk 0.82 a5 1 b5 0 a6 1 b6 1 a7 1}] figures]
    harness::near $figures idle_decisions 0 0
    harness::near $figures requests 8 0
}

# A converter that stops deciding leaves the count unprinted.
harness::case "startup prints no count when STROBE stops" {
    set run [startup_tests::run startup_short {} startup_stub_short.spice]
    harness::assert {![dict exists [dict get $run figures] idle_decisions]} "idle_decisions printed with five STROBE edges"
}

# A sequencer clock that follows only every other STROBE rise, from the
# second, loses six of the twelve.
harness::case "startup counts the STROBE rises that the clock lost" {
    set figures [dict get [startup_tests::run startup_lost {pk 0.834 a5 0 b5 0 a6 1 b6 0 a7 1 clk_start 858n clk_period 1000n}] figures]
    harness::near $figures strobe_rises 12 0
    harness::near $figures lost_clocks 6 0
}
