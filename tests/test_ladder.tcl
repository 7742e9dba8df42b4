namespace eval ladder_tests {}

source [file join $harness::root tools ladder.tcl]

# A printed result of the deck, with a reference race of 90 ns.
proc ladder_tests::output {lines} {
    return [join [concat {"REFERENCE 9e-08"} $lines] \n]
}

# LEVELS
harness::case "ladder runs from 0.78 V down to 0 in 20 mV steps" {
    set levels [ladder::levels]
    harness::assert {[llength $levels] == 40} "[llength $levels] levels"
    harness::assert {[lindex $levels 0] eq "0.780" && [lindex $levels end] eq "0.000"} "ends [lindex $levels 0] and [lindex $levels end]"
}
harness::case "an arrival at the find limit still leaves three periods of hold" {
    harness::assert {abs([ladder::find_limit] - 6.9e-6) < 1e-12} "find limit [ladder::find_limit]"
}

# PARSING
harness::case "parse reads judged, static and inferred levels" {
    set text [ladder_tests::output {
        "LEVEL 0.780 arrival 1.2e-07 rescue 3e-08 rise 1.8 fall 1.8"
        "LEVEL 0.760 beyond"
        "LEVEL 0.740 static rise 1.8 fall 0"
        "LEVEL 0.720 inferred"
    }]
    set result [ladder::parse $text {0.780 0.760 0.740 0.720}]
    harness::assert {[dict get $result reference] == 9e-08} "reference [dict get $result reference]"
    set levels [dict get $result levels]
    harness::assert {[dict get $levels 0.760] eq "beyond"} "0.760 is [dict get $levels 0.760]"
    harness::assert {[dict get $levels 0.740] eq "static 1.8 0"} "0.740 is [dict get $levels 0.740]"
    harness::assert {[dict get $levels 0.720] eq "inferred"} "0.720 is [dict get $levels 0.720]"
    harness::assert {[lindex [dict get $levels 0.780] 0] == 1.2e-07} "arrival [dict get $levels 0.780]"
}
harness::case "parse fails on a missing level" {
    set text [ladder_tests::output {"LEVEL 0.780 arrival 1.2e-07 rescue 3e-08 rise 1.8 fall 1.8"}]
    harness::assert {[catch {ladder::parse $text {0.780 0.760}} message]} "a missing level passed"
    harness::assert {[string match "*no result for 0.760 V*" $message]} $message
}
harness::case "parse fails on a garbled value" {
    set text [ladder_tests::output {"LEVEL 0.780 arrival abc rescue 3e-08 rise 1.8 fall 1.8"}]
    harness::assert {[catch {ladder::parse $text {0.780}} message]} "a garbled value passed"
}
harness::case "parse fails on a garbled line" {
    set text [ladder_tests::output {"LEVEL 0.780 arrived"}]
    harness::assert {[catch {ladder::parse $text {0.780}} message]} "a garbled line passed"
}
harness::case "parse fails without the reference race" {
    set text "LEVEL 0.780 arrival 1e-07 rescue 3e-08 rise 1.8 fall 1.8"
    harness::assert {[catch {ladder::parse $text {0.780}} message]} "no reference passed"
}

