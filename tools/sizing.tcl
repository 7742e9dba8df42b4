# Switch widths and open-loop impedance of the sc2to1 power stage from the on-resistance table of bench ron.

package require csv

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot}
    variable header {corner ron_s1_ohm_um ron_s23_ohm_um ron_s4_ohm_um}
    variable rates {250e3 openloop_zout_250k 1e6 openloop_zout_1m 4e6 openloop_zout_4m}
    variable switches {
        S1 {pfet_01v8_hvt s1 "top plate to VIN"}
        S2 {nfet_01v8 s23 "bottom plate to VOUT"}
        S3 {nfet_01v8 s23 "top plate to VOUT"}
        S4 {nfet_01v8 s4 "bottom plate to VSS"}
    }
    variable defaults {
        -vin 1.8 -vout 0.8 -fdec 2e6 -m 16 -k1 2 -cs 180e-12 -cap_low 0.11
        -rpath_max 2400 -settle_fraction 0.25 -step 2.0
        -ron {} -values {} -w1 {} -w2 {} -w3 {} -w4 {}
    }
}

# OPTIONS

# NaN and Inf pass string is double, and NaN makes expr throw.
proc sizing::positive {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value > 0 && $value < 1e300}} ok] && $ok}]
}

proc sizing::options {arguments} {
    variable defaults
    variable root
    set options [dict replace $defaults -ron [file join $root tools ron_table.txt]]
    if {[llength $arguments] % 2} {
        error "sizing: option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "sizing: unknown option $name; the options are [join [dict keys $defaults]]"
        }
        dict set options $name $value
    }

    dict for {name value} $options {
        if {$name in {-ron -values} || ($value eq {} && $name in {-w1 -w2 -w3 -w4})} {
            continue
        }
        if {![positive $value]} {
            error "sizing: $name must be a number above 0, got '$value'"
        }
    }
    foreach name {-m -k1} {
        if {![string is entier -strict [dict get $options $name]]} {
            error "sizing: $name must be a whole number, got '[dict get $options $name]'"
        }
    }
    if {[dict get $options -k1] > [dict get $options -m]} {
        error "sizing: -k1 must be from 1 to -m ([dict get $options -m]), got [dict get $options -k1]"
    }
    if {[dict get $options -settle_fraction] > 1} {
        error "sizing: -settle_fraction must be above 0 and at most 1, got [dict get $options -settle_fraction]"
    }
    if {[dict get $options -cap_low] >= 1} {
        error "sizing: -cap_low must be above 0 and below 1, got [dict get $options -cap_low]"
    }
    if {[dict get $options -vin] <= 2 * [dict get $options -vout]} {
        error "sizing: -vin must be above 2 * -vout for the bank to deliver charge, got [dict get $options -vin] and [dict get $options -vout]"
    }
    return $options
}

# INPUT FILES

proc sizing::lines {path what} {
    if {$path eq {} || ![file isfile $path]} {
        error "sizing: no $what '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc sizing::read_ron {path} {
    variable corners
    variable header
    set table [dict create]
    set seen_header 0
    set number 0
    foreach line [lines $path "resistance table"] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$seen_header} {
            if {$fields ne $header} {
                error "sizing: $path line $number: the header must be '$header', got '$line'"
            }
            set seen_header 1
            continue
        }
        if {[llength $fields] != 4 || ![regexp {^\w+$} [lindex $fields 0]]} {
            error "sizing: $path line $number does not parse: '$line'"
        }
        lassign $fields corner s1 s23 s4
        foreach value [list $s1 $s23 $s4] {
            if {![positive $value]} {
                error "sizing: $path line $number: '$value' is not a resistance above 0"
            }
        }
        if {[dict exists $table $corner]} {
            error "sizing: $path line $number: corner $corner is given twice"
        }
        dict set table $corner [dict create s1 $s1 s23 $s23 s4 $s4]
    }
    if {!$seen_header} {
        error "sizing: $path holds no table"
    }
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "sizing: $path has no corner $corner"
        }
    }
    return $table
}

# The first comment of the table names the run that it was written from.
proc sizing::table_note {path} {
    foreach line [lines $path "resistance table"] {
        if {[string index [string trim $line] 0] eq "#"} {
            return [string trim [string range [string trim $line] 1 end]]
        }
    }
    return {}
}

