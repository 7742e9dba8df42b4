namespace eval pair_tests {}

proc pair_tests::refused {name arguments pattern} {
    harness::refuses $name "monocap::pair $arguments" $pattern
}

# Builds a pair and checks its netlist: stages on each line, the ports and
# the stages that drive each tap.
proc pair_tests::builds {name arguments stages taps} {
    set folder [harness::builds $name "monocap::pair $name $arguments"]
    set netlist [harness::contents [file join $folder $name.spice]]
    set layout [harness::contents [file join $folder $name.mag]]
    harness::assert {[regexp -line "^.subckt $name IN REF_END OUT_END REF_TAP OUT_TAP REF_RISE OUT_RISE REF_FALL OUT_FALL VREF VOUT VSS$" $netlist]} \
        "the ports are not those of a pair"
    foreach {prefix supply} {r VREF o VOUT} {
        harness::assert {[harness::count "^X$prefix\[0-9\]+ \\S+ \\S+ $supply VSS sinv$" $netlist] == $stages} \
            "the $supply line does not hold exactly $stages stages"
    }
    harness::assert {[harness::count {^use sinv } $layout] == 2 * $stages} "the layout does not place [expr {2 * $stages}] stages"
    foreach {stage tap} $taps {
        foreach {prefix line} {r REF o OUT} {
            harness::assert {[regexp -line "^X$prefix$stage \\S+ ${line}_$tap " $netlist]} "stage $stage does not drive ${line}_$tap"
        }
    }
    return $folder
}

# USER COMMAND
harness::case "dlpair builds with the plan's taps" {
    set folder [pair_tests::builds dlpair "-style interdigitated -guard pring" 32 {20 TAP 8 RISE 7 FALL 32 END}]
    set layout [harness::contents [file join $folder dlpair.mag]]
    harness::assert {[harness::count {^use pring_c } $layout] == 4} "the ring has other than four corners"
    harness::assert {[harness::count {^use pring_h } $layout] == 68} "the ring has other than 68 horizontal pieces"
    harness::assert {[harness::count {^use pring_v } $layout] == 10} "the ring has other than 10 vertical pieces"
}
harness::case "explicit defaults give the same netlist" {
    set first [harness::contents [file join [harness::builds plain "monocap::pair plain -style interdigitated -guard pring"] plain.spice]]
    set second [harness::contents [file join [harness::builds plain \
        "monocap::pair plain -style interdigitated -guard pring -stages 32 -tap 20 -rescue 8"] plain.spice]]
    harness::assert {$first eq $second} "the defaults differ from -stages 32 -tap 20 -rescue 8"
}

# STYLE AND GUARD
harness::case "style not drawn refused" {
    pair_tests::refused style_common "p -style common_centroid -guard pring" \
        "*-style must be one of interdigitated, got 'common_centroid'"
}
harness::case "guard not drawn refused" {
    pair_tests::refused guard_n "p -style interdigitated -guard nring" "*-guard must be one of pring, got 'nring'"
}
harness::case "style required" {
    pair_tests::refused style_missing "p -guard pring" "*-style is required*"
}

# STAGES AND TAPS
harness::case "stages 3 refused" {
    pair_tests::refused stages_3 "p -style interdigitated -guard pring -stages 3 -rescue 2 -tap 3" \
        "*-stages must be an integer from 4 to 256, got 3"
}
harness::case "stages 257 refused" {
    pair_tests::refused stages_257 "p -style interdigitated -guard pring -stages 257" \
        "*-stages must be an integer from 4 to 256, got 257"
}
harness::case "stages 4 builds" {
    pair_tests::builds short "-style interdigitated -guard pring -stages 4 -rescue 2 -tap 3" 4 {3 TAP 2 RISE 1 FALL 4 END}
}
harness::case "odd rescue refused" {
    pair_tests::refused rescue_odd "p -style interdigitated -guard pring -rescue 7" "*-rescue must be an even stage from 2 to 30, got 7"
}
harness::case "rescue 0 refused" {
    pair_tests::refused rescue_0 "p -style interdigitated -guard pring -rescue 0" "*-rescue must be an integer from 2 to 30, got 0"
}
harness::case "rescue past stages - 2 refused" {
    pair_tests::refused rescue_31 "p -style interdigitated -guard pring -rescue 32 -tap 31" "*-rescue must be an integer from 2 to 30, got 32"
}
harness::case "tap at the rescue tap refused" {
    pair_tests::refused tap_8 "p -style interdigitated -guard pring -tap 8" "*-tap must be an integer from 9 to 31, got 8"
}
harness::case "tap at the last stage refused" {
    pair_tests::refused tap_32 "p -style interdigitated -guard pring -tap 32" "*-tap must be an integer from 9 to 31, got 32"
}
harness::case "tap just past the rescue tap builds" {
    pair_tests::builds near "-style interdigitated -guard pring -rescue 30 -tap 31" 32 {31 TAP 30 RISE 29 FALL 32 END}
}
harness::case "unknown option refused" {
    pair_tests::refused unknown "p -style interdigitated -guard pring -stack 2" "*unknown option '-stack'*"
}

# LEAVES
harness::case "garbled ring piece refused" {
    set copy [harness::folder pair_copy]
    file copy [file join $harness::root monocap.tcl] [file join $harness::root lib] $copy
    file mkdir [file join $copy leaves]
    foreach file [glob -directory [file join $harness::root leaves] sinv.* pring_*] {
        file copy $file [file join $copy leaves]
    }
    file copy -force [file join $harness::root tests cases not_a_layout.mag] [file join $copy leaves pring_h.mag]
    set saved $harness::root
    set harness::root $copy
    try {
        harness::refuses garbled_ring "monocap::pair p -style interdigitated -guard pring" "*leaf cell pring_h loaded empty*"
    } finally {
        set harness::root $saved
    }
}

# Signoff's lvs refuses an analog cell whose schematic holds no device, so
# the ring pieces are extracted here: one VSS port and nothing else.
foreach piece {pring_h pring_v pring_c} {
    harness::case "$piece extracts to one VSS net and no device" [list apply {{piece} {
        set folder [harness::folder extract_$piece]
        set outcome [harness::magic $folder "
            load $piece
            extract path .
            extract all
            ext2spice lvs
            ext2spice -o $piece.ext.spice
            return done
        "]
        harness::assert {[dict get $outcome error] eq {}} "extraction failed: [dict get $outcome error]"
        set text [harness::contents [file join $folder $piece.ext.spice]]
        harness::assert {[regexp -line "^.subckt $piece VSS$" $text]} "the extracted ports are not VSS alone"
        harness::assert {[harness::count {^[XMCRDQ]} $text] == 0} "the extracted piece holds a device"
    }} $piece]
}

# -rescue2 was once accepted and ignored with -loads none.
harness::case "pair refuses -rescue2 without pin loads" {
    pair_tests::refused rescue2_no_pins "p -style interdigitated -guard pring -rescue2 4" "*-rescue2 is drawn only with -loads pins*"
    pair_tests::refused rescue2_loads_none "p -style interdigitated -guard pring -loads none -rescue2 2" "*-rescue2 is drawn only with -loads pins*"
}