# JUDGING
harness::case "a level passes when one sense asks, in either order" {
    harness::assert {[ladder::asked {1e-7 1e-8 1.8 0.0} 1.8]} "rising request not seen"
    harness::assert {[ladder::asked {1e-7 1e-8 0.0 1.8} 1.8]} "falling request not seen"
    harness::assert {![ladder::asked {1e-7 1e-8 0.0 0.0} 1.8]} "no request passed"
}
harness::case "a request just under half the supply does not count" {
    harness::assert {![ladder::asked {1e-7 1e-8 0.89 0.89} 1.8]} "0.89 V counted as a request"
    harness::assert {[ladder::asked {1e-7 1e-8 0.91 0.0} 1.8]} "0.91 V not counted"
}
harness::case "judge counts failures, judged, static, beyond and inferred levels" {
    set results [dict create 0.780 {1e-7 1e-8 1.8 1.8} 0.760 {2e-7 2e-8 0 0} 0.740 beyond \
        0.720 {static 0 0} 0.700 inferred]
    set verdict [ladder::judge $results 1.8]
    harness::assert {[dict get $verdict judged] == 3 && [dict get $verdict static] == 1} "$verdict"
    harness::assert {[dict get $verdict beyond] == 1 && [dict get $verdict inferred] == 1} "$verdict"
    harness::assert {[dict get $verdict failed] eq "0.760 0.720"} "failed [dict get $verdict failed]"
}
harness::case "a static level passes when one sense asks" {
    harness::assert {[ladder::asked {static 0 1.8} 1.8]} "a static falling request not seen"
    harness::assert {[ladder::asked {static 1.8 0} 1.8]} "a static rising request not seen"
}

# BANDS
# Arrivals of 0.5 us at 0.70 V and 2 us at 0.66 V: the middle of band 1,
# 0.75 us + 90 ns, lies at a fraction ln(0.5/0.84)/ln(0.5/2) = 0.374 of the
# way down, 0.6850 V. Band 2 (1.84 us) lies at ln(0.5/1.84)/ln(0.25) = 0.940
# of the way, 0.6624 V.
harness::case "band points by hand between two measured levels" {
    set results [dict create 0.700 {5e-7 1e-7 1.8 1.8} 0.660 {2e-6 4e-7 1.8 1.8} 0.640 beyond]
    set found [ladder::bands $results 9e-8 stage32]
    harness::assert {[llength $found] == 2} "found $found"
    harness::assert {abs([lindex $found 0] - 0.6850) < 0.0002} "band 1 at [lindex $found 0]"
    harness::assert {abs([lindex $found 1] - 0.6624) < 0.0002} "band 2 at [lindex $found 1]"
}
harness::case "band points follow the rescue tap when asked" {
    set results [dict create 0.700 {5e-7 9e-7 1.8 1.8} 0.660 {2e-6 2e-6 1.8 1.8}]
    set found [ladder::bands $results 9e-8 rescue]
    harness::assert {[llength $found] == 1} "found $found"
}
harness::case "no band point where no measured level brackets the band" {
    set results [dict create 0.780 {1e-7 1e-8 1.8 1.8} 0.760 {1.2e-7 2e-8 1.8 1.8}]
    harness::assert {[llength [ladder::bands $results 9e-8 stage32]] == 0} "found a band point"
}

