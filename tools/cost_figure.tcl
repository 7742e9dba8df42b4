# Reads the log of bench cost and prints the CPU time that the converter
# took for each simulated us. Run by signoff as the bench's post command,
# or by hand: tclsh tools/cost_figure.tcl RUN.LOG
#
# ngspice's rusage gives the CPU seconds of the transient analysis and of
# the set-up before it; the deck prints the simulated length.

namespace eval cost_figure {}

proc cost_figure::read {path} {
    if {![file isfile $path]} {
        error "cost_figure: no log $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set figures [dict create]
    foreach {key pattern} {
        analysis {Total analysis time \(seconds\) = (\S+)}
        expansion {Subckt and Param expansion time = (\S+)}
        parsing {Netlist parsing time = (\S+)}
        loading {Netlist loading time = (\S+)}
        simulated {simulated_us = (\S+)}
    } {
        if {![regexp $pattern $text - value]} {
            error "cost_figure: the log has no line matching '$pattern'"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "cost_figure: '$value' in the log is not a time"
        }
        dict set figures $key $value
    }
    if {[dict get $figures simulated] <= 0} {
        error "cost_figure: the log gives no simulated time"
    }
    return $figures
}

proc cost_figure::report {figures} {
    set per_us [expr {[dict get $figures analysis] / [dict get $figures simulated]}]
    set setup [expr {[dict get $figures expansion] + [dict get $figures parsing] + [dict get $figures loading]}]
    return [list cpu_s_per_us $per_us setup_cpu_s $setup]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: tclsh tools/cost_figure.tcl RUN.LOG"
        exit 2
    }
    if {[catch {cost_figure::report [cost_figure::read $path]} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = [format %.4g $value]"
    }
}