# Rows of other benches may sit in the same file and are only checked for
# their five fields. A row printed more than once at one corner keeps its
# largest value, which is the worse one for a resistance.
proc sizing::read_values {path corners} {
    variable rates
    set wanted [list slice_rpath_p1 slice_rpath_p2 {*}[dict values $rates]]
    set found [dict create]
    set text [lines $path "values file"]
    if {[string trimright [lindex $text 0] \r] ne "row,where,value,unit,netlist"} {
        error "sizing: $path line 1: the header must be 'row,where,value,unit,netlist', got '[lindex $text 0]'"
    }
    set number 1
    foreach line [lrange $text 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq {}} {
            continue
        }
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "sizing: $path line $number does not parse: '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row ni $wanted || $where ni $corners} {
            continue
        }
        if {![positive $value] || ![string equal -nocase $unit ohm]} {
            error "sizing: $path line $number: $row at $where must be a value in ohm above 0, got '$value $unit'"
        }
        if {![dict exists $found $row $where] || $value > [lindex [dict get $found $row $where] 0]} {
            dict set found $row $where [list $value $netlist]
        }
    }
    foreach row $wanted {
        foreach corner $corners {
            if {![dict exists $found $row $corner]} {
                error "sizing: $path has no row $row at $corner"
            }
        }
    }
    return $found
}

# FIGURES

# Both phases of a slice last a toggle interval, M / (k1 f_dec), so its
# switching rate at full load is half the inverse of that.
proc sizing::timing {options} {
    dict with options {
        set phase [expr {double(${-m}) / (${-k1} * ${-fdec})}]
        set rate [expr {${-k1} * ${-fdec} / (2.0 * ${-m})}]
        set settle_limit [expr {${-settle_fraction} * $phase / ${-cs}}]
    }
    return [dict create phase $phase rate $rate settle_limit $settle_limit]
}

# The path limit that binds, and what sets it.
proc sizing::path_limit {options} {
    set settle_limit [dict get [timing $options] settle_limit]
    if {$settle_limit < [dict get $options -rpath_max]} {
        return [list $settle_limit settling]
    }
    return [list [dict get $options -rpath_max] "R_path max"]
}

proc sizing::capacity {options cs} {
    dict with options {
        return [expr {${-k1} * ${-fdec} * $cs * (${-vin} - 2 * ${-vout})}]
    }
}

proc sizing::round_up {width step} {
    return [expr {$step * max(1, int(ceil($width / $step - 1e-9)))}]
}

# WIDTHS
# S2 and S3 are drawn equal, because both see VGS near 1.0 V with body
# effect. The pair is sized first, at its share of the phase budget in
# proportion to sqrt(ron), the share that gives a series pair its smallest
# total width; phase 1 pairs it with S1 and phase 2 with S4, and the larger
# need wins. S1 and S4 then take what their phase leaves after the pair is
# rounded up, so the rounding of the pair is not lost twice. Every limit is
# checked at every corner of the table and the worst one sets the width.
proc sizing::widths {options table} {
    lassign [path_limit $options] limit condition
    set step [dict get $options -step]

    set pair_need 0
    set pair_reason {}
    dict for {corner ron} $table {
        dict with ron {
            set phase1 [expr {$s23 * (sqrt($s1) + sqrt($s23)) / ($limit * sqrt($s23))}]
            set phase2 [expr {$s23 * (sqrt($s23) + sqrt($s4)) / ($limit * sqrt($s23))}]
        }
        foreach {need phase} [list $phase1 1 $phase2 2] {
            if {$need > $pair_need} {
                set pair_need $need
                set pair_reason "phase $phase $condition at $corner"
            }
        }
    }
    set pair [round_up $pair_need $step]
    if {$pair_need <= $step} {
        append pair_reason ", at the smallest step"
    }

    set result [dict create \
        S2 [dict create width $pair need $pair_need reason $pair_reason] \
        S3 [dict create width $pair need $pair_need reason $pair_reason]]
    foreach {switch key phase} {S1 s1 1 S4 s4 2} {
        set need 0
        set reason {}
        dict for {corner ron} $table {
            set left [expr {$limit - [dict get $ron s23] / $pair}]
            set width [expr {[dict get $ron $key] / $left}]
            if {$width > $need} {
                set need $width
                set reason "phase $phase $condition at $corner"
            }
        }
        if {$need <= $step} {
            append reason ", at the smallest step"
        }
        dict set result $switch [dict create width [round_up $need $step] need $need reason $reason]
    }
    return $result
}

# Widths in effect: the computed ones, or those given.
proc sizing::chosen {options computed} {
    set widths [dict create]
    foreach {switch option} {S1 -w1 S2 -w2 S3 -w3 S4 -w4} {
        set given [dict get $options $option]
        dict set widths $switch [expr {$given eq {} ? [dict get $computed $switch width] : $given}]
    }
    return $widths
}

