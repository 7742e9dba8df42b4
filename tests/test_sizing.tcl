namespace eval sizing_tests {
    variable script [file join $harness::root tools sizing.tcl]
}

source [file join $harness::root tools sizing.tcl]

proc sizing_tests::case_file {name} {
    set path [file join $harness::root tests cases $name]
    if {![file isfile $path] && ![string match no_such_* $name]} {
        error "no test case file $path"
    }
    return $path
}

# Runs tools/sizing.tcl as a user does.
proc sizing_tests::run {arguments} {
    variable script
    return [harness::program 60 [list tclsh $script {*}$arguments]]
}

proc sizing_tests::passes {arguments} {
    return [harness::program_passes [run $arguments]]
}

proc sizing_tests::fails {arguments pattern} {
    harness::program_fails [run $arguments] $pattern
}

proc sizing_tests::result {table {arguments {}}} {
    return [sizing::compute [sizing::options [list -ron [case_file $table] {*}$arguments]]]
}

proc sizing_tests::near {value expected tolerance what} {
    harness::near_value $value $expected $tolerance $what
}

proc sizing_tests::widths {result} {
    return [lmap switch {S1 S2 S3 S4} {dict get $result computed $switch width}]
}

proc sizing_tests::same_widths {result expected} {
    set widths [widths $result]
    harness::assert {[lmap width $widths {expr {double($width)}}] eq [lmap width $expected {expr {double($width)}}]} \
        "widths $widths, expected $expected"
}

