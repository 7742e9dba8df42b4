namespace eval switch_bank_tests {}

proc switch_bank_tests::refused {name arguments pattern} {
    harness::refuses $name "monocap::switch_bank $arguments" $pattern
}

# Builds a bank and checks its netlist: the ports, k units a segment, each
# on its own gate and drain, and every source on the one RAIL.
proc switch_bank_tests::builds {name segments units arguments leaf} {
    set folder [harness::builds $name "monocap::switch_bank $name $arguments"]
    foreach file [list $name.mag $name.spice] {
        harness::assert {[file isfile [file join $folder $file]]} "$file was not written"
    }
    set netlist [harness::contents [file join $folder $name.spice]]
    set layout [harness::contents [file join $folder $name.mag]]
    set gates {}
    set drains {}
    for {set segment 0} {$segment < $segments} {incr segment} {
        lappend gates G$segment
        lappend drains D$segment
        harness::assert {[harness::count "^X\\S+ D$segment G$segment RAIL BODY $leaf$" $netlist] == $units} \
            "segment $segment does not hold exactly $units $leaf units on D$segment and G$segment"
    }
    harness::assert {[regexp -line "^.subckt $name RAIL BODY $gates $drains$" $netlist]} \
        "the ports are not RAIL BODY $gates $drains"
    harness::assert {[harness::count "^X" $netlist] == $segments * $units} \
        "the netlist holds other than [expr {$segments * $units}] units"
    harness::assert {[harness::count "^X\\S+ \\S+ \\S+ RAIL BODY $leaf$" $netlist] == $segments * $units} \
        "a unit has its source off RAIL or its body off BODY"
    harness::assert {[harness::count "^use $leaf " $layout] == $segments * $units} \
        "the layout does not place exactly [expr {$segments * $units}] $leaf units"
    return $folder
}

# USER COMMAND
harness::case "sw_top builds with 4 segments of 2 units" {
    set folder [switch_bank_tests::builds sw_top 4 2 "-segments 4 -w 4.0 -l 0.15 -type nfet_01v8" swn]
    set netlist [harness::contents [file join $folder sw_top.spice]]
    harness::assert {[harness::count {\mRAIL\M} $netlist] == 9} "RAIL is on other than the ports and the 8 units"
    foreach segment {0 1 2 3} {
        harness::assert {[harness::count "\\mG$segment\\M" $netlist] == 3} "G$segment reaches other than its own 2 units"
        harness::assert {[harness::count "\\mD$segment\\M" $netlist] == 3} "D$segment reaches other than its own 2 units"
    }
}
harness::case "sw_top returns its cell name" {
    set folder [harness::folder returns]
    set outcome [harness::magic $folder "monocap::switch_bank sw_top -segments 4 -w 4.0 -l 0.15 -type nfet_01v8"]
    harness::assert {[dict get $outcome error] eq {}} "build failed: [dict get $outcome error]"
    harness::assert {[dict get $outcome result] eq "sw_top"} "returned '[dict get $outcome result]'"
}
harness::case "pfet bank builds" {
    switch_bank_tests::builds sw_vin 4 3 "-segments 4 -w 6.0 -l 0.15 -type pfet_01v8_hvt" swp
}

# Ports sit on metal2 or metal3 at the edges: RAIL and BODY at the left,
# every gate at the bottom, every drain at the top.
harness::case "ports at the bank edges" {
    set folder [switch_bank_tests::builds edges 2 1 "-segments 2 -w 2.0 -l 0.15 -type nfet_01v8" swn]
    set layout [harness::contents [file join $folder edges.mag]]
    set leaf [harness::contents [file join $harness::root leaves swn.mag]]
    harness::assert {[regexp -line {^string FIXED_BBOX 0 0 \d+ (\d+)$} $leaf - top]} "swn.mag has no FIXED_BBOX"
    set index 0
    foreach {port layer edge} {RAIL metal2 left BODY metal2 left G0 metal3 bottom G1 metal3 bottom D0 metal3 top D1 metal3 top} {
        incr index
        harness::assert {[regexp "rlabel $layer (\\d+) (\\d+) (\\d+) (\\d+) \\d+ $port\nport $index " $layout - x1 y1 x2 y2]} \
            "$port is not port $index on $layer"
        switch -- $edge {
            left   { harness::assert {$x1 == 0} "$port does not reach the left edge" }
            bottom { harness::assert {$y1 == 0} "$port does not reach the bottom edge" }
            top    { harness::assert {$y2 == $top} "$port does not reach the top edge" }
        }
    }
}

