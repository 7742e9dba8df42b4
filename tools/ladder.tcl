# Alias ladder of the comparator, run by signoff as the command of bench ladder.

namespace eval ladder {
    variable period 1e-6
    variable first_edge 100e-9
    variable hold_limit 10e-6
    variable settle_periods 2
    variable judged_periods 1
    variable step 0.02
    variable top 0.78
    variable bottom 0.0
    variable overshoot {0.81 0.85 0.90}

    # Levels where the fine ladder (2 mV steps) found no request from either
    # race: 0.632 V at ss_cold on the comparator of commit e75631f, before the
    # second rescue taps were built (2026-12-23), and 0.644 V at ss_cold on
    # the comparator of commit 8bae806 with its second rescue taps cut off
    # from the flag, as tests/faults/rescue2_cut.patch cuts them (levels run
    # from 0.780 to 0.740 V and from 0.664 to 0.580 V, 2026-12-25), where the
    # comparator as built asks in both races: a band that only the second
    # taps cover. The CI ladder judges each at its corner before its main
    # levels, and stops there if one asks in neither race.
    variable stall_levels {ss_cold {0.644 0.632}}

    # The stall levels, the main levels and the band points are each dealt
    # into this many decks, which run at once, one ngspice thread each; the
    # one overshoot deck runs beside the main decks. Level i goes to deck
    # i mod 3, so every deck holds fast high levels and slow low ones. Deck
    # 1 holds the top level and times the reference race. A deck finds its
    # own first static level, from which it infers the rest of its levels.
    variable decks 3

    # Each deck of the CI ladder stops at its first failing level; the fine
    # ladder, which is there to find every stall band, sets LADDER_STOP=0.
    variable stop_at_failure 1

    # The fine ladder outside CI sets another step and bottom.
    if {[info exists ::env(LADDER_STOP)]} {
        set stop_at_failure $::env(LADDER_STOP)
    }
    if {[info exists ::env(LADDER_STEP)]} {
        set step $::env(LADDER_STEP)
    }
    if {[info exists ::env(LADDER_BOTTOM)]} {
        set bottom $::env(LADDER_BOTTOM)
    }
}

# LEVELS

# The ladder runs from the top down, because a line only slows as VOUT
# falls: once one level's hold passes the limit, every lower one does too.
proc ladder::levels {} {
    variable step
    variable top
    variable bottom
    if {![string is double -strict $step] || $step <= 0 || ![string is double -strict $bottom] || $bottom < 0 || $bottom > $top} {
        error "ladder: a step above 0 and a bottom from 0 to $top V are needed, got $step and $bottom"
    }
    set levels {}
    for {set index [expr {round($top / $step)}]} {$index * $step >= $bottom - 1e-9} {incr index -1} {
        lappend levels [format %.3f [expr {$index * $step}]]
    }
    return $levels
}

# The edge of stage 32 must arrive, and the line settle for two periods,
# early enough that the judged periods still end within the limit.
proc ladder::find_limit {} {
    variable period
    variable first_edge
    variable hold_limit
    variable settle_periods
    variable judged_periods
    return [expr {$hold_limit - $first_edge - ($settle_periods + $judged_periods) * $period}]
}

# DECK

