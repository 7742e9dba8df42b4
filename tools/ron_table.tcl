# Writes tools/ron_table.txt from the run logs of bench ron.

namespace eval ron_table {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot}
    variable figures {ron_s1_ohm_um ron_s23_ohm_um ron_s4_ohm_um}
    variable command "signoff sim signoff/sc2to1.toml ron --corner tt,ss_cold,ff_hot --schematic"
}

# NaN and Inf pass string is double, and NaN makes expr throw.
proc ron_table::positive {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value > 0 && $value < 1e300}} ok] && $ok}]
}

proc ron_table::read_log {path} {
    variable figures
    if {![file isfile $path]} {
        error "ron_table: no run log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(ron_\w+) = (\S+)$} $line - name value] && $name in $figures} {
            if {![positive $value]} {
                error "ron_table: $path printed $name = '$value'"
            }
            dict set values $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "ron_table: $path printed no $name"
        }
    }
    return $values
}

# The table names the commit that the run was made from, so the deck must
# be the committed one.
proc ron_table::commit {} {
    variable root
    if {[catch {exec git -C $root diff --quiet HEAD -- benches/ron.sp signoff/sc2to1.toml}]} {
        error "ron_table: benches/ron.sp or signoff/sc2to1.toml differs from HEAD; commit them and run the bench again"
    }
    return [exec git -C $root rev-parse --short HEAD]
}

proc ron_table::text {folder commit} {
    variable corners
    variable figures
    variable command
    set rows {}
    set newest 0
    foreach corner $corners {
        set log [file join $folder $corner run.log]
        set values [read_log $log]
        set newest [expr {max($newest, [file mtime $log])}]
        set row [format %-8s $corner]
        foreach name $figures {
            append row [format " %15.5g" [dict get $values $name]]
        }
        lappend rows $row
    }
    set date [clock format $newest -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines [list \
        "# Written by tools/ron_table.tcl from the run logs of bench ron: $command, run $date at commit $commit." \
        "# On-resistance times width of each switch device at L 0.15 um with 10 mV across it, in ohm um." \
        [format %-8s%16s%16s%16s corner {*}$figures]]
    return [join [concat $lines $rows] \n]\n
}

proc ron_table::write {folder output commit} {
    set text [text $folder $commit]
    set partial $output.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $output
    return $text
}

proc ron_table::main {folder output} {
    puts -nonewline [write $folder $output [commit]]
}

if {[info exists argv0] && [file tail $argv0] eq "ron_table.tcl"} {
    set folder [file join $ron_table::root build signoff sc2to1.sim.ron spec ron]
    set output [file join $ron_table::root tools ron_table.txt]
    if {[llength $argv] == 2} {
        lassign $argv folder output
    }
    if {[llength $argv] ni {0 2}} {
        puts stderr "usage: tclsh tools/ron_table.tcl ?RUN_FOLDER OUTPUT?"
        exit 1
    }
    if {[catch {ron_table::main $folder $output} message]} {
        puts stderr $message
        exit 1
    }
}
