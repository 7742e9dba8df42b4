# Statistics of the comparator threshold over the mismatch samples of one run of the comp bench.

namespace eval mc_stats {}

proc mc_stats::samples {folder} {
    set found [dict create]
    foreach log [lsort -dictionary [glob -nocomplain -directory $folder */run.log]] {
        set sample [file tail [file dirname $log]]
        set channel [open $log]
        set text [read $channel]
        close $channel
        set values [dict create]
        foreach line [split $text \n] {
            if {[regexp {^(threshold(?:_rise|_fall)?_mv) = (\S+)$} $line - name value]} {
                if {![string is double -strict $value]} {
                    error "mc_stats: $sample printed $name = '$value'"
                }
                dict set values $name $value
            }
        }
        foreach name {threshold_mv threshold_rise_mv threshold_fall_mv} {
            if {![dict exists $values $name]} {
                error "mc_stats: $sample printed no $name"
            }
        }
        dict set found $sample $values
    }
    if {[dict size $found] < 2} {
        error "mc_stats: [dict size $found] samples under $folder, at least 2 are needed"
    }
    return $found
}

proc mc_stats::summary {samples name} {
    set values {}
    dict for {sample figures} $samples {
        lappend values [dict get $figures $name]
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    # the worst sample is the one furthest from zero, either sign
    set worst {}
    dict for {sample figures} $samples {
        set value [dict get $figures $name]
        if {$worst eq {} || abs($value) > abs([lindex $worst 1])} {
            set worst [list $sample $value]
        }
    }
    return [dict create count $count mean $mean sigma $sigma bound [expr {abs($mean) + 3 * $sigma}] worst $worst]
}

proc mc_stats::main {folder} {
    set samples [samples $folder]
    foreach name {threshold_mv threshold_rise_mv threshold_fall_mv} {
        set summary [summary $samples $name]
        lassign [dict get $summary worst] sample value
        puts [format "%-18s samples %d  mean %+.3f mV  sigma %.3f mV  |mean| + 3 sigma %.3f mV  worst %+.3f mV (%s)" \
            $name [dict get $summary count] [dict get $summary mean] [dict get $summary sigma] \
            [dict get $summary bound] $value $sample]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "mc_stats.tcl"} {
    if {[llength $argv] != 1 || [catch {mc_stats::main [lindex $argv 0]} message]} {
        puts stderr [expr {[llength $argv] != 1 ? "usage: tclsh tools/mc_stats.tcl FOLDER" : $message}]
        exit 1
    }
}
