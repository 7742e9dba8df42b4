namespace eval cost_figure_tests {}

source [file join $harness::root tools cost_figure.tcl]

proc cost_figure_tests::log {name text} {
    set folder [harness::folder $name]
    set path [file join $folder run.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# 120 s of analysis over 10 us is 12 s a us; set-up 30 + 8 + 0.5 s.
set cost_figure_tests::good {
simulated_us = 1.000000e+01
Netlist loading time = 0.5
Subckt and Param expansion time = 30
Netlist parsing time = 8
Total analysis time (seconds) = 120
}

harness::case "cost figure by hand" {
    set figures [cost_figure::report [cost_figure::read [cost_figure_tests::log cost_hand $cost_figure_tests::good]]]
    harness::assert {abs([dict get $figures cpu_s_per_us] - 12) < 1e-9} "cpu_s_per_us [dict get $figures cpu_s_per_us], expected 12"
    harness::assert {abs([dict get $figures setup_cpu_s] - 38.5) < 1e-9} "setup_cpu_s [dict get $figures setup_cpu_s], expected 38.5"
}

foreach {name text pattern} [list \
    no_analysis [string map {{Total analysis time (seconds) = 120} {}} $cost_figure_tests::good] {*Total analysis time*} \
    no_length [string map {{simulated_us = 1.000000e+01} {}} $cost_figure_tests::good] {*simulated_us*} \
    zero_length [string map {1.000000e+01 0} $cost_figure_tests::good] {*no simulated time*} \
    garbled [string map {{= 120} {= 12x}} $cost_figure_tests::good] {*'12x' in the log is not a time*} \
] {
    harness::case "cost figure refuses a log with $name" [list apply {{name text pattern} {
        harness::assert {[catch {cost_figure::read [cost_figure_tests::log cost_$name $text]} message]} "no error"
        harness::assert {[string match $pattern $message]} "message '$message' does not match '$pattern'"
    }} $name $text $pattern]
}

harness::case "cost figure refuses a missing log" {
    harness::assert {[catch {cost_figure::read [file join [harness::folder cost_missing] run.log]} message]} "no error"
    harness::assert {[string match "*no log*" $message]} "message '$message'"
}
