namespace eval ring_tests {}

# A missing PYTHON_EXE fails every case rather than skipping it.
proc ring_tests::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq {}} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# Writes one case of tests/cases/ring_cases.py into a folder of its own and
# returns the path of the GDS.
proc ring_tests::layout {name} {
    set folder [harness::folder $name]
    set generator [file join $harness::root tests cases ring_cases.py]
    return [exec timeout 60 [python] $generator $name $folder 2>@1]
}

# Runs the check and returns its exit status and output. A time-out or a
# check that never started is an error.
proc ring_tests::check {gds args} {
    set tool [file join $harness::root tools ring_check.py]
    set outcome [harness::program 60 [list [python] $tool $gds {*}$args]]
    return [list [dict get $outcome status] [dict get $outcome output]]
}

proc ring_tests::passes {gds cell gates} {
    lassign [check $gds $cell] status output
    harness::assert {$status == 0} "exit status $status, output: $output"
    harness::assert {$output eq "PASS $cell: $gates gates inside the guard ring"} "output: $output"
}

proc ring_tests::fails {gds cell pattern} {
    lassign [check $gds $cell] status output
    harness::assert {$status == 1} "exit status $status, output: $output"
    harness::assert {[llength [split $output \n]] == 1} "not one line: $output"
    harness::assert {[string match "FAIL $cell: $pattern" $output]} "output: $output"
}

# CLOSED RINGS
harness::case "closed ring around two rows passes" {
    ring_tests::passes [ring_tests::layout closed] pair 16
}
harness::case "inner p+ tap strips are ignored" {
    ring_tests::passes [ring_tests::layout inner_taps] pair 16
}
harness::case "ring bridged between the rows passes" {
    ring_tests::passes [ring_tests::layout bridged] pair 16
}
harness::case "gate 1 dbu inside the ring passes" {
    ring_tests::passes [ring_tests::layout gate_near] pair 17
}

# OPEN RINGS
harness::case "tap gap of 1 dbu fails" {
    ring_tests::fails [ring_tests::layout tap_gap] pair "the guard ring is open*"
}
harness::case "psdm gap of 1 dbu fails" {
    ring_tests::fails [ring_tests::layout implant_gap] pair "the guard ring is open*"
}
harness::case "ring closed only at a corner point fails" {
    ring_tests::fails [ring_tests::layout corner] pair "the guard ring is open*"
}

# GATES
harness::case "gate outside a closed ring fails" {
    ring_tests::fails [ring_tests::layout gate_outside] pair \
        "1 of 17 gates not inside the guard ring (0 on it, 1 outside)"
}
harness::case "gate across the ring fails" {
    ring_tests::fails [ring_tests::layout gate_across] pair \
        "1 of 17 gates not inside the guard ring (1 on it, 0 outside)"
}
harness::case "gate touching the inner edge of the ring fails" {
    ring_tests::fails [ring_tests::layout gate_touching] pair \
        "1 of 17 gates not inside the guard ring (1 on it, 0 outside)"
}
harness::case "no gates fails" {
    ring_tests::fails [ring_tests::layout no_gates] pair "no gates*"
}

# The report counts against the ring that holds the most gates, whichever
# is drawn first.
harness::case "separate rings fail, longer line first" {
    ring_tests::fails [ring_tests::layout two_rings_long_first] pair \
        "4 of 12 gates not inside the guard ring (0 on it, 4 outside)"
}
harness::case "separate rings fail, longer line second" {
    ring_tests::fails [ring_tests::layout two_rings_long_second] pair \
        "4 of 12 gates not inside the guard ring (0 on it, 4 outside)"
}

# INPUTS
harness::case "missing GDS fails" {
    set folder [harness::folder missing]
    ring_tests::fails [file join $folder missing.gds] pair "cannot read the layout*"
}
harness::case "garbled GDS fails" {
    set gds [file join [harness::folder garbled] garbled.gds]
    set channel [open $gds w]
    puts $channel "pair is drawn in Magic, not here"
    close $channel
    ring_tests::fails $gds pair "cannot read the layout*not a GDS file"
}
harness::case "truncated GDS fails" {
    set gds [ring_tests::layout closed]
    set channel [open $gds rb]
    set head [read $channel 300]
    close $channel
    set channel [open $gds wb]
    puts -nonewline $channel $head
    close $channel
    ring_tests::fails $gds pair "cannot read the layout*"
}
harness::case "cell not in the file fails" {
    ring_tests::fails [ring_tests::layout closed] pair_b "not in the file"
}

# SEVERAL CELLS
harness::case "one line for each cell, status 1 when any fails" {
    lassign [ring_tests::check [ring_tests::layout closed] pair pair_b pair] status output
    harness::assert {$status == 1} "exit status $status"
    harness::assert {[split $output \n] eq [list \
        "PASS pair: 16 gates inside the guard ring" \
        "FAIL pair_b: not in the file" \
        "PASS pair: 16 gates inside the guard ring"]} "output: $output"
}
harness::case "status 0 when every cell passes" {
    lassign [ring_tests::check [ring_tests::layout closed] pair pair] status output
    harness::assert {$status == 0} "exit status $status, output: $output"
    harness::assert {[harness::count {^PASS pair: } $output] == 2} "output: $output"
}
harness::case "no cell named fails" {
    lassign [ring_tests::check [ring_tests::layout closed]] status output
    harness::assert {$status == 1} "exit status $status, output: $output"
}
