namespace eval delay_line_tests {}

proc delay_line_tests::refused {name arguments pattern} {
    harness::refuses $name "monocap::delay_line $arguments" $pattern
}

# Builds one line and checks its netlist: stage count, ports and where TAP sits.
proc delay_line_tests::builds {name stages tap} {
    set folder [harness::builds $name "monocap::delay_line $name -stages $stages -stack 2 -tap $tap"]
    foreach file [list $name.mag $name.spice] {
        harness::assert {[file isfile [file join $folder $file]]} "$file was not written"
    }
    set netlist [harness::contents [file join $folder $name.spice]]
    set layout [harness::contents [file join $folder $name.mag]]
    harness::assert {[harness::count {^X[0-9]+ \S+ \S+ VDD VSS sinv$} $netlist] == $stages} \
        "the netlist does not hold exactly $stages sinv stages"
    harness::assert {[harness::count {^use sinv +X[0-9]+} $layout] == $stages} \
        "the layout does not place exactly $stages sinv stages"
    harness::assert {[regexp -line "^.subckt $name IN OUT TAP VDD VSS$" $netlist]} \
        "the netlist ports are not IN OUT TAP VDD VSS"
    harness::assert {[regexp -line "^X$tap \\S+ TAP VDD VSS sinv$" $netlist]} "stage $tap does not drive TAP"
    return $folder
}

# STAGES
harness::case "stages 0 refused" {
    delay_line_tests::refused stages_0 "line -stages 0 -stack 2 -tap 1" \
        "*-stages must be an integer from 2 to 256, got 0"
}
harness::case "stages 257 refused" {
    delay_line_tests::refused stages_257 "line -stages 257 -stack 2 -tap 1" \
        "*-stages must be an integer from 2 to 256, got 257"
}
harness::case "stages -4 refused" {
    delay_line_tests::refused stages_negative "line -stages -4 -stack 2 -tap 1" \
        "*-stages must be an integer from 2 to 256, got -4"
}
harness::case "stages 3.5 refused" {
    delay_line_tests::refused stages_fraction "line -stages 3.5 -stack 2 -tap 1" \
        "*-stages must be an integer from 2 to 256, got '3.5'"
}
harness::case "stages 0x10 refused" {
    delay_line_tests::refused stages_hex "line -stages 0x10 -stack 2 -tap 1" \
        "*-stages must be an integer from 2 to 256, got '0x10'"
}
harness::case "stages 1 refused" {
    delay_line_tests::refused stages_1 "line -stages 1 -stack 2 -tap 1" \
        "*-stages must be an integer from 2 to 256, got 1"
}
harness::case "stages 2 builds" {
    delay_line_tests::builds line2 2 1
}
harness::case "stages 256 builds" {
    delay_line_tests::builds line256 256 100
}

# STACK
harness::case "stack 1 refused" {
    delay_line_tests::refused stack_1 "line -stages 4 -stack 1 -tap 1" \
        "*-stack must be one of 2, got '1'"
}
harness::case "stack 3 refused" {
    delay_line_tests::refused stack_3 "line -stages 4 -stack 3 -tap 1" \
        "*-stack must be one of 2, got '3'"
}
harness::case "stack 2 builds" {
    delay_line_tests::builds line4 4 2
}

# TAP
harness::case "tap 0 refused" {
    delay_line_tests::refused tap_0 "line -stages 4 -stack 2 -tap 0" \
        "*-tap must be an integer from 1 to 3, got 0"
}
harness::case "tap 5 of 4 stages refused" {
    delay_line_tests::refused tap_5 "line -stages 4 -stack 2 -tap 5" \
        "*-tap must be an integer from 1 to 3, got 5"
}
harness::case "tap -1 refused" {
    delay_line_tests::refused tap_negative "line -stages 4 -stack 2 -tap -1" \
        "*-tap must be an integer from 1 to 3, got -1"
}
harness::case "tap 1 builds" {
    delay_line_tests::builds tap1 4 1
}
harness::case "tap 4 of 4 stages refused" {
    delay_line_tests::refused tap_4 "line -stages 4 -stack 2 -tap 4" \
        "*-tap must be an integer from 1 to 3, got 4"
}
harness::case "tap 3 of 4 stages builds" {
    set folder [delay_line_tests::builds tap3 4 3]
    set layout [harness::contents [file join $folder tap3.mag]]
    harness::assert {[regexp -line {^rlabel metal2 .* TAP$} $layout]} "TAP has no metal2 pin"
}

