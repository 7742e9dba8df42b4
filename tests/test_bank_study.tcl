namespace eval bank_tests {
    variable script [file join $harness::root tools bank_study.py]
    variable stub [file join $harness::root tests cases bank_stub.py]
}

# Runs tools/bank_study.py with the stand-in in the given mode.
proc bank_tests::run {mode arguments} {
    variable script
    set ::env(BANK_STUB) $mode
    try {
        return [harness::program 120 [list python3 $script {*}$arguments]]
    } finally {
        unset ::env(BANK_STUB)
    }
}

proc bank_tests::passes {mode arguments} {
    return [harness::program_passes [run $mode $arguments]]
}

proc bank_tests::fails {mode arguments pattern} {
    harness::program_fails [run $mode $arguments] $pattern
}

proc bank_tests::near {value expected tolerance what} {
    harness::near_value $value $expected $tolerance $what
}

# Writes text to a file in a folder of its own and returns the path.
proc bank_tests::scratch {name file text} {
    set path [file join [harness::folder $name] $file]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# HAND VALUES
# The stand-in samples every 0.1 us. From 15 to 30 us it alternates 10 mV
# either side of 0.8 V + offset + corner shift + load shift, and it reads
# 0.5 V before and 1.5 V after that window, so only the right window gives
# the mean. Corner shifts are -4.0, 0 and +12.2 mV (ss_cold, tt, ff_hot),
# load shifts -0.1 mV at 10 uA and -0.3 mV at 100 uA. Row 1 is 0.776 to
# 0.824 V.
proc bank_tests::stub_mean {offset corner load} {
    set shift [dict get {ss_cold -0.0040 tt 0.0 ff_hot 0.0122} $corner]
    set drop [dict get {10 -0.0001 100 -0.0003} $load]
    return [expr {0.8 + $offset / 1000.0 + $shift + $drop}]
}

harness::case "bank_study offset gives the hand means of the stand-in" {
    set output [bank_tests::passes {} [list --study $bank_tests::stub offset]]
    set rows 0
    set outside {}
    foreach line [split $output \n] {
        if {[regexp {^ *([-+]\d+) mV +(\w+) +([\d.]+) V(\*?) +([\d.]+) V(\*?) *$} $line - offset corner light light_out heavy heavy_out]} {
            incr rows
            bank_tests::near $light [bank_tests::stub_mean $offset $corner 10] 0.00006 "$offset mV $corner 10 uA"
            bank_tests::near $heavy [bank_tests::stub_mean $offset $corner 100] 0.00006 "$offset mV $corner 100 uA"
            if {$light_out ne {}} { lappend outside "$offset $corner 10" }
            if {$heavy_out ne {}} { lappend outside "$offset $corner 100" }
        }
    }
    harness::assert {$rows == 15} "$rows table rows, expected 15"

    # 0.7759 and 0.8241 V lie 0.1 mV past row 1, 0.8239 V 0.1 mV inside
    set expected {{-20 ss_cold 10} {-20 ss_cold 100} {+12 ff_hot 10} {+20 ff_hot 10} {+20 ff_hot 100}}
    harness::assert {[lsort $outside] eq [lsort $expected]} "outside row 1: $outside"
}

# The worst of -20 and -12 mV is the last load at the first corner, that of
# 0, +12 and +20 mV the first load at the last corner.
harness::case "bank_study offset picks the worst case of each offset" {
    set output [bank_tests::passes {} [list --study $bank_tests::stub offset]]
    set expected {
        -20 {0.7757 ss_cold 100 outside 0.3}
        -12 {0.7837 ss_cold 100 inside 7.7}
        +0 {0.8121 ff_hot 10 inside 11.9}
        +12 {0.8241 ff_hot 10 outside 0.1}
        +20 {0.8321 ff_hot 10 outside 8.1}
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^ *([-+]\d+) mV +([\d.]+) V +(\w+) +(\d+) uA +(inside|outside) by ([\d.]+) mV$} $line - offset value corner load verdict room]} {
            dict set found $offset [list $value $corner $load $verdict $room]
        }
    }
    harness::assert {[dict size $found] == 5} "worst lines: $found"
    dict for {offset row} $expected {
        lassign [dict get $found $offset] value corner load verdict room
        bank_tests::near $value [lindex $row 0] 0.00006 "worst of $offset mV"
        harness::assert {[list $corner $load $verdict] eq [lrange $row 1 3]} "worst of $offset mV is $corner $load uA $verdict"
        bank_tests::near $room [lindex $row 4] 0.06 "room at $offset mV"
    }
}

harness::case "bank_study offset fails on a trace one sample short of 30 us" {
    bank_tests::fails short [list --study $bank_tests::stub offset] "*does not cover 15 to 30 us*"
}