# Every switch carries half the charge of a period (charge multiplier 1/2)
# for half the period, so R_FSL = sum(R_i (1/2)^2 / (1/2)) = (R1 + R2 + R3 + R4) / 2.
# The slow-switching limit of one flying capacitor is (1/2)^2 / (Cs f).
# Cs is the nominal value at every corner, so at ss_cold, which is cap
# low, the slow-switching figure reads about 12% low.
#
# With ideal switches of these resistances the flying capacitor's voltage
# relaxes exponentially in each phase, with x = (half period) / (R_path Cs),
# and its swing gives R = SSL (1 - e^-(x1 + x2)) / ((1 - e^-x1) (1 - e^-x2)),
# which tends to SSL at low rates and to FSL at high ones.
proc sizing::impedance {options resistances rate} {
    set cs [dict get $options -cs]
    set slow [expr {1.0 / (4 * $cs * $rate)}]
    set fast [expr {[tcl::mathop::+ {*}[dict values $resistances]] / 2.0}]
    set x1 [expr {0.5 / $rate / (([dict get $resistances S1] + [dict get $resistances S2]) * $cs)}]
    set x2 [expr {0.5 / $rate / (([dict get $resistances S3] + [dict get $resistances S4]) * $cs)}]
    set resistive [expr {$slow * (1 - exp(-$x1 - $x2)) / ((1 - exp(-$x1)) * (1 - exp(-$x2)))}]
    return [dict create slow $slow fast $fast combined [expr {hypot($slow, $fast)}] resistive $resistive]
}

proc sizing::corner_figures {options ron widths} {
    set resistances [dict create]
    foreach {switch key} {S1 s1 S2 s23 S3 s23 S4 s4} {
        dict set resistances $switch [expr {[dict get $ron $key] / double([dict get $widths $switch])}]
    }
    set figures [dict create resistances $resistances]
    dict set figures path1 [expr {[dict get $resistances S1] + [dict get $resistances S2]}]
    dict set figures path2 [expr {[dict get $resistances S3] + [dict get $resistances S4]}]
    set m [dict get $options -m]
    set slice [impedance $options $resistances [dict get [timing $options] rate]]
    dict set figures slice $slice
    dict for {name value} $slice {
        dict set figures bank $name [expr {$value / $m}]
    }
    return $figures
}

proc sizing::compute {options} {
    variable rates
    set table [read_ron [dict get $options -ron]]
    set computed [widths $options $table]
    set widths [chosen $options $computed]
    set corners [dict keys $table]
    set result [dict create options $options table $table computed $computed widths $widths \
        timing [timing $options] path_limit [path_limit $options] corners $corners]
    dict for {corner ron} $table {
        set figures [corner_figures $options $ron $widths]
        foreach {rate row} $rates {
            dict set figures openloop $row [impedance $options [dict get $figures resistances] $rate]
        }
        dict set result figures $corner $figures
    }

    # misses of the widths in effect
    set misses {}
    set cs [dict get $options -cs]
    set settle_time [expr {[dict get $options -settle_fraction] * [dict get $result timing phase]}]
    dict for {corner figures} [dict get $result figures] {
        foreach phase {1 2} {
            set path [dict get $figures path$phase]
            if {$path > [dict get $options -rpath_max] * (1 + 1e-12)} {
                lappend misses [format "phase %d path %.1f ohm at %s exceeds %g ohm" $phase $path $corner [dict get $options -rpath_max]]
            }
            if {$path * $cs > $settle_time * (1 + 1e-12)} {
                lappend misses [format "phase %d settles in %.3g us at %s, over %.3g us" $phase [expr {$path * $cs * 1e6}] $corner [expr {$settle_time * 1e6}]]
            }
        }
    }
    dict set result misses $misses

    if {[dict get $options -values] ne {}} {
        dict set result values [read_values [dict get $options -values] $corners]
    }
    return $result
}

# REPORT

proc sizing::row {label unit values {format %10.1f}} {
    set line [format "%-30s %-4s" $label $unit]
    foreach value $values {
        append line [format " $format" $value]
    }
    return $line
}

proc sizing::simulated {result row} {
    set corners [dict get $result corners]
    set values {}
    set netlists {}
    foreach corner $corners {
        lassign [dict get $result values $row $corner] value netlist
        lappend values $value
        lappend netlists $netlist
    }
    return [row "  simulated, [join [lsort -unique $netlists] /]" ohm $values]
}