# WIDTH
harness::case "w 4 and 4.0 give the same netlist" {
    set first [harness::contents [file join [harness::builds plain "monocap::switch_bank plain -segments 2 -w 4 -l 0.15 -type nfet_01v8"] plain.spice]]
    set second [harness::contents [file join [harness::builds plain "monocap::switch_bank plain -segments 2 -w 4.0 -l 0.15 -type nfet_01v8"] plain.spice]]
    harness::assert {$first eq $second} "-w 4 and -w 4.0 differ"
}
harness::case "w 2.0 builds" {
    switch_bank_tests::builds narrow 2 1 "-segments 2 -w 2.0 -l 0.15 -type nfet_01v8" swn
}
harness::case "w 32.0 builds" {
    switch_bank_tests::builds wide 1 16 "-segments 1 -w 32.0 -l 0.15 -type pfet_01v8_hvt" swp
}
foreach {label value shown} {1.0 1.0 1.0 3.0 3.0 3.0 34.0 34.0 34.0 4.5 4.5 4.5 0 0 0} {
    harness::case "w $label refused" [list switch_bank_tests::refused w_[string map {. _} $label] \
        "b -segments 2 -w $value -l 0.15 -type nfet_01v8" \
        "*-w must be a length in um from 2.0 to 32.0 in steps of 2.0, got $shown"]
}
foreach {label value} {abc abc empty {{}} hex 0x4 negative -4.0 exponent 4e0 comma 4,0} {
    harness::case "w $label refused" [list switch_bank_tests::refused w_$label \
        "b -segments 2 -w $value -l 0.15 -type nfet_01v8" \
        "*-w must be a length in um from 2.0 to 32.0 in steps of 2.0, got '*'"]
}

# SEGMENTS
harness::case "segments 0 refused" {
    switch_bank_tests::refused segments_0 "b -segments 0 -w 4.0 -l 0.15 -type nfet_01v8" \
        "*-segments must be an integer from 1 to 16, got 0"
}
harness::case "segments 17 refused" {
    switch_bank_tests::refused segments_17 "b -segments 17 -w 4.0 -l 0.15 -type nfet_01v8" \
        "*-segments must be an integer from 1 to 16, got 17"
}
harness::case "segments 16 builds" {
    switch_bank_tests::builds many 16 1 "-segments 16 -w 2.0 -l 0.15 -type nfet_01v8" swn
}
harness::case "segments 1 builds" {
    switch_bank_tests::builds one 1 3 "-segments 1 -w 6.0 -l 0.15 -type nfet_01v8" swn
}

# LENGTH AND DEVICE
harness::case "l 0.18 refused" {
    switch_bank_tests::refused l_018 "b -segments 4 -w 4.0 -l 0.18 -type nfet_01v8" \
        "*-l must be 0.15 um, the only size drawn, got 0.18"
}
harness::case "l 0.150 builds" {
    switch_bank_tests::builds l_0150 1 1 "-segments 1 -w 2.0 -l 0.150 -type nfet_01v8" swn
}
harness::case "type nokit refused" {
    switch_bank_tests::refused type_nokit "b -segments 4 -w 4.0 -l 0.15 -type nokit" \
        "*-type must be one of nfet_01v8, pfet_01v8_hvt, got 'nokit'"
}
harness::case "type required" {
    switch_bank_tests::refused type_missing "b -segments 4 -w 4.0 -l 0.15" "*-type is required*"
}

# OPTIONS
harness::case "missing NAME refused" {
    switch_bank_tests::refused no_name "-segments 4 -w 4.0 -l 0.15 -type nfet_01v8" "*NAME must start with a letter*got '-segments'"
}
harness::case "no arguments refused" {
    switch_bank_tests::refused no_arguments "" "*missing NAME*"
}
harness::case "unknown option refused" {
    switch_bank_tests::refused unknown "b -segments 4 -w 4.0 -l 0.15 -type nfet_01v8 -fingers 2" "*unknown option '-fingers'*"
}
harness::case "missing value refused" {
    switch_bank_tests::refused no_value "b -segments 4 -l 0.15 -type nfet_01v8 -w" "*-w needs a value*"
}
harness::case "leaf name refused" {
    switch_bank_tests::refused leaf_name "swn -segments 4 -w 4.0 -l 0.15 -type nfet_01v8" "*'swn' is a leaf cell*"
}

# Magic writes each cell's .ext beside its .mag unless told otherwise, and
# that would put swn.ext among the leaves.
harness::case "extracted segments keep their own gate and drain" {
    set folder [harness::builds extracted {
        monocap::switch_bank bank -segments 2 -w 4.0 -l 0.15 -type nfet_01v8
        extract path [pwd]
        extract all
        ext2spice lvs
        ext2spice -o extracted.spice
    }]
    set netlist [harness::contents [file join $folder extracted.spice]]
    harness::assert {[regexp -line {^.subckt bank RAIL BODY G0 G1 D0 D1$} $netlist]} "the extracted ports differ"
    foreach segment {0 1} {
        harness::assert {[harness::count "^XX${segment}_\[01\] D$segment G$segment RAIL BODY swn$" $netlist] == 2} \
            "segment $segment is not two units on D$segment and G$segment"
    }
}

# LEAF
harness::case "missing leaf refused" {
    harness::refuses missing_leaf {
        path search [lsearch -all -inline -not -exact [path search] $monocap::leaves]
        monocap::switch_bank b -segments 4 -w 4.0 -l 0.15 -type pfet_01v8_hvt
    } "*leaf cell swp not found*no swp.mag*"
}

# A damaged swn.mag in the case folder comes first in the search path. The
# case removes it again before it fails, so the refusal leaves nothing.
harness::case "garbled leaf refused" {
    harness::refuses garbled_leaf [harness::with_case not_a_layout.mag {
        file copy @CASE@ swn.mag
        set failed [catch {monocap::switch_bank b -segments 4 -w 4.0 -l 0.15 -type nfet_01v8} message]
        file delete swn.mag
        if {$failed} {
            error $message
        }
    }] "*leaf cell swn loaded empty*damaged*"
}