# Each level runs until stage 32 of the output line arrives at its pin, or
# until the find limit. An arrival is held for two more periods and the
# next one is judged. Without one, a line whose pins never moved is static:
# the comparator sees the same inputs in every race, so the last whole
# period of the window is judged, and every lower level, which only moves
# less, is inferred from it. A line whose pins moved without reaching
# stage 32 is beyond the limit and is left to the fine ladder.
# Each level ends by destroying its plots, whose vectors are read by then,
# so that a ladder of many levels does not hold every waveform; the flags
# set by let outlive destroy.
# With stop set, the first level where neither race asked for charge ends
# the deck: the row already fails, and every later level of the deck
# prints "skipped" instead of costing a run.
proc ladder::deck {header netlist levels supply {stop 1}} {
    variable period
    variable first_edge
    variable hold_limit
    variable settle_periods
    set half [expr {$period / 2}]
    set pins {pout_r1 pout_f1 pout_r2 pout_f2 pout_r3 pout_f3}
    set lines [list "* alias ladder of the comparator" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "Vin vin 0 {vdd}" "Vref vref 0 0.8" "Vout vout 0 DC 0.8" \
        "Vclk clk 0 PULSE(0 {vdd} $first_edge 0.1n 0.1n [expr {$half - 0.1e-9}] $period)" \
        "Xdut clk vref vout vin 0 vop1 vop2 rescue strobe comparator" \
        "Cvop1 vop1 0 5f" "Cvop2 vop2 0 5f" "Cstrobe strobe 0 5f" \
        "* every level lies 20 mV or more from a threshold, so device bypass may save" \
        "* its third of the time" \
        ".option bypass=1 klu" \
        ".control" "let static = 0" "let tref = 0" "let moved = 0" "let failed = 0"]
    set half_supply [expr {$supply / 2.0}]
    # a level that asked in neither race
    set missed [expr {$stop ? [list \
        "    if (ask_rise < $half_supply) & (ask_fall < $half_supply)" \
        "      let failed = 1" \
        "    end"] : {}}]
    set find [format %g [expr {[find_limit] + $first_edge}]]
    set last [format %g [expr {$first_edge + (floor([find_limit] / $period) - 1) * $period}]]
    set first 1
    foreach level $levels {
        lappend lines "if failed = 1" \
            "  echo \"LEVEL $level skipped\"" \
            "else" \
            "if static = 0" \
            "  alter vout dc = $level" \
            "  delete all" \
            "  stop when v(xdut.pout_r1) < 0.4" \
            "  stop when time > $find" \
            "  tran 0.1n [expr {$hold_limit + $period}] 0 10n" \
            "  let stopped = time\[length(time) - 1\]" \
            "  if stopped < $find" \
            "    let arrival = stopped - $first_edge" \
            "    let edges = ceil((arrival + $settle_periods * $period) / $period)" \
            "    let judged = $first_edge + edges * $period" \
            "    let hold = judged + $period" \
            "    delete all" \
            "    stop when time > \$&hold" \
            "    resume" \
            {*}[expr {$first ? [list \
                "    meas tran tref when v(xdut.pref_r1)=0.4 fall=1 from=$first_edge" \
                "    let tref = tref - $first_edge" \
                "    echo \"REFERENCE \$&tref\""] : {}}] \
            "    let rise_at = judged + [expr {$half - 50e-9}]" \
            "    let fall_at = judged + [expr {$period - 50e-9}]" \
            "    meas tran ask_rise find v(vop1) at=\$&rise_at" \
            "    meas tran ask_fall find v(vop1) at=\$&fall_at" \
            "    meas tran rescue_least min v(xdut.pout_r3) from=$first_edge to=\$&hold" \
            "    if rescue_least < 0.4" \
            "      meas tran rescue_arrival when v(xdut.pout_r3)=0.4 fall=1 from=$first_edge" \
            "      let rescue_arrival = rescue_arrival - $first_edge" \
            "      echo \"LEVEL $level arrival \$&arrival rescue \$&rescue_arrival rise \$&ask_rise fall \$&ask_fall\"" \
            "    else" \
            "      echo \"LEVEL $level arrival \$&arrival rescue none rise \$&ask_rise fall \$&ask_fall\"" \
            "    end" \
            {*}$missed \
            "  else" \
            "    let moved = 0"
        foreach pin $pins {
            lappend lines "    meas tran least_$pin min v(xdut.$pin) from=$first_edge to=$find" \
                "    let moved = moved | (least_$pin lt 0.4)"
        }
        lappend lines "    if moved" \
            "      echo \"LEVEL $level beyond\"" \
            "    else" \
            "      let static = 1" \
            "      meas tran ask_rise find v(vop1) at=[format %g [expr {$last + $half - 50e-9}]]" \
            "      meas tran ask_fall find v(vop1) at=[format %g [expr {$last + $period - 50e-9}]]" \
            "      echo \"LEVEL $level static rise \$&ask_rise fall \$&ask_fall\"" \
            {*}[string map {"    " "      "} $missed] \
            "    end" \
            "  end" \
            "else" \
            "  echo \"LEVEL $level inferred\"" \
            "end" \
            "end" \
            "destroy all"
        set first 0
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RESULTS

# A printed figure: a finite decimal number. Tcl would also take NaN and
# Inf, which ngspice prints for a broken measurement.
proc ladder::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Returns a dict: reference (the reference race in s) and levels, a dict of
# level to {arrival rescue rise fall}, {static rise fall}, "beyond" or
# "inferred". Anything unreadable is an error, never a silent pass.
proc ladder::parse {text levels {need_reference 1}} {
    set found [dict create]
    set reference {}
    foreach line [split $text \n] {
        if {[regexp {^REFERENCE (\S+)$} $line - value]} {
            if {![number $value]} {
                error "ladder: unreadable reference race '$value'"
            }
            set reference $value
        } elseif {[regexp {^LEVEL (\S+) (beyond|inferred|skipped)$} $line - level state]} {
            dict set found $level $state
        } elseif {[regexp {^LEVEL (\S+) static rise (\S+) fall (\S+)$} $line - level rise fall]} {
            foreach value [list $rise $fall] {
                if {![number $value]} {
                    error "ladder: unreadable value '$value' at $level V"
                }
            }
            dict set found $level [list static $rise $fall]
        } elseif {[regexp {^LEVEL (\S+) arrival (\S+) rescue (\S+) rise (\S+) fall (\S+)$} $line - level arrival rescue rise fall]} {
            foreach value [list $arrival $rise $fall] {
                if {![number $value]} {
                    error "ladder: unreadable value '$value' at $level V"
                }
            }
            if {$rescue ne "none" && ![number $rescue]} {
                error "ladder: unreadable value '$rescue' at $level V"
            }
            dict set found $level [list $arrival $rescue $rise $fall]
        } elseif {[string match LEVEL* $line]} {
            error "ladder: unreadable line '$line'"
        }
    }
    if {$need_reference && ($reference eq {} || $reference <= 0)} {
        error "ladder: no reference race was printed"
    }
    set results [dict create]
    foreach level $levels {
        if {![dict exists $found $level]} {
            error "ladder: no result for $level V"
        }
        dict set results $level [dict get $found $level]
    }
    return [dict create reference $reference levels $results]
}

# Levels that land in the middle of each alias band of a tap, from the
# arrival times measured on the ladder. Band k holds arrival times from
# (k - 1/2) to k periods after the reference race; its middle is at
# k - 1/4. Between two measured levels the logarithm of the arrival is
# taken as linear in VOUT. Only bands whose hold stays within the limit
# are kept.
proc ladder::bands {results reference which} {
    variable period
    set points {}
    dict for {level result} $results {
        # A rescue pin that never fell below 0.4 V in the held window
        # ("none") gives no point.
        if {[llength $result] == 4} {
            set time [lindex $result [expr {$which eq "rescue" ? 1 : 0}]]
            if {$time ne "none"} {
                lappend points [list $level $time]
            }
        }
    }
    set points [lsort -real -index 0 $points]
    set found {}
    for {set k 1} {1} {incr k} {
        set target [expr {($k - 0.25) * $period + $reference}]
        if {$target > [find_limit]} {
            break
        }
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            lassign $low vlow tlow
            lassign $high vhigh thigh
            # arrival falls as VOUT rises
            if {$tlow >= $target && $thigh < $target && $tlow > 0 && $thigh > 0} {
                set fraction [expr {(log($tlow) - log($target)) / (log($tlow) - log($thigh))}]
                lappend found [format %.4f [expr {$vlow + $fraction * ($vhigh - $vlow)}]]
            }
        }
    }
    return $found
}

# The stall levels of a corner that the main ladder does not run already.
proc ladder::stall_points {corner main_levels} {
    variable stall_levels
    set points {}
    if {[dict exists $stall_levels $corner]} {
        foreach level [dict get $stall_levels $corner] {
            if {[format %.3f $level] ni $main_levels} {
                lappend points [format %.4f $level]
            }
        }
    }
    return $points
}

# A level fails when neither race of its judged period asked for charge.
proc ladder::asked {result supply} {
    lassign [lrange $result end-1 end] rise fall
    return [expr {$rise > $supply / 2 || $fall > $supply / 2}]
}

proc ladder::judge {results supply} {
    set judged 0
    set static 0
    set beyond 0
    set inferred 0
    set skipped 0
    set failed {}
    dict for {level result} $results {
        switch -- [lindex $result 0] {
            beyond { incr beyond }
            inferred { incr inferred }
            skipped { incr skipped }
            default {
                incr judged
                if {[lindex $result 0] eq "static"} {
                    incr static
                }
                if {![asked $result $supply]} {
                    lappend failed $level
                }
            }
        }
    }
    return [dict create judged $judged static $static beyond $beyond inferred $inferred skipped $skipped failed $failed]
}

# Whether the main ladder runs after the stall levels: always, unless the
# ladder stops at failures and a stall level asked in neither race.
proc ladder::main_runs {stall_results supply stop} {
    if {$stop ni {0 1}} {
        error "ladder: the stop flag must be 0 or 1, got '$stop'"
    }
    return [expr {!$stop || [llength [dict get [judge $stall_results $supply] failed]] == 0}]
}

# The results of a main ladder that was not run: every level skipped.
proc ladder::skipped_all {levels} {
    set results [dict create]
    foreach level $levels {
        dict set results $level skipped
    }
    return $results
}

# RUN

# Deals the levels in turn into at most count decks, none of them empty,
# each in the order given.
proc ladder::deal {levels count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "ladder: the number of decks must be a whole number from 1 up, got '$count'"
    }
    set hands {}
    set used [expr {min($count, [llength $levels])}]
    for {set first 0} {$first < $used} {incr first} {
        set hand {}
        for {set index $first} {$index < [llength $levels]} {incr index $count} {
            lappend hand [lindex $levels $index]
        }
        lappend hands $hand
    }
    return $hands
}