# DECK
harness::case "the deck holds every level and stops each at the find limit" {
    set text [ladder::deck header.spice cells.spice {0.780 0.760} 1.8]
    harness::assert {[harness::count {alter vout dc = 0.7[86]0} $text] == 2} "levels missing from the deck"
    harness::assert {[harness::count {stop when time > 7e-06} $text] == 2} "the find limit is not 7 us"
    harness::assert {[harness::count {^\.include "header.spice"$} $text] == 1} "the header is not included"
}
harness::case "a deck that stops marks a level failed when neither race asked, below half the supply" {
    set text [ladder::deck header.spice cells.spice {0.780 0.760} 1.8]
    harness::assert {[harness::count {if \(ask_rise < 0.9\) & \(ask_fall < 0.9\)} $text] == 4} "no failure test on each judged and static level"
    harness::assert {[harness::count {echo "LEVEL 0.760 skipped"} $text] == 1} "a level cannot be skipped"
}
harness::case "the overshoot deck never stops" {
    set text [ladder::deck header.spice cells.spice {0.810 0.850} 1.8 0]
    harness::assert {[harness::count {let failed = 1} $text] == 0} "the overshoot deck can stop"
}
harness::case "parse reads skipped levels and judge counts them apart" {
    set text "REFERENCE 9e-08\nLEVEL 0.780 arrival 9e-08 rescue 2e-08 rise 0 fall 0\nLEVEL 0.760 skipped"
    set results [dict get [ladder::parse $text {0.780 0.760}] levels]
    set verdict [ladder::judge $results 1.8]
    harness::assert {[dict get $verdict skipped] == 1 && [dict get $verdict failed] eq "0.780" && [dict get $verdict judged] == 1} "$verdict"
}
harness::case "parse fails on a garbled skipped line" {
    set text "REFERENCE 9e-08\nLEVEL 0.780 skipped now"
    harness::assert {[catch {ladder::parse $text {0.780}}]} "a garbled skipped line passed"
}
harness::case "a garbled LADDER_STOP fails before any run" {
    set saved $ladder::stop_at_failure
    set ladder::stop_at_failure yes
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER}
    foreach name $names {
        set ::env($name) x
    }
    try {
        set failed [catch {ladder::main} message]
    } finally {
        set ladder::stop_at_failure $saved
        foreach name $names {
            unset ::env($name)
        }
    }
    harness::assert {$failed && [string match "*LADDER_STOP*" $message]} "a garbled LADDER_STOP passed: $message"
}
harness::case "the fine ladder runs from 0.78 V down to 0.4 V in 2 mV steps" {
    set saved [list $ladder::step $ladder::bottom]
    set ladder::step 0.002
    set ladder::bottom 0.4
    try {
        set levels [ladder::levels]
    } finally {
        lassign $saved ladder::step ladder::bottom
    }
    harness::assert {[llength $levels] == 191} "[llength $levels] levels"
    harness::assert {[lindex $levels end] eq "0.400"} "ends at [lindex $levels end]"
}
harness::case "a garbled ladder step fails" {
    set saved $ladder::step
    set ladder::step abc
    try {
        set failed [catch {ladder::levels} message]
    } finally {
        set ladder::step $saved
    }
    harness::assert {$failed} "a garbled step passed"
}
harness::case "a deck without the reference race passes only where none is needed" {
    set text "LEVEL 0.810 arrival 9e-08 rescue 2e-08 rise 0 fall 0"
    harness::assert {[catch {ladder::parse $text {0.810}}]} "a missing reference passed"
    set result [ladder::parse $text {0.810} 0]
    harness::assert {[lindex [dict get [dict get $result levels] 0.810] 2] == 0} "the level was not read"
}
# At VOUT 0.46 V (tt) the rescue pin of the VOUT line never fell below
# 0.4 V: its VREF-powered inverter sees a 0.46 V input and stops at a
# ratioed level. The deck prints "rescue none" there.
harness::case "a rescue pin that never fell is read as none and gives no band point" {
    set text [ladder_tests::output {
        "LEVEL 0.480 arrival 2e-06 rescue 5e-07 rise 1.8 fall 1.8"
        "LEVEL 0.460 arrival 4e-06 rescue none rise 1.8 fall 1.8"
    }]
    set levels [dict get [ladder::parse $text {0.480 0.460}] levels]
    harness::assert {[lindex [dict get $levels 0.460] 1] eq "none"} "0.460 is [dict get $levels 0.460]"
    harness::assert {[ladder::asked [dict get $levels 0.460] 1.8]} "the request at 0.460 V was lost"
    harness::assert {[llength [ladder::bands $levels 9e-8 rescue]] == 0} "a band point came from none"
}
harness::case "a garbled rescue value fails" {
    set text [ladder_tests::output {"LEVEL 0.460 arrival 4e-06 rescue nan rise 1.8 fall 1.8"}]
    harness::assert {[catch {ladder::parse $text {0.460}}]} "a garbled rescue value passed"
}
harness::case "the deck measures the rescue pin only where it fell" {
    set text [ladder::deck header.spice cells.spice {0.780} 1.8]
    harness::assert {[harness::count {meas tran rescue_least min v\(xdut.pout_r3\)} $text] == 1} "no least rescue pin level"
    harness::assert {[harness::count {rescue none} $text] == 1} "no none branch"
}

