namespace eval comparator_tests {}

proc comparator_tests::refused {name arguments pattern} {
    harness::refuses $name "monocap::comparator $arguments" $pattern
}

# The net that each line's instance of a stage drives, from a pair netlist.
proc comparator_tests::pins_on {netlist net} {
    return [harness::count "^X(?:ref|out)pin\[0-9\]+ $net " $netlist]
}

# COMPARATOR
harness::case "comparator builds with the plan's taps" {
    set folder [harness::builds comparator "monocap::comparator comparator"]
    set netlist [harness::contents [file join $folder comparator.spice]]
    harness::assert {[regexp -line {^.subckt comparator CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE$} $netlist]} \
        "the ports are not those of the comparator"
    harness::assert {[harness::count { rarbn$} $netlist] == 8} "the comparator has other than eight arbiters"
    harness::assert {[harness::count { lshift$} $netlist] == 9} "the comparator has other than nine level shifters"
    harness::assert {[harness::count { vlatch$} $netlist] == 3} "the comparator has other than three latches"
    harness::assert {[harness::count {^Xpair launch } $netlist] == 1} "the pair is not launched from the CLK buffer"
    harness::assert {[file isfile [file join $folder comparator_pair.spice]]} "the pair was not written"
}
harness::case "every tap carries as many pins on both lines" {
    set folder [harness::builds comparator_loads "monocap::comparator comparator"]
    set netlist [harness::contents [file join $folder comparator_pair.spice]]
    foreach tap {end end_fall tap tap_fall rise fall rise2 fall2} {
        set reference [comparator_tests::pins_on $netlist r_$tap]
        set output [comparator_tests::pins_on $netlist o_$tap]
        harness::assert {$reference == $output && $reference > 0} "stage $tap: $reference pins on the reference line, $output on the output line"
    }
    harness::assert {[comparator_tests::pins_on $netlist r_end] == 4} "stage 32 does not carry four pins"
    harness::assert {[comparator_tests::pins_on $netlist r_end_fall] == 4} "stage 31 does not carry four pins"
    harness::assert {[regexp -line {^Xo4 \S+ o_rise2 VOUT VSS sinv$} $netlist]} "stage 4 of the output line does not drive o_rise2"
    harness::assert {[regexp -line {^Xo3 \S+ o_fall2 VOUT VSS sinv$} $netlist]} "stage 3 of the output line does not drive o_fall2"
    harness::assert {[regexp -line {^Xo31 \S+ o_end_fall VOUT VSS sinv$} $netlist]} "stage 31 of the output line does not drive o_end_fall"
}
harness::case "each arbiter compares a reference pin with an output pin" {
    set folder [harness::builds comparator_arbiters "monocap::comparator comparator"]
    set netlist [harness::contents [file join $folder comparator.spice]]
    foreach decision {r1 r2 r3 r4 f1 f2 f3 f4} {
        # the second rescue shares the reference pin of the first
        set reference pref_[string map {4 3} $decision]
        harness::assert {[regexp -line "^XA$decision $reference pout_$decision ya_$decision yb_$decision VREF VSS rarbn$" $netlist]} \
            "arbiter $decision is not wired to its pins"
        harness::assert {[regexp -line "^XL$decision ya_$decision yb_$decision high_$decision VIN VSS lshift$" $netlist]} \
            "the level shifter of $decision is not fed from both outputs of its arbiter"
        harness::assert {[harness::count " ya_$decision " $netlist] == 2 && [harness::count " yb_$decision " $netlist] == 2} \
            "an output of arbiter $decision carries other than the arbiter and one shifter input"
    }
    harness::assert {[regexp -line {^XLs done_r done_f selb VIN VSS lshift$} $netlist]} \
        "sel is not shifted from the race-done pins of stages 32 and 31"
}

# ARGUMENTS
harness::case "comparator tap next to the rescue tap refused" {
    comparator_tests::refused tap_next "c -tap 9" "*-tap must be an integer from 10 to 31, got 9"
}
harness::case "comparator odd rescue refused" {
    comparator_tests::refused rescue_odd "c -rescue 9" "*-rescue must be an even stage*"
}
harness::case "comparator unknown option refused" {
    comparator_tests::refused unknown "c -style interdigitated" "*unknown option '-style'*"
}
harness::case "comparator name of a leaf refused" {
    comparator_tests::refused leaf_name "rinv" "*NAME 'rinv' is a leaf cell*"
}
harness::case "pair with pins refuses a tap next to the rescue tap" {
    harness::refuses pins_next "monocap::pair p -style interdigitated -guard pring -loads pins -tap 9" \
        "*-tap must be at least -rescue + 2 with -loads pins, got 9"
}
harness::case "pair with unknown loads refused" {
    harness::refuses loads_bad "monocap::pair p -style interdigitated -guard pring -loads dummies" \
        "*-loads must be one of none, pins, got 'dummies'"
}

# Either rescue forces VOP1 and VOP2 and sets RESCUE.
harness::case "either rescue forces both requests and the rescue flag" {
    set folder [harness::builds comparator_rescues "monocap::comparator comparator"]
    set netlist [harness::contents [file join $folder comparator.spice]]
    harness::assert {[regexp -line {^Xm4 high_f4 high_r4 sel pick4 VIN VSS vmuxi$} $netlist]} "the second rescue is not picked by sel"
    harness::assert {[regexp -line {^Xr34 pick3 pick4 want3 VIN VSS vnand2$} $netlist]} "the flag does not take both rescues"
    harness::assert {[regexp -line {^Xrb want3 norescue VIN VSS vinv$} $netlist]} "the flag is not inverted for the requests"
    harness::assert {[regexp -line {^Xv1 pick1 norescue want1 VIN VSS vnand2$} $netlist]} "VOP1 is not forced by the flag"
    harness::assert {[regexp -line {^Xv2 pick2 norescue want2 VIN VSS vnand2$} $netlist]} "VOP2 is not forced by the flag"
    harness::assert {[regexp -line {^Xk3 want3 open shut RESCUE VIN VSS vlatch$} $netlist]} "RESCUE does not latch the flag"
}
harness::case "comparator second rescue taps from the option" {
    set folder [harness::builds comparator_rescue2 "monocap::comparator c2 -rescue2 2"]
    set netlist [harness::contents [file join $folder c2_pair.spice]]
    harness::assert {[regexp -line {^Xo2 \S+ o_rise2 VOUT VSS sinv$} $netlist]} "stage 2 of the output line does not drive o_rise2"
    harness::assert {[regexp -line {^Xo1 \S+ o_fall2 VOUT VSS sinv$} $netlist]} "stage 1 of the output line does not drive o_fall2"
}
harness::case "comparator odd second rescue refused" {
    comparator_tests::refused rescue2_odd "c -rescue2 3" "*-rescue2 must be an even stage from 2 to 4 with -loads pins, got 3"
}
harness::case "comparator second rescue just past rescue - 4 refused" {
    comparator_tests::refused rescue2_near "c -rescue2 6" "*-rescue2 must be an even stage from 2 to 4 with -loads pins, got 6"
}
harness::case "comparator second rescue garbled refused" {
    comparator_tests::refused rescue2_garbled "c -rescue2 four" "*-rescue2 must be an integer*"
}
