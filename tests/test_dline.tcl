namespace eval dline_tests {}

# Runs benches/dline.sp with a stand-in line from tests/cases and returns
# the figures it printed as a dict of name and list of values, plus the log.
proc dline_tests::run {name stand_in} {
    set header {}
    if {$stand_in ne {}} {
        lappend header ".include [file join $harness::root tests cases $stand_in]"
    }
    return [harness::bench $name dline.sp $header]
}

# HAND VALUES
# The stand-in charges 10 ns RC toward its VDD and switches at 0.4 V. Rising:
# t = -10 ns ln(1 - 0.4 / VDD), 6.9315 ns at 0.80 V and 7.0591 ns at 0.79 V.
# Falling: t = 10 ns ln(VDD / 0.4), 6.9315 ns and 6.8057 ns. The 0.79 V line
# is slower on the rising edge and faster on the falling one, so the two
# gains have opposite signs here. It leaks 0.8 V / 1 Mohm.
harness::case "dline reports the hand values of a known line" {
    set figures [dict get [dline_tests::run dline_stub dline_stub.spice] figures]
    harness::near $figures race_rise_ns 6.9315 0.05
    harness::near $figures race_fall_ns 6.9315 0.05
    harness::near $figures ps_per_mv_rise 12.765 0.3
    harness::near $figures ps_per_mv_fall -12.579 0.3
    harness::near $figures leak_ua 0.8 0.01
    harness::assert {[llength [dict get $figures leak_ua]] == 2} "leak_ua is not printed for both held states"
}

harness::case "dline prints no race for a line that never switches" {
    set outcome [dline_tests::run dline_stuck dline_stuck.spice]
    set figures [dict get $outcome figures]
    foreach name {race_rise_ns race_fall_ns ps_per_mv_rise ps_per_mv_fall} {
        harness::assert {![dict exists $figures $name]} "$name was printed for a stuck line"
    }
    harness::assert {[string match "*high_rise*failed*" [dict get $outcome log]]} "the failed measure is not reported"
}

harness::case "dline fails without a line" {
    set outcome [dline_tests::run dline_missing {}]
    harness::assert {[dict size [dict get $outcome figures]] == 0} "figures were printed without a line"
}