# Writes the header that the stand-in of tests/cases reads: its ask, and
# the level of pout_r1 before the first edge.
proc ladder_tests::header {folder ask low} {
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".param vdd=1.8 ask=$ask low=$low"
    close $channel
    return $header
}

# Runs the deck on the stand-in of tests/cases with the given ask, and
# returns what ngspice printed. A level stops at the first time point past
# the pin's fall, within a few ns of it.
proc ladder_tests::run_stub {name ask levels stop {low 0.8}} {
    set folder [harness::folder $name]
    set header [ladder_tests::header $folder $ask $low]
    set deck [file join $folder ladder.sp]
    set channel [open $deck w]
    puts $channel [ladder::deck $header [file join $harness::root tests cases ladder_stub.spice] $levels 1.8 $stop]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec timeout 120 ngspice -b ladder.sp 2>@1} log]
    cd $here
    return $log
}
harness::case "a level that fails still stops the ladder after its plots are destroyed" {
    set log [ladder_tests::run_stub ladder_stub_fails 0 {0.780 0.760 0.740} 1]
    set results [dict get [ladder::parse $log {0.780 0.760 0.740}] levels]
    harness::assert {[lindex [dict get $results 0.780] 2] < 0.9} "0.780 V asked: [dict get $results 0.780]"
    harness::assert {[dict get $results 0.760] eq "skipped" && [dict get $results 0.740] eq "skipped"} "$results"
    harness::assert {[harness::count {^destroy all$} [ladder::deck h c {0.780 0.760 0.740} 1.8]] == 3} "a level keeps its plots"
}
harness::case "levels that ask all run, each after the plots of the one before are destroyed" {
    set log [ladder_tests::run_stub ladder_stub_asks 1 {0.780 0.760 0.740} 1]
    set results [dict get [ladder::parse $log {0.780 0.760 0.740}] levels]
    foreach level {0.780 0.760 0.740} {
        lassign [dict get $results $level] arrival - rise
        harness::assert {$arrival >= 50e-9 && $arrival < 60e-9 && $rise > 1.7} "$level V: [dict get $results $level]"
    }
}

# DECKS AT ONCE
harness::case "levels are dealt in turn, each deck in the order given" {
    set hands [ladder::deal {0.780 0.760 0.740 0.720 0.700} 3]
    harness::assert {$hands eq {{0.780 0.720} {0.760 0.700} 0.740}} "$hands"
    set hands [ladder::deal {0.700 0.720 0.740} 2]
    harness::assert {$hands eq {{0.700 0.740} 0.720}} "$hands"
}
harness::case "fewer levels than decks leave no deck empty" {
    harness::assert {[ladder::deal {0.644 0.632} 3] eq {0.644 0.632}} "[ladder::deal {0.644 0.632} 3]"
    harness::assert {[ladder::deal {} 3] eq {}} "[ladder::deal {} 3]"
}
harness::case "a garbled or zero number of decks fails" {
    harness::assert {[catch {ladder::deal {0.780} 0}]} "zero decks passed"
    harness::assert {[catch {ladder::deal {0.780} two}]} "a garbled count passed"
    harness::assert {[catch {ladder::deal {0.780} 1.5}]} "a fractional count passed"
}