# OPTIONS
harness::case "unknown option refused" {
    delay_line_tests::refused unknown "line -stages 4 -stack 2 -tap 1 -width 3" \
        "*unknown option '-width'*"
}
harness::case "missing value refused" {
    delay_line_tests::refused no_value "line -stages 4 -stack 2 -tap" "*-tap needs a value*"
}
harness::case "missing option refused" {
    delay_line_tests::refused no_tap "line -stages 4 -stack 2" "*-tap is required*"
}
harness::case "bad name refused" {
    delay_line_tests::refused bad_name "4line -stages 4 -stack 2 -tap 1" "*NAME must start with a letter*"
}
harness::case "leaf name refused" {
    delay_line_tests::refused leaf_name "sinv -stages 4 -stack 2 -tap 1" "*'sinv' is a leaf cell*"
}

# DL32
harness::case "dl32 holds 32 stages with TAP after stage 24" {
    set folder [delay_line_tests::builds dl32 32 24]
    set netlist [harness::contents [file join $folder dl32.spice]]
    harness::assert {[regexp -line {^X25 TAP stage25 VDD VSS sinv$} $netlist]} "stage 25 is not driven from TAP"
    harness::assert {[harness::count {^[^*].*\mTAP\M} $netlist] == 3} "TAP is on more than stages 24 and 25"
    set layout [harness::contents [file join $folder dl32.mag]]
    set index 0
    foreach port {IN OUT TAP VDD VSS} {
        incr index
        harness::assert {[regexp "rlabel metal\[12\] \[^\\n\]* $port\nport $index " $layout]} \
            "$port is not port $index on metal"
    }
}

# Magic writes each cell's .ext beside its .mag unless told otherwise, and
# that would put sinv.ext among the leaves.
harness::case "extracted TAP joins stages 2 and 3" {
    set folder [harness::builds extracted {
        monocap::delay_line line -stages 4 -stack 2 -tap 2
        extract path [pwd]
        extract all
        ext2spice lvs
        ext2spice -o extracted.spice
    }]
    set netlist [harness::contents [file join $folder extracted.spice]]
    harness::assert {[regexp -line {^.subckt line IN OUT TAP VDD VSS$} $netlist]} "the extracted ports differ"
    harness::assert {[regexp -line {^XX2 \S+ TAP VDD VSS sinv$} $netlist]} "stage 2 does not drive TAP"
    harness::assert {[regexp -line {^XX3 TAP \S+ VDD VSS sinv$} $netlist]} "stage 3 is not driven from TAP"
    harness::assert {[harness::count {^XX[0-9]+ } $netlist] == 4} "the extracted line is not 4 stages"
}

harness::case "rebuild in one session" {
    set folder [harness::builds rebuild {
        monocap::delay_line line -stages 4 -stack 2 -tap 1
        monocap::delay_line line -stages 3 -stack 2 -tap 2
    }]
    set netlist [harness::contents [file join $folder line.spice]]
    harness::assert {[harness::count {^X[0-9]+ } $netlist] == 3} "the second build kept the first one's stages"
}

# LEAF
harness::case "missing leaf refused" {
    harness::refuses missing_leaf {
        path search [lsearch -all -inline -not -exact [path search] $monocap::leaves]
        monocap::delay_line line -stages 4 -stack 2 -tap 1
    } "*leaf cell sinv not found*no sinv.mag*"
}

# A damaged sinv.mag in the case folder comes first in the search path. The
# case removes it again before it fails, so the refusal leaves nothing.
harness::case "garbled leaf refused" {
    harness::refuses garbled_leaf [harness::with_case not_a_layout.mag {
        file copy @CASE@ sinv.mag
        set failed [catch {monocap::delay_line line -stages 4 -stack 2 -tap 1} message]
        file delete sinv.mag
        if {$failed} {
            error $message
        }
    }] "*leaf cell sinv loaded empty*damaged*"
}

harness::case "leaf without labels refused" {
    harness::refuses unlabelled_leaf {
        set channel [open [file join $monocap::leaves sinv.mag]]
        set text [read $channel]
        close $channel
        regsub {<< labels >>.*?(<< properties >>)} $text {\1} text
        set channel [open sinv.mag w]
        puts -nonewline $channel $text
        close $channel
        set failed [catch {monocap::delay_line line -stages 4 -stack 2 -tap 1} message]
        file delete sinv.mag
        if {$failed} {
            error $message
        }
    } "*leaf cell sinv lacks the ports IN, OUT, VDD, VSS*"
}

harness::case "damaged leaf is not kept" {
    set folder [harness::builds recovered [harness::with_case not_a_layout.mag {
        file copy @CASE@ sinv.mag
        set failed [catch {monocap::delay_line line -stages 4 -stack 2 -tap 1}]
        file delete sinv.mag
        if {!$failed} {
            error "the damaged leaf was placed"
        }
        monocap::delay_line line -stages 4 -stack 2 -tap 1
    }]]
    set layout [harness::contents [file join $folder line.mag]]
    harness::assert {[harness::count {^use sinv +X[0-9]+} $layout] == 4} "the rebuilt line is not 4 stages"
}
