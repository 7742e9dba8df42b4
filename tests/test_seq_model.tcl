namespace eval seq_model_tests {}

source [file join $harness::root tools seq_model.tcl]

# The slices in phase 1 of a state.
proc seq_model_tests::phase1 {state} {
    set slices {}
    set slice 0
    foreach bit [dict get $state bits] {
        if {$bit} {
            lappend slices $slice
        }
        incr slice
    }
    return $slices
}

# HAND-WORKED DECISIONS
# Counter 6 has ended its forcing. From pointer 14, VOP1 toggles 14 and 15
# and wraps the pointer to 0; from 15, VOP1 with VOP2 toggles 15, 0 and 1.
harness::case "seq model toggles two and three slices and wraps past 15" {
    set state [seq_model::step [seq_model::state 14 6 {15 3}] 1 VOP1]
    harness::assert {[seq_model_tests::phase1 $state] eq {3 14}} "phase 1 in [seq_model_tests::phase1 $state], expected 3 14"
    harness::assert {[dict get $state pointer] == 0} "pointer [dict get $state pointer], expected 0"
    set state [seq_model::step [seq_model::state 15 6 {0}] 1 BOTH]
    harness::assert {[seq_model_tests::phase1 $state] eq {1 15}} "phase 1 in [seq_model_tests::phase1 $state], expected 1 15"
    harness::assert {[dict get $state pointer] == 2} "pointer [dict get $state pointer], expected 2"
}

harness::case "seq model: no request toggles nothing, VOP2 alone toggles three" {
    set state [seq_model::step [seq_model::state 5 7 {5 9}] 1 NONE]
    harness::assert {[seq_model_tests::phase1 $state] eq {5 9} && [dict get $state pointer] == 5} "a decision with no request moved the state"
    set state [seq_model::step [seq_model::state 5 7 {5 9}] 1 VOP2]
    harness::assert {[seq_model_tests::phase1 $state] eq {6 7 9} && [dict get $state pointer] == 8} \
        "VOP2 alone gave phase 1 in [seq_model_tests::phase1 $state] and pointer [dict get $state pointer]"
}

# From a clear, four forced decisions toggle three slices each whatever the
# request, and the fifth, with no request, toggles nothing.
harness::case "seq model forces four decisions after EN rises and then follows the request" {
    set states [seq_model::run [seq_model::state 9 3 {4}] [lrepeat 8 {1 NONE}]]
    set pointers [lmap state [lrange $states 1 end] {dict get $state pointer}]
    harness::assert {$pointers eq {12 12 12 12 12 12 12 12}} "pointers $pointers from counter 3, expected one forced decision"
    set states [seq_model::run [seq_model::state 0 0 {}] [lrepeat 6 {1 NONE}]]
    set pointers [lmap state [lrange $states 1 end] {dict get $state pointer}]
    harness::assert {$pointers eq {3 6 9 12 12 12}} "pointers $pointers from a clear, expected four forced decisions"
    harness::assert {[dict get [lindex $states end] counter] == 4} "the counter went past 4"
    set state [seq_model::step [seq_model::state 9 5 {4}] 1 NONE]
    harness::assert {[dict get $state pointer] == 9 && [dict get $state counter] == 5} "counter 5 forced a decision"
}

harness::case "seq model clears everything while EN is low" {
    set state [seq_model::step [seq_model::state 11 7 {1 2 3}] 0 BOTH]
    harness::assert {[seq_model_tests::phase1 $state] eq {} && [dict get $state pointer] == 0 && [dict get $state counter] == 0} \
        "EN low left phase 1 in [seq_model_tests::phase1 $state], pointer [dict get $state pointer], counter [dict get $state counter]"
}

# Just past each limit, and garbled inputs: each must fail.
foreach {name script pattern} {
    pointer16 {seq_model::state 16 0 {}} {pointer must be 0 to 15, got '16'}
    pointer_neg {seq_model::state -1 0 {}} {pointer must be 0 to 15}
    counter8 {seq_model::state 0 8 {}} {counter has three bits, got '8'}
    slice16 {seq_model::state 0 0 {16}} {no slice '16'}
    request {seq_model::step [seq_model::state 0 0 {}] 1 VOP3} {unknown request 'VOP3'}
    en {seq_model::step [seq_model::state 0 0 {}] x VOP1} {EN must be 0 or 1, got 'x'}
    decision {seq_model::run [seq_model::state 0 0 {}] {{1 VOP1 extra}}} {a decision is EN and a request}
} {
    harness::case "seq model refuses $name" [list apply {{script pattern} {
        harness::assert {[catch $script message]} "no error"
        harness::assert {[string match *$pattern* $message]} "message '$message' lacks '$pattern'"
    }} $script $pattern]
}

# GENERATED FILES
# The committed bench and stand-in are what the script writes now.
harness::case "benches/seq.sp and tests/cases/seq_stub.spice are the generator's output" {
    set bench [harness::contents [file join $harness::root benches seq.sp]]
    harness::assert {[string trimright $bench \n] eq [seq_model::bench]} "benches/seq.sp differs from tclsh tools/seq_model.tcl bench"
    set stub [harness::contents [file join $harness::root tests cases seq_stub.spice]]
    harness::assert {[string trimright $stub \n] eq [seq_model::stand_in]} "tests/cases/seq_stub.spice differs from tclsh tools/seq_model.tcl stand_in"
}

# THE BENCH
# On a stand-in whose phase bits follow the model the bench counts no
# error; with one bit turned it counts exactly one, at decision 9.
harness::case "seq counts no error on a stand-in that follows the model" {
    set run [harness::bench seq_right seq.sp [harness::stand_in seq_stub.spice {flip 0}]]
    harness::near [dict get $run figures] seq_errors 0 0
}

harness::case "seq counts the one wrong bit of a stand-in" {
    set run [harness::bench seq_wrong seq.sp [harness::stand_in seq_stub.spice {flip 1}]]
    harness::near [dict get $run figures] seq_errors 1 0
    harness::assert {[string match "*after decision 9, 1 phase bits differ*" [dict get $run log]]} "the bench does not name decision 9"
}

# A stand-in without phase outputs leaves the bench without seq_errors.
harness::case "seq prints no count when the sequencer is missing" {
    set run [harness::bench seq_missing seq.sp [harness::stand_in {} {flip 0}]]
    harness::assert {![dict exists [dict get $run figures] seq_errors]} "seq_errors printed without a sequencer"
}