# Starts the stand-in of tests/cases with the given ask in count decks.
proc ladder_tests::start_stub {name ask levels stop count {netlist {}}} {
    set folder [harness::folder $name]
    set header [ladder_tests::header $folder $ask 0.8]
    if {$netlist eq {}} {
        set netlist [file join $harness::root tests cases ladder_stub.spice]
    }
    return [ladder::start $folder $name $header $netlist $levels 1.8 $stop 1 $count]
}
harness::case "two runs of several decks end together, each level read from its deck" {
    set runs [list [ladder_tests::start_stub ladder_decks_main 1 {0.780 0.760 0.740 0.720 0.700} 1 3] \
        [ladder_tests::start_stub ladder_decks_over 1 {0.810 0.850} 0 1]]
    harness::assert {[llength [dict get [lindex $runs 0] decks]] == 3} "[llength [dict get [lindex $runs 0] decks]] decks"
    set ended [ladder::finish $runs]
    set main [dict get $ended ladder_decks_main]
    harness::assert {[dict keys [dict get $main levels]] eq {0.780 0.760 0.740 0.720 0.700}} "[dict keys [dict get $main levels]]"
    harness::assert {abs([dict get $main reference] - 50e-9) < 5e-9} "reference [dict get $main reference]"
    dict for {level result} [dict get $main levels] {
        lassign $result arrival - rise
        harness::assert {$arrival >= 50e-9 && $arrival < 60e-9 && $rise > 1.7} "$level V: $result"
    }
    harness::assert {[dict keys [dict get [dict get $ended ladder_decks_over] levels]] eq {0.810 0.850}} "[dict get $ended ladder_decks_over]"
}
harness::case "a failing level stops only its own deck" {
    set ended [ladder::finish [list [ladder_tests::start_stub ladder_decks_fail 0 {0.780 0.760 0.740 0.720} 1 2]]]
    set results [dict get [dict get $ended ladder_decks_fail] levels]
    harness::assert {[lindex [dict get $results 0.780] 2] < 0.9 && [lindex [dict get $results 0.760] 2] < 0.9} "$results"
    harness::assert {[dict get $results 0.740] eq "skipped" && [dict get $results 0.720] eq "skipped"} "$results"
    harness::assert {[dict get [ladder::judge $results 1.8] failed] eq {0.780 0.760}} "[ladder::judge $results 1.8]"
}
harness::case "a deck whose netlist is missing fails the ladder after every deck ended" {
    set runs [list [ladder_tests::start_stub ladder_decks_missing 1 {0.780 0.760} 1 2 /nonexistent/ladder_stub.spice] \
        [ladder_tests::start_stub ladder_decks_beside 1 {0.810} 0 1]]
    harness::assert {[catch {ladder::finish $runs} message]} "a missing netlist passed"
    harness::assert {[string match "*ladder_decks_missing_1*" $message]} $message
}