# HAND VALUES
# Every device is 4000 ohm um at every corner, with the plan's options.
# Phase 4 us (16 / (2 * 2 MHz)), slice rate 2 * 2 MHz / 32 = 125 kHz.
# Equal ron gives S2 and S3 half of 2400 ohm, so 4000 / 1200 = 3.33 um,
# 4 um; that leaves 2400 - 1000 = 1400 ohm to S1 and S4, 4000 / 1400 =
# 2.86 um, 4 um. Each switch is then 1000 ohm and each path 2000 ohm,
# 0.36 us on 180 pF. SSL of a slice 1 / (4 * 180 pF * 125 kHz) = 11111.1
# ohm, of the bank 694.4 ohm; FSL (4 * 1000) / 2 = 2000 ohm, bank 125 ohm;
# combined 11289.7 ohm, bank 705.6 ohm. Open loop at 250 kHz: SSL
# 1 / (4 * 180 pF * 250 kHz) = 5555.6 ohm, combined 5904.6 ohm; at 1 MHz
# 1388.9 and 2435.0 ohm; at 4 MHz 347.2 and 2029.9 ohm. With resistive
# switches x = T / 2 / (2000 ohm * 180 pF), e^-x = 0.0038659 at 250 kHz,
# 0.249352 at 1 MHz and 0.706648 at 4 MHz, and SSL (1 + e^-x) / (1 - e^-x)
# gives 5598.7, 2311.6 and 2020.1 ohm. Capacity
# 2 * 2 MHz * 180 pF * (1.8 - 1.6) V = 144 uA, 128.16 uA at 160.2 pF.
harness::case "sizing by hand: widths" {
    set result [sizing_tests::result ron_hand.txt]
    sizing_tests::same_widths $result {4 4 4 4}
    foreach switch {S1 S4} {
        sizing_tests::near [dict get $result computed $switch need] 2.857143 1e-5 "$switch need"
    }
    sizing_tests::near [dict get $result computed S2 need] 3.333333 1e-5 "S2 need"
    harness::assert {[dict get $result computed S2 reason] eq "phase 1 R_path max at tt"} \
        "S2 set by '[dict get $result computed S2 reason]'"
}
harness::case "sizing by hand: timing and capacity" {
    set options [sizing::options [list -ron [sizing_tests::case_file ron_hand.txt]]]
    set timing [sizing::timing $options]
    sizing_tests::near [dict get $timing phase] 4e-6 1e-15 "phase"
    sizing_tests::near [dict get $timing rate] 125e3 1e-6 "rate"
    sizing_tests::near [dict get $timing settle_limit] 5555.556 1e-3 "settle limit"
    sizing_tests::near [sizing::capacity $options 180e-12] 144e-6 1e-12 "capacity"
    sizing_tests::near [sizing::capacity $options [expr {180e-12 * 0.89}]] 128.16e-6 1e-12 "capacity at cap low"
}
harness::case "sizing by hand: impedances" {
    set result [sizing_tests::result ron_hand.txt]
    set figures [dict get $result figures ss_cold]
    sizing_tests::near [dict get $figures path1] 2000 1e-6 "path 1"
    sizing_tests::near [dict get $figures path2] 2000 1e-6 "path 2"
    sizing_tests::near [dict get $figures slice slow] 11111.11 0.01 "SSL slice"
    sizing_tests::near [dict get $figures slice fast] 2000 1e-6 "FSL slice"
    sizing_tests::near [dict get $figures slice combined] 11289.68 0.01 "slice"
    sizing_tests::near [dict get $figures bank slow] 694.444 1e-3 "SSL bank"
    sizing_tests::near [dict get $figures bank fast] 125 1e-6 "FSL bank"
    sizing_tests::near [dict get $figures bank combined] 705.605 1e-3 "bank"
    sizing_tests::near [dict get $figures openloop openloop_zout_250k slow] 5555.56 0.01 "SSL at 250 kHz"
    sizing_tests::near [dict get $figures openloop openloop_zout_250k combined] 5904.59 0.01 "250 kHz"
    sizing_tests::near [dict get $figures openloop openloop_zout_1m combined] 2434.96 0.01 "1 MHz"
    sizing_tests::near [dict get $figures openloop openloop_zout_4m combined] 2029.92 0.01 "4 MHz"
    sizing_tests::near [dict get $figures openloop openloop_zout_250k resistive] 5598.68 0.01 "250 kHz, resistive"
    sizing_tests::near [dict get $figures openloop openloop_zout_1m resistive] 2311.62 0.01 "1 MHz, resistive"
    sizing_tests::near [dict get $figures openloop openloop_zout_4m resistive] 2020.05 0.01 "4 MHz, resistive"
}
harness::case "sizing by hand: printed" {
    set output [sizing_tests::passes [list -ron [sizing_tests::case_file ron_hand.txt]]]
    harness::assert {[string match "*capacity of the bank     144.0 uA at Cs 180 pF, 128.2 uA at cap low (160.2 pF)*" $output]} "capacity line: $output"
    harness::assert {[regexp -line {^at 250 kHz +ohm +5904\.6 +5904\.6 +5904\.6$} $output]} "250 kHz line: $output"
    harness::assert {[regexp -line {^combined, bank +ohm +705\.6 +705\.6 +705\.6$} $output]} "bank line: $output"
}

# COMMITTED TABLE
harness::case "sizing reads the committed table of bench ron" {
    set result [sizing::compute [sizing::options {}]]
    harness::assert {[dict get $result corners] eq {tt ss_cold ff_hot}} "corners [dict get $result corners]"
    harness::assert {[dict get $result misses] eq {}} "misses [dict get $result misses]"
}