# Entries of slice 0 come every 45 us at 10 uA (the one at 9.9 us is before
# 10 us and not counted), at 100 and 700 us with no load, and 13 and 12 us
# apart at 100 uA. Slice 2 draws 5 uA from VIN at all times, and 5 pC more
# at 100 us. VOUT is 0.8 V but 0.81 V at 69.9 us, the last sample of the
# window from 60 us and the one before the window from 70 us. Six slices
# rest in phase 1, so the stored charge is (100 + 4 x 180) pF x 10 mV / 2 =
# 4.1 pC. Two whole cycles (40 to 130 us): 900 pC x 0.800011 V / (1.8 V x
# 455 pC) = 87.913 %. Window from 60 us: 80.01 / (1.8 x 45.9) = 96.841 %.
# From 70 us: 80 / (1.8 x 54.1) = 82.152 %. Windows holding 100 us: 80 /
# (1.8 x 55) = 80.808 %. Kept charge: 80.01 / 90 = 88.900 % at most.
harness::case "bank_study window gives the hand intervals and efficiencies" {
    set output [bank_tests::passes {} [list --study $bank_tests::stub window]]
    set intervals {}
    foreach line [split $output \n] {
        if {[regexp {^(10 uA|no load|100 uA) +(\d+) us +(\d+) +([\d.]+) us +(.*)$} $line - load tend entries mean listed]} {
            dict set intervals $load [list $entries $mean $listed]
        }
    }
    harness::assert {[dict size $intervals] == 3} "interval lines: $intervals"
    lassign [dict get $intervals "10 uA"] entries mean listed
    harness::assert {$entries == 9 && $listed eq [lrepeat 8 45.00]} "10 uA: $entries entries, $listed"
    bank_tests::near $mean 45.0 0.005 "10 uA mean interval"
    lassign [dict get $intervals "no load"] entries mean listed
    harness::assert {$entries == 2} "no load: $entries entries"
    bank_tests::near $mean 600.0 0.005 "no-load interval"
    lassign [dict get $intervals "100 uA"] entries mean listed
    harness::assert {$listed eq {13.00 12.00 13.00 12.00 13.00 12.00}} "100 uA: $listed"
    bank_tests::near $mean 12.5 0.005 "100 uA mean interval"

    harness::assert {[regexp {two whole cycles +40\.00 to 130\.00 us +([\d.]+) %} $output - whole]} "no whole-cycle line"
    bank_tests::near $whole 87.913 0.006 "two whole cycles"
    harness::assert {[regexp {10 us windows +161 starting on decisions from 40\.00 to 120\.00 us +([\d.]+) to ([\d.]+) % +largest difference ([-+][\d.]+) points} $output - least most largest]} "no short-window line"
    bank_tests::near $least 80.808 0.006 "least short window"
    bank_tests::near $most 96.841 0.006 "greatest short window"
    bank_tests::near $largest [expr {96.841 - 87.913}] 0.01 "largest difference"
    harness::assert {[regexp {stored charge kept +([\d.]+) to ([\d.]+) %} $output - least most]} "no kept-charge line"
    bank_tests::near $least 80.808 0.006 "least with charge kept"
    bank_tests::near $most 88.900 0.006 "greatest with charge kept"
    harness::assert {[regexp {slices in phase 1 at the start +1 2 3 4 5 6\n} $output]} "start phases are not reported"
    harness::assert {[regexp {slices in phase 1 at the window starts +6\n} "$output\n"]} "phase-1 count is not 6"
}

# With 20 pC at 100 us the whole cycles read 720.01 / (1.8 x 470) = 85.108 %
# and the windows holding it 80 / (1.8 x 70) = 63.492 %, so the largest
# difference is now below the whole cycles and after the greatest window.
harness::case "bank_study window picks a largest difference of either sign" {
    set output [bank_tests::passes burst [list --study $bank_tests::stub window]]
    harness::assert {[regexp {two whole cycles +40\.00 to 130\.00 us +([\d.]+) %} $output - whole]} "no whole-cycle line"
    bank_tests::near $whole 85.108 0.006 "two whole cycles"
    harness::assert {[regexp {us +([\d.]+) to ([\d.]+) % +largest difference ([-+][\d.]+) points} $output - least most largest]} "no short-window line"
    bank_tests::near $least 63.492 0.006 "least short window"
    bank_tests::near $most 96.841 0.006 "greatest short window"
    bank_tests::near $largest [expr {63.492 - 85.108}] 0.01 "largest difference"
}

harness::case "bank_study window fails with two entries where two cycles need three" {
    bank_tests::fails few [list --study $bank_tests::stub window] "*need three entries*has 2*"
}

harness::case "bank_study fails when run() raises" {
    foreach command {offset window} {
        bank_tests::fails crash [list --study $bank_tests::stub $command] "*run() failed*stand-in asked to fail*"
    }
}

harness::case "bank_study fails without a study" {
    set missing [file join $harness::root tests cases no_such_study.py]
    foreach command {offset window} {
        bank_tests::fails {} [list --study $missing $command] "*no study module*"
    }
    bank_tests::fails {} {offset} "*--study*"
}

harness::case "bank_study fails on a garbled study" {
    set path [bank_tests::scratch garbled_study study.py "VOUT = 0.8 V at every corner\n"]
    bank_tests::fails {} [list --study $path offset] "*does not load*"
    set path [bank_tests::scratch study_without_run study.py "def evaluate():\n    return 0.8\n"]
    bank_tests::fails {} [list --study $path window] "*has no run()*"
}

# A study that keeps no slice phases still gives means, but no entries.
harness::case "bank_study window fails on a study without slice phases" {
    set path [bank_tests::scratch flat_study study.py "def run(Iload, tend, **settings):\n    return \[(k * 1e-7, 0.8 + 0 * Iload(k * 1e-7)) for k in range(round(tend / 1e-7))\]\n"]
    bank_tests::passes {} [list --study $path offset]
    bank_tests::fails {} [list --study $path window] "*no slice phases*"
}

harness::case "bank_study offset fails on garbled limits" {
    set limits [bank_tests::scratch limits_without_max limits.toml "\[\[spec\]\]\nname = \"vout_10u\"\nmin = 0.776\n"]
    bank_tests::fails {} [list --study $bank_tests::stub --limits $limits offset] "*no usable min and max*"
    set limits [bank_tests::scratch garbled_limits limits.toml "vout_10u = 0.776 to 0.824 V\n"]
    bank_tests::fails {} [list --study $bank_tests::stub --limits $limits offset] "*cannot read limits*"
}