# Runs tools/ladder.tcl as signoff runs it, at the given corner, on the
# stand-in with the given ask, and returns its figures as a dict.
proc ladder_tests::run_main {name ask corner} {
    set folder [harness::folder $name]
    set header [ladder_tests::header $folder $ask 0.8]
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_CORNER $corner \
        SIGNOFF_NETLIST [file join $harness::root tests cases ladder_stub.spice]]
    set status [catch {exec timeout 300 tclsh [file join $harness::root tools ladder.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error "ladder.tcl failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}
harness::case "the whole ladder at ss_cold runs its stall, main, overshoot and band decks and prints every figure" {
    set figures [ladder_tests::run_main ladder_main_asks 1 ss_cold]
    foreach {key value} {alias_levels 0 alias_judged 42 alias_static 0 alias_beyond 0 alias_inferred 0 alias_skipped 0 alias_band_points 2 overshoot_requests 3} {
        harness::assert {[dict exists $figures $key] && [dict get $figures $key] == $value} "$key: $figures"
    }
    harness::assert {abs([dict get $figures ladder_reference_ns] - 50) < 5} "reference: $figures"
}
harness::case "a whole ladder whose stall levels fail at ss_cold skips its main levels" {
    set figures [ladder_tests::run_main ladder_main_fails 0 ss_cold]
    foreach {key value} {alias_levels 2 alias_judged 2 alias_skipped 40 overshoot_requests 0} {
        harness::assert {[dict exists $figures $key] && [dict get $figures $key] == $value} "$key: $figures"
    }
}

# STALL LEVELS
harness::case "a stall level of the fine ladder joins the CI ladder at its corner" {
    harness::assert {[ladder::stall_points ss_cold {0.640 0.620}] eq "0.6440 0.6320"} "[ladder::stall_points ss_cold {0.640 0.620}]"
}
harness::case "a stall level joins no other corner" {
    harness::assert {[ladder::stall_points tt {0.640 0.620}] eq ""} "[ladder::stall_points tt {0.640 0.620}]"
    harness::assert {[ladder::stall_points ff_hot {0.640 0.620}] eq ""} "[ladder::stall_points ff_hot {0.640 0.620}]"
}
harness::case "a stall level that the main ladder runs is not run twice" {
    harness::assert {[ladder::stall_points ss_cold {0.634 0.632 0.630}] eq "0.6440"} "[ladder::stall_points ss_cold {0.634 0.632 0.630}]"
    harness::assert {[ladder::stall_points ss_cold {0.646 0.644 0.642}] eq "0.6320"} "[ladder::stall_points ss_cold {0.646 0.644 0.642}]"
    harness::assert {[ladder::stall_points ss_cold {0.644 0.632}] eq ""} "[ladder::stall_points ss_cold {0.644 0.632}]"
}

# The stall levels run before the main ladder, so that a ladder that stops
# at failures ends at a failing stall level.
harness::case "the main ladder runs after stall levels that asked, just above half the supply" {
    set stall [dict create 0.6440 {3e-06 none 0.91 0} 0.6320 {3e-06 none 0 0.91}]
    harness::assert {[ladder::main_runs $stall 1.8 1]} "the main ladder did not run"
}
harness::case "a stall level that asked in neither race, just below half the supply, stops a stopping ladder" {
    set stall [dict create 0.6440 {3e-06 none 0.89 0.89} 0.6320 skipped]
    harness::assert {![ladder::main_runs $stall 1.8 1]} "the main ladder ran"
    set stall [dict create 0.6440 {3e-06 none 1.8 1.8} 0.6320 {3e-06 none 0.89 0.89}]
    harness::assert {![ladder::main_runs $stall 1.8 1]} "the main ladder ran after a later stall level failed"
}
harness::case "a failing stall level does not stop the fine ladder" {
    set stall [dict create 0.6440 {3e-06 none 0 0}]
    harness::assert {[ladder::main_runs $stall 1.8 0]} "the fine ladder stopped"
}
harness::case "with no stall levels the main ladder runs" {
    harness::assert {[ladder::main_runs [dict create] 1.8 1]} "the main ladder did not run"
}
harness::case "a garbled stop flag for the main ladder fails" {
    harness::assert {[catch {ladder::main_runs [dict create] 1.8 yes}]} "a garbled stop flag passed"
}
harness::case "a main ladder that did not run counts every level skipped" {
    set results [dict merge [ladder::skipped_all {0.780 0.760 0.740}] [dict create 0.6440 {3e-06 none 0 0}]]
    set verdict [ladder::judge $results 1.8]
    harness::assert {[dict get $verdict skipped] == 3 && [dict get $verdict failed] eq "0.6440" && [dict get $verdict judged] == 1} "$verdict"
}

# At 0.748 V at ss_cold (the comparator of commit cd20d5c) the operating
# point left pout_r1 at 0.29 V before the first edge, and the level came
# out "beyond", which neither ladder judges, although stage 32 arrived at
# 0.35 us. A level whose pin is already low before the first race cannot be
# read, and must not pass as beyond.
harness::case "a level whose pin starts low is not taken as beyond" {
    set log [ladder_tests::run_stub ladder_stub_low 1 {0.780} 0 0.29]
    set results [dict get [ladder::parse $log {0.780}] levels]
    harness::assert {[dict get $results 0.780] ne "beyond"} "0.780 V: [dict get $results 0.780]"
} "the ladder has no state for a pin that is low before the first edge; such a level is left unjudged as beyond"