# JUST PAST EACH LIMIT
harness::case "S2 and S3 at 3.99 um take 4 um" {
    sizing_tests::same_widths [sizing_tests::result ron_pair_below.txt] {4 4 4 4}
}
harness::case "S2 and S3 at 4.01 um take 6 um" {
    set result [sizing_tests::result ron_pair_above.txt]
    sizing_tests::same_widths $result {4 6 6 4}
    harness::assert {[dict get $result computed S3 reason] eq "phase 1 R_path max at ss_cold"} \
        "S3 set by '[dict get $result computed S3 reason]'"
}
harness::case "S1 at 3.993 um takes 4 um" {
    sizing_tests::same_widths [sizing_tests::result ron_s1_below.txt] {4 4 4 4}
}
harness::case "S1 at 4.007 um takes 6 um" {
    set result [sizing_tests::result ron_s1_above.txt]
    sizing_tests::same_widths $result {6 4 4 4}
    harness::assert {[dict get $result computed S1 reason] eq "phase 1 R_path max at ss_cold"} \
        "S1 set by '[dict get $result computed S1 reason]'"
}
harness::case "S4 at 1.993 um takes 2 um" {
    set result [sizing_tests::result ron_s4_below.txt]
    sizing_tests::same_widths $result {4 4 4 2}
    harness::assert {[dict get $result computed S4 reason] eq "phase 2 R_path max at ff_hot, at the smallest step"} \
        "S4 set by '[dict get $result computed S4 reason]'"
}
harness::case "S4 at 2.007 um takes 4 um" {
    sizing_tests::same_widths [sizing_tests::result ron_s4_above.txt] {4 4 4 4}
}

# Settling allows 1 us / Cs: 2004 ohm at 499 pF, which leaves S2 and S3
# at 8000 / 2004 = 3.992 um, and 1996 ohm at 501 pF, 4.008 um.
harness::case "settling on 499 pF keeps S2 and S3 at 4 um" {
    set result [sizing_tests::result ron_hand.txt {-cs 499e-12}]
    sizing_tests::same_widths $result {4 4 4 4}
    harness::assert {[dict get $result computed S2 reason] eq "phase 1 settling at tt"} \
        "S2 set by '[dict get $result computed S2 reason]'"
}
harness::case "settling on 501 pF takes S2 and S3 to 6 um" {
    sizing_tests::same_widths [sizing_tests::result ron_hand.txt {-cs 501e-12}] {4 6 6 4}
}

# Given widths: 4000 / 4 + 4000 / 2.86 = 2398.6 ohm, and 2403.5 ohm at
# 2.85 um. With R_path max out of the way, paths of 8000 / 1.45 and
# 8000 / 1.43 ohm settle in 0.993 and 1.007 us on 180 pF.
harness::case "a given S2 of 2.86 um meets the path limit" {
    sizing_tests::passes [list -ron [sizing_tests::case_file ron_hand.txt] -w2 2.86]
}
harness::case "a given S2 of 2.85 um misses the path limit" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -w2 2.85] \
        "*MISS  phase 1 path 2403.5 ohm at tt exceeds 2400 ohm*miss 3 limits*"
}
harness::case "given widths of 1.45 um settle in time" {
    sizing_tests::passes [list -ron [sizing_tests::case_file ron_hand.txt] -rpath_max 10000 \
        -w1 1.45 -w2 1.45 -w3 1.45 -w4 1.45]
}
harness::case "given widths of 1.43 um settle too late" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -rpath_max 10000 \
        -w1 1.43 -w2 1.43 -w3 1.43 -w4 1.43] "*MISS  phase 1 settles in 1.01 us at tt, over 1 us*"
}

# WORST CORNER
# ron_worst_ss: S2 and S3 need 1.875 * (1 + sqrt(4000 / 4500)) = 3.64 um
# at ss_cold, S1 4000 / (2400 - 1125) = 3.14 um at ss_cold, S4 4500 /
# 1400 = 3.21 um at ff_hot against 3.14 um at ss_cold. ron_worst_tt swaps
# the corners.
harness::case "the worst corner sets each width" {
    set result [sizing_tests::result ron_worst_ss.txt]
    sizing_tests::same_widths $result {4 4 4 4}
    foreach {switch reason} {S1 "phase 1 R_path max at ss_cold" S2 "phase 1 R_path max at ss_cold" S4 "phase 2 R_path max at ff_hot"} {
        harness::assert {[dict get $result computed $switch reason] eq $reason} "$switch set by '[dict get $result computed $switch reason]'"
    }
    sizing_tests::near [dict get $result computed S4 need] 3.214286 1e-5 "S4 need"
}
harness::case "the worst corner sets each width, corners swapped" {
    set result [sizing_tests::result ron_worst_tt.txt]
    foreach {switch reason} {S1 "phase 1 R_path max at tt" S2 "phase 1 R_path max at tt" S4 "phase 2 R_path max at ss_cold"} {
        harness::assert {[dict get $result computed $switch reason] eq $reason} "$switch set by '[dict get $result computed $switch reason]'"
    }
    sizing_tests::near [dict get $result computed S2 need] 3.642767 1e-5 "S2 need"
}

