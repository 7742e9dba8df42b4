namespace eval mc_tests {}

source [file join $harness::root tools mc_stats.tcl]

# Writes one run.log for each sample, with the given threshold_mv, and rise
# and fall values around it.
proc mc_tests::folder {name values {extra {}}} {
    set folder [harness::folder $name]
    set index 0
    foreach value $values {
        set sample [file join $folder tt_sample_[incr index]]
        file mkdir $sample
        set channel [open [file join $sample run.log] w]
        puts $channel "threshold_rise_mv = $value"
        puts $channel "threshold_fall_mv = [expr {$value / 2.0}]"
        puts $channel "threshold_mv = $value"
        puts $channel $extra
        close $channel
    }
    return $folder
}

# HAND VALUES
# 1, 2, 3, 4, 5: mean 3, sample sigma sqrt(10 / 4) = 1.5811, bound 7.7434.
harness::case "mc statistics of five samples by hand" {
    set summary [mc_stats::summary [mc_stats::samples [mc_tests::folder mc_hand {1 2 3 4 5}]] threshold_mv]
    harness::assert {[dict get $summary count] == 5} "count [dict get $summary count]"
    harness::assert {abs([dict get $summary mean] - 3) < 1e-9} "mean [dict get $summary mean]"
    harness::assert {abs([dict get $summary sigma] - 1.5811388) < 1e-6} "sigma [dict get $summary sigma]"
    harness::assert {abs([dict get $summary bound] - 7.7434165) < 1e-6} "bound [dict get $summary bound]"
}
harness::case "the worst sample is the largest magnitude, negative first" {
    set summary [mc_stats::summary [mc_stats::samples [mc_tests::folder mc_negative {-6 1 5}]] threshold_mv]
    harness::assert {[lindex [dict get $summary worst] 1] == -6} "worst [dict get $summary worst]"
}
harness::case "the worst sample is the largest magnitude, positive last" {
    set summary [mc_stats::summary [mc_stats::samples [mc_tests::folder mc_positive {-5 1 6}]] threshold_mv]
    harness::assert {[lindex [dict get $summary worst] 1] == 6} "worst [dict get $summary worst]"
}
harness::case "mc fails on a sample without a threshold" {
    set folder [mc_tests::folder mc_missing {1 2}]
    set channel [open [file join $folder tt_sample_2 run.log] w]
    puts $channel "threshold_rise_mv = 1"
    close $channel
    harness::assert {[catch {mc_stats::samples $folder} message]} "a sample without threshold_mv passed"
}
harness::case "mc fails on a garbled threshold" {
    set folder [mc_tests::folder mc_garbled {1 2}]
    set channel [open [file join $folder tt_sample_1 run.log] a]
    puts $channel "threshold_mv = failed"
    close $channel
    harness::assert {[catch {mc_stats::samples $folder} message]} "a garbled value passed"
}
harness::case "mc fails on one sample" {
    harness::assert {[catch {mc_stats::samples [mc_tests::folder mc_one {1}]} message]} "one sample passed"
}
harness::case "mc fails on a missing folder" {
    harness::assert {[catch {mc_stats::samples [file join $harness::root build tests no_such_folder]} message]} "a missing folder passed"
}
