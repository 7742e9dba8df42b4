namespace eval ramp_tests {}

# Runs benches/ramp.sp on the stand-in of tests/cases/ramp_stub.spice and
# returns the figures it printed.
proc ramp_tests::run {name parameters {stand_in ramp_stub.spice}} {
    set defaults {thr1 0.8 thr2 0.77 hole_from 20e-6 hole_to 21e-6}
    return [harness::bench $name ramp.sp [harness::stand_in $stand_in [dict merge $defaults $parameters]]]
}

proc ramp_tests::counts {figures tag periods races vop1_races} {
    foreach {name expected} [list ramp_quiet_periods_$tag $periods ramp_quiet_races_$tag $races ramp_vop1_quiet_races_$tag $vop1_races] {
        harness::assert {[dict exists $figures $name]} "$name was not printed"
        set value [dict get $figures $name]
        harness::assert {$value == $expected} "$name = $value, expected $expected"
    }
}

harness::case "ramp counts nothing for a comparator that asks below VREF" {
    set figures [dict get [ramp_tests::run ramp_asks {}] figures]
    foreach tag {68 70 72} {
        ramp_tests::counts $figures $tag 0 0 0
    }
}

# The hole covers the rising race read at 3.55 us only.
harness::case "ramp counts one quiet race and no quiet period" {
    set figures [dict get [ramp_tests::run ramp_one_race {hole_from 3.5e-6 hole_to 3.6e-6}] figures]
    foreach tag {68 70 72} {
        ramp_tests::counts $figures $tag 0 1 1
    }
}

# The hole covers the reads at 3.55 and 4.05 us, both races of period 3.
harness::case "ramp counts a period in which neither race asked" {
    set figures [dict get [ramp_tests::run ramp_one_period {hole_from 3.5e-6 hole_to 4.1e-6}] figures]
    foreach tag {68 70 72} {
        ramp_tests::counts $figures $tag 1 2 2
    }
}

# The hole covers the falling race of period 3 and the rising race of
# period 4: two quiet races in a row, in two periods, neither of them quiet.
harness::case "ramp does not take two quiet races across periods for a quiet period" {
    set figures [dict get [ramp_tests::run ramp_across {hole_from 4.0e-6 hole_to 4.6e-6}] figures]
    ramp_tests::counts $figures 70 0 2 2
}

harness::case "ramp takes VOP2 alone as a request" {
    set figures [dict get [ramp_tests::run ramp_vop2 {thr1 0 thr2 0.8}] figures]
    ramp_tests::counts $figures 72 0 0 24
}

# VOP1 and VOP2 stop asking once VOUT passes 0.71 V: only the ramp to
# 0.72 V crosses it, at 2.03 us, so its reads from 2.05 us are quiet: the
# falling race of period 1 and both races of periods 2 to 11.
harness::case "ramp holds each level: only the ramp past the threshold goes quiet" {
    set figures [dict get [ramp_tests::run ramp_levels {thr1 0.71 thr2 0.71}] figures]
    ramp_tests::counts $figures 68 0 0 0
    ramp_tests::counts $figures 70 0 0 0
    ramp_tests::counts $figures 72 10 21 21
}
harness::case "ramp holds each level: a lower threshold quiets the two upper ramps" {
    set figures [dict get [ramp_tests::run ramp_levels_low {thr1 0.69 thr2 0.69}] figures]
    ramp_tests::counts $figures 68 0 0 0
    ramp_tests::counts $figures 70 10 21 21
    ramp_tests::counts $figures 72 10 21 21
}

harness::case "ramp prints nothing without a comparator" {
    set outcome [ramp_tests::run ramp_missing {} {}]
    harness::assert {[dict get $outcome status] != 0 || [dict size [dict get $outcome figures]] == 0} "figures were printed"
    harness::assert {![dict exists [dict get $outcome figures] ramp_quiet_periods_68]} "a count was printed"
}