# VALUES
# The duplicate slice_rpath_p2 at ss_cold keeps the larger, 2125.5 ohm;
# the sample and --at rows are left out.
harness::case "sizing prints the simulated figures beside the estimates" {
    set output [sizing_tests::passes [list -ron [sizing_tests::case_file ron_hand.txt] -values [sizing_tests::case_file values_hand.csv]]]
    harness::assert {[regexp -line {^path, phase 2 +ohm +2000\.0 +2000\.0 +2000\.0\n  simulated, layout +ohm +2020\.5 +2125\.5 +1920\.5$} $output]} "path 2: $output"
    harness::assert {[regexp -line {^at 4 MHz +ohm +2029\.9 +2029\.9 +2029\.9\n  simulated, layout +ohm +2050\.5 +2150\.5 +1950\.5$} $output]} "4 MHz: $output"
}
harness::case "sizing fails on a values file without a row" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -values [sizing_tests::case_file values_missing_row.csv]] \
        "*no row openloop_zout_4m at ff_hot*"
}
harness::case "sizing fails on a garbled line of the values file" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -values [sizing_tests::case_file values_garbled.csv]] \
        "*line 14 does not parse*"
}
harness::case "sizing fails on a negative simulated value" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -values [sizing_tests::case_file values_negative.csv]] \
        "*slice_rpath_p1 at tt must be a value in ohm above 0*"
}
harness::case "sizing fails on a missing values file" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -values [sizing_tests::case_file no_such_values.csv]] \
        "*no values file*"
}
harness::case "sizing fails on a table as values file" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -values [sizing_tests::case_file ron_hand.txt]] \
        "*the header must be 'row,where,value,unit,netlist'*"
}

# BAD TABLES AND OPTIONS
harness::case "sizing fails on a missing table" {
    sizing_tests::fails [list -ron [sizing_tests::case_file no_such_table.txt]] "*no resistance table*"
}
harness::case "sizing fails on a short line" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_short_line.txt]] "*line 3 does not parse*"
}
harness::case "sizing fails on a value that is not a number" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_not_a_number.txt]] "*'4e3x' is not a resistance above 0*"
}
harness::case "sizing fails on a zero resistance" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_zero.txt]] "*'0' is not a resistance above 0*"
}
harness::case "sizing fails on a table without ff_hot" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_no_ff_hot.txt]] "*has no corner ff_hot*"
}
harness::case "sizing fails on a table with another header" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_bad_header.txt]] "*the header must be*"
}
harness::case "sizing fails on a non-positive option" {
    foreach {option value} {-cs 0 -step -2 -rpath_max 0 -fdec -1 -w1 0 -cs nan -vin inf} {
        sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] $option $value] "*$option must be a number above 0*"
    }
}
harness::case "sizing fails on a garbled option" {
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -vin 1.8V] "*-vin must be a number above 0, got '1.8V'*"
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -m 16.5] "*-m must be a whole number*"
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -k1 17] "*-k1 must be from 1 to -m (16)*"
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -settle_fraction 1.5] "*-settle_fraction must be above 0 and at most 1*"
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -vout 0.9] "*-vin must be above 2 * -vout*"
    sizing_tests::fails [list -ron [sizing_tests::case_file ron_hand.txt] -width 4] "*unknown option -width*"
    sizing_tests::fails [list -ron] "*option -ron has no value*"
}