proc sizing::report {result} {
    variable switches
    variable rates
    set options [dict get $result options]
    set timing [dict get $result timing]
    set corners [dict get $result corners]
    set cs [dict get $options -cs]
    set lines {}

    lappend lines [format "VIN %g V, VOUT %g V, f_dec %g MHz, M %d, k1 %d, Cs %g pF, R_path at most %g ohm, settling in %g of a phase, width step %g um" \
        [dict get $options -vin] [dict get $options -vout] [expr {[dict get $options -fdec] / 1e6}] [dict get $options -m] \
        [dict get $options -k1] [expr {$cs * 1e12}] [dict get $options -rpath_max] [dict get $options -settle_fraction] [dict get $options -step]]
    lappend lines "on-resistance from [dict get $options -ron]"
    set note [table_note [dict get $options -ron]]
    if {$note ne {}} {
        lappend lines "  $note"
    }
    lappend lines {}

    lappend lines "FULL LOAD"
    lappend lines [format "slice switching rate     %.4g kHz (phase %.4g us)" [expr {[dict get $timing rate] / 1e3}] [expr {[dict get $timing phase] * 1e6}]]
    set cs_low [expr {$cs * (1 - [dict get $options -cap_low])}]
    lappend lines [format "capacity of the bank     %.1f uA at Cs %.4g pF, %.1f uA at cap low (%.4g pF)" \
        [expr {[capacity $options $cs] * 1e6}] [expr {$cs * 1e12}] [expr {[capacity $options $cs_low] * 1e6}] [expr {$cs_low * 1e12}]]
    lassign [dict get $result path_limit] limit condition
    lappend lines [format "path limit               %.0f ohm from %s (R_path max %g ohm, settling allows %.0f ohm)" \
        $limit $condition [dict get $options -rpath_max] [dict get $timing settle_limit]]
    lappend lines {}

    lappend lines "SWITCH WIDTHS"
    lappend lines [format "%-7s %-15s %-22s %9s %9s %8s  %s" switch device connects needs computed used "set by"]
    dict for {switch entry} $switches {
        lassign $entry device key connects
        set computed [dict get $result computed $switch]
        lappend lines [format "%-7s %-15s %-22s %6.2f um %6g um %5g um  %s" $switch $device $connects \
            [dict get $computed need] [dict get $computed width] [dict get $result widths $switch] [dict get $computed reason]]
    }
    lappend lines {}

    set has_values [dict exists $result values]
    lappend lines [format "%-30s %-4s%s" "AT FULL LOAD" {} [join [lmap corner $corners {format " %10s" $corner}] {}]]
    foreach switch {S1 S2 S3 S4} {
        lappend lines [row "R of $switch" ohm [lmap corner $corners {dict get $result figures $corner resistances $switch}]]
    }
    foreach phase {1 2} {
        lappend lines [row "path, phase $phase" ohm [lmap corner $corners {dict get $result figures $corner path$phase}]]
        if {$has_values} {
            lappend lines [simulated $result slice_rpath_p$phase]
        }
    }
    foreach phase {1 2} {
        lappend lines [row "R_path Cs, phase $phase" us [lmap corner $corners {
            expr {[dict get $result figures $corner path$phase] * $cs * 1e6}}] %10.3f]
    }
    foreach {part label} {slice "one slice" bank "bank"} {
        foreach {name words} {slow "slow switching" fast "fast switching" combined "combined"} {
            lappend lines [row "$words, $label" ohm [lmap corner $corners {dict get $result figures $corner $part $name}]]
        }
    }
    lappend lines {}

    lappend lines [format "%-30s %-4s%s" "OPEN LOOP, ONE SLICE" {} [join [lmap corner $corners {format " %10s" $corner}] {}]]
    foreach {rate name} $rates {
        set label [expr {$rate < 1e6 ? [format "at %g kHz" [expr {$rate / 1e3}]] : [format "at %g MHz" [expr {$rate / 1e6}]]}]
        lappend lines [row $label ohm [lmap corner $corners {
            dict get $result figures $corner openloop $name combined}]]
        if {$has_values} {
            lappend lines [simulated $result $name]
        }
        lappend lines [row "  resistive switches" ohm [lmap corner $corners {
            dict get $result figures $corner openloop $name resistive}]]
    }

    foreach miss [dict get $result misses] {
        lappend lines "MISS  $miss"
    }
    return [join $lines \n]
}

proc sizing::main {arguments} {
    set result [compute [options $arguments]]
    puts [report $result]
    if {[llength [dict get $result misses]] > 0} {
        error "sizing: the widths in effect miss [llength [dict get $result misses]] limits"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "sizing.tcl"} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