# Writes the decks of one run (NAME_1.sp, NAME_2.sp, ...), count of them
# at most, and starts ngspice on each in the background. Returns what
# finish needs.
proc ladder::start {folder name header netlist levels supply stop need_reference count} {
    set started {}
    set index 0
    foreach hand [deal $levels $count] {
        incr index
        set deck [file join $folder ${name}_$index.sp]
        set channel [open $deck w]
        puts $channel [deck $header $netlist $hand $supply $stop]
        close $channel
        set log [file join $folder ${name}_$index.log]
        # the pipe is ngspice's input, which a batch run never reads; output
        # goes to the log
        set pipe [open |[list ngspice -b $deck >& $log] w]
        lappend started [dict create name $name index $index log $log levels $hand pipe $pipe \
            need_reference [expr {$index == 1 && $need_reference}]]
    }
    return [dict create name $name levels $levels decks $started]
}

# Waits for every deck of the given runs, then reads them. Returns a dict of
# run name to {reference levels}, the levels in the order that the run gave,
# the reference from deck 1. A deck that failed, or a log with an error,
# fails the ladder, once every deck has ended.
proc ladder::finish {runs} {
    set errors {}
    foreach run $runs {
        foreach started [dict get $run decks] {
            if {[catch {close [dict get $started pipe]} message]} {
                lappend errors "ladder: ngspice failed on [dict get $started name]_[dict get $started index] ($message), see [dict get $started log]"
            }
        }
    }
    if {[llength $errors] > 0} {
        error [join $errors \n]
    }
    set results [dict create]
    foreach run $runs {
        set found [dict create]
        set reference {}
        foreach started [dict get $run decks] {
            set log [dict get $started log]
            set channel [open $log]
            set text [read $channel]
            close $channel
            foreach line [split $text \n] {
                if {[regexp {^\s*(Error|ERROR|Fatal)\b} $line] && ![regexp -nocase {measure} $line]} {
                    error "ladder: ngspice reported '$line' on [dict get $started name]_[dict get $started index], see $log"
                }
            }
            set parsed [parse $text [dict get $started levels] [dict get $started need_reference]]
            if {[dict get $started index] == 1} {
                set reference [dict get $parsed reference]
            }
            set found [dict merge $found [dict get $parsed levels]]
        }
        set ordered [dict create]
        foreach level [dict get $run levels] {
            dict set ordered $level [dict get $found $level]
        }
        dict set results [dict get $run name] [dict create reference $reference levels $ordered]
    }
    return $results
}

