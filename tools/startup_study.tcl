# Writes a study deck from a run folder of bench startup: a load from EN
# rise, a longer run and VOUT with the requests at every STROBE rise. The
# extracted netlist is copied unchanged. Outside CI, by hand:
# tclsh tools/startup_study.tcl RUN_FOLDER STUDY_FOLDER LOAD_UA STOP_US
#     ?-vref V? ?-vout-start V? ?-en-off US -en-on US?
# and then ngspice -b run.sp in STUDY_FOLDER, whose .spiceinit holds
# ngspice to one thread.
# -vref sets VREF in place of the bench's 0.8 V, which moves the level
# where the comparator stops asking as an offset of the same size would.
# -vout-start holds VOUT at V in the operating point before the run, in
# place of the level that the converter leaks to with EN low.
# -en-off and -en-on, given together, pull EN low at one time in us and
# raise it again at the other (design review R41); -en-on may lie at or
# past STOP_US, so that EN stays low to the end.
#
# In earlier states of this change (not in the history), when the counter
# forced six decisions, the script also took FORCED and could tie the cq1
# inputs of the NAND that made the forcing high, so that the study ran
# four; the counter now forces four itself (design review R39 to R42).

namespace eval startup_study {}

proc startup_study::contents {path} {
    if {![file isfile $path]} {
        error "startup_study: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc startup_study::deck {deck load_ua stop_us vref_v vout_start {en_off ""} {en_on ""}} {
    set start [string first ".control" $deck]
    set end [string first ".endc" $deck]
    set dut "Xdut vin vref clk en vout 0 sc2to1"
    if {$start < 0 || $end < $start || [string first $dut $deck] < 0} {
        error "startup_study: the deck is not one of bench startup"
    }
    set head [string map [list $dut "$dut\nIload vout 0 PWL(0 0 200n 0 201n ${load_ua}u)"] [string range $deck 0 $start-1]]
    if {$vref_v ne ""} {
        set count [regsub -all -line {^Vref vref 0 0\.8$} $head "Vref vref 0 $vref_v" head]
        if {$count != 1} {
            error "startup_study: the deck holds $count lines 'Vref vref 0 0.8', not one"
        }
    }
    if {$en_off ne ""} {
        # Times in ns to the ps: %g would round 1000001 ns to 1e+06 and put two
        # points of the PWL at one time.
        set pulse [format "Ven en 0 PWL(0 0 200n 0 201n {vdd} %.3fn {vdd} %.3fn 0 %.3fn 0 %.3fn {vdd})" \
            [expr {$en_off * 1000}] [expr {$en_off * 1000 + 1}] [expr {$en_on * 1000}] [expr {$en_on * 1000 + 1}]]
        set count [regsub -all -line {^Ven en 0 PWL\(0 0 200n 0 201n \{vdd\}\)$} $head $pulse head]
        if {$count != 1} {
            error "startup_study: the deck holds $count lines 'Ven en 0 PWL(0 0 200n 0 201n {vdd})', not one"
        }
    }
    if {$vout_start ne ""} {
        append head ".ic v(vout)=$vout_start\n"
    }
    set edges [expr {int($stop_us * 2) - 1}]
    set control [join [list \
        ".control" \
        "save vin vout xdut.strobe xdut.vop1 xdut.vop2 xdut.xseq_force" \
        "tran 1n ${stop_us}u" \
        "meas tran vout_peak max v(vout) from=0.2u to=${stop_us}u" \
        "meas tran vout_end find v(vout) at=[expr {$stop_us - 0.01}]u" \
        "let k = 1" \
        "while k le $edges" \
        "let strobe_at = -1" \
        "meas tran strobe_at when v(xdut.strobe)=0.9 rise=\$&k from=0.201u" \
        "if strobe_at gt 0" \
        "meas tran vout_at find v(vout) at=\$&strobe_at" \
        "meas tran vop1_at find v(xdut.vop1) at=\$&strobe_at" \
        "meas tran vop2_at find v(xdut.vop2) at=\$&strobe_at" \
        "meas tran force_at find v(xdut.xseq_force) at=\$&strobe_at" \
        "echo \"edge \$&k at \$&strobe_at vout \$&vout_at vop1 \$&vop1_at vop2 \$&vop2_at force \$&force_at\"" \
        "end" \
        "let k = k + 1" \
        "end" \
        ".endc"] \n]
    return "$head$control[string range $deck $end+5 end]"
}

# NaN and Inf pass string is double, and NaN compares false both ways, so
# the range is asked as a whole.
proc startup_study::within {value low high} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value >= $low && $value <= $high}} ok] && $ok}]
}

proc startup_study::write {source target load_ua stop_us args} {
    set options [dict create -vref "" -vout-start "" -en-off "" -en-on ""]
    if {[llength $args] % 2} {
        error "startup_study: option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "startup_study: unknown option '$option'; the options are -vref, -vout-start, -en-off and -en-on"
        }
        dict set options $option $value
    }
    set vref_v [dict get $options -vref]
    set vout_start [dict get $options -vout-start]
    set en_off [dict get $options -en-off]
    set en_on [dict get $options -en-on]
    foreach {name value high} [list load_ua $load_ua 1000 stop_us $stop_us 100] {
        if {![within $value 0 $high]} {
            error "startup_study: $name '$value' is not a number from 0 to $high"
        }
    }
    if {$vref_v ne "" && ![within $vref_v 0.7 0.9]} {
        error "startup_study: -vref '$vref_v' is not a number from 0.7 to 0.9"
    }
    if {$vout_start ne "" && ![within $vout_start 0 0.9]} {
        error "startup_study: -vout-start '$vout_start' is not a number from 0 to 0.9"
    }
    # The fourth forced decision strobes at about 1.9 us (CLK edges from
    # 0.25 us, one every 0.5 us), so a shorter run ends inside them.
    if {$stop_us < 2} {
        error "startup_study: stop_us $stop_us is shorter than the four forced decisions, 2 us"
    }
    # EN falls after its rise at 0.2 us and before the run ends, and
    # rises again after it fell.
    if {($en_off eq "") != ($en_on eq "")} {
        error "startup_study: -en-off and -en-on go together"
    }
    if {$en_off ne ""} {
        if {![within $en_off 0.3 $stop_us]} {
            error "startup_study: -en-off '$en_off' is not a number from 0.3 to stop_us, $stop_us"
        }
        if {![within $en_on $en_off 1000] || $en_on - $en_off < 0.01 - 1e-9} {
            error "startup_study: -en-on '$en_on' is not a number from 0.01 us after -en-off to 1000"
        }
    }
    set cells [contents [file join $source cells.spice]]
    set deck [deck [contents [file join $source run.sp]] $load_ua $stop_us $vref_v $vout_start $en_off $en_on]
    file mkdir $target
    # ngspice runs two OpenMP threads unless told; a study run takes one.
    foreach {name text} [list cells.spice $cells run.sp $deck .spiceinit "set num_threads=1\n"] {
        set channel [open [file join $target $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file tail $argv0] eq "startup_study.tcl"} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh tools/startup_study.tcl RUN_FOLDER STUDY_FOLDER LOAD_UA STOP_US ?-vref V? ?-vout-start V? ?-en-off US -en-on US?"
        exit 2
    }
    if {[catch {startup_study::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