proc ladder::simulate {folder name header netlist levels supply stop need_reference} {
    variable decks
    return [dict get [finish [list [start $folder $name $header $netlist $levels $supply $stop $need_reference $decks]]] $name]
}

proc ladder::main {} {
    variable decks
    variable overshoot
    variable hold_limit
    variable stop_at_failure
    if {$stop_at_failure ni {0 1}} {
        error "ladder: LADDER_STOP must be 0 or 1, got '$stop_at_failure'"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "ladder: $name is not set; the ladder runs as a signoff bench command"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set supply $::env(SIGNOFF_VDD)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)

    # STALL LEVELS
    # The stall levels of the corner run first, in decks of their own: a
    # fault that stalls the comparator fails there, and a stopping ladder
    # then runs neither its main levels nor its band points.
    set stall_levels [stall_points $::env(SIGNOFF_CORNER) [levels]]
    set stall_results [dict create]
    set stall_reference {}
    if {[llength $stall_levels] > 0} {
        set stall [simulate $folder stall $header $netlist [lsort -decreasing -real $stall_levels] $supply $stop_at_failure 0]
        set stall_results [dict get $stall levels]
        set stall_reference [dict get $stall reference]
    }

    # MAIN LADDER AND OVERSHOOT LEVELS
    # Above VREF no request is the right answer, so the overshoot levels
    # never stop early. Their one deck runs beside the decks of the main
    # ladder.
    set runs [list [start $folder overshoot $header $netlist $overshoot $supply 0 0 1]]
    set main_ran [main_runs $stall_results $supply $stop_at_failure]
    if {$main_ran} {
        lappend runs [start $folder ladder $header $netlist [levels] $supply $stop_at_failure 1 $decks]
    }
    set ended [finish $runs]
    set above [dict get $ended overshoot]
    if {$main_ran} {
        set main [dict get $ended ladder]
    } else {
        set main [dict create reference $stall_reference levels [skipped_all [levels]]]
    }
    set reference [dict get $main reference]

    # BAND POINTS
    # A ladder that stopped at a failing level has failed already, and its
    # band points are not run.
    set band_levels {}
    set band_results [dict create]
    if {[llength [dict get [judge [dict merge [dict get $main levels] $stall_results] $supply] failed]] == 0} {
        set band_levels [lsort -unique -real [concat \
            [bands [dict get $main levels] $reference stage32] \
            [bands [dict get $main levels] $reference rescue]]]
    }
    if {[llength $band_levels] > 0} {
        set bands [simulate $folder bands $header $netlist [lsort -decreasing -real $band_levels] $supply $stop_at_failure 0]
        set band_results [dict get $bands levels]
    }

    # FIGURES
    # The stall levels count among the band points, as they did when they
    # ran with them.
    set ladder [judge [dict merge [dict get $main levels] $stall_results $band_results] $supply]
    set requests 0
    dict for {level result} [dict get $above levels] {
        if {[lindex $result 0] in {beyond inferred} || [asked $result $supply]} {
            incr requests
        }
    }
    puts "alias_levels = [llength [dict get $ladder failed]]"
    puts "alias_judged = [dict get $ladder judged]"
    puts "alias_static = [dict get $ladder static]"
    puts "alias_beyond = [dict get $ladder beyond]"
    puts "alias_inferred = [dict get $ladder inferred]"
    puts "alias_skipped = [dict get $ladder skipped]"
    puts "alias_hold_limit_us = [expr {$hold_limit * 1e6}]"
    puts "alias_band_points = [expr {[llength $band_levels] + [llength $stall_levels]}]"
    puts "overshoot_requests = $requests"
    if {$reference ne {}} {
        puts "ladder_reference_ns = [format %.3f [expr {$reference * 1e9}]]"
    } else {
        puts "# the main ladder did not run and no stall level timed the reference race"
    }
    foreach level [dict get $ladder failed] {
        puts "# no request at $level V"
    }
    if {[dict get $ladder skipped] > 0} {
        puts "# each deck stopped at its first failing level: [dict get $ladder skipped] levels and the band points were not run"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "ladder.tcl"} {
    if {[catch {ladder::main} message]} {
        puts stderr $message
        exit 1
    }
}
