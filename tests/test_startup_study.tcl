namespace eval startup_study_tests {}

source [file join $harness::root tools startup_study.tcl]

set startup_study_tests::frame [file join $harness::root tests cases startup_study]

# A copy of the frame whose netlist is changed by map.
proc startup_study_tests::frame_with {name map} {
    variable frame
    set folder [harness::folder $name]
    file copy [file join $frame run.sp] $folder
    set channel [open [file join $folder cells.spice] w]
    puts -nonewline $channel [string map $map [harness::contents [file join $frame cells.spice]]]
    close $channel
    return $folder
}

harness::case "study copies the netlist and writes a deck with a load from EN rise" {
    set target [file join [harness::folder study_deck] deck]
    startup_study::write $startup_study_tests::frame $target 100 10
    set cells [harness::contents [file join $target cells.spice]]
    harness::assert {$cells eq [harness::contents [file join $startup_study_tests::frame cells.spice]]} "the netlist changed"
    set deck [harness::contents [file join $target run.sp]]
    harness::assert {[harness::count {^Iload vout 0 PWL\(0 0 200n 0 201n 100u\)$} $deck] == 1} "no load from EN rise"
    harness::assert {[harness::count {^tran 1n 10u$} $deck] == 1} "the run is not 10 us"
    harness::assert {[harness::count {^while k le 19$} $deck] == 1} "not 19 STROBE edges"
    harness::assert {[harness::count {^tran 1n 6u$} $deck] == 0} "the bench's own control is left"
    harness::assert {[harness::count {^\.param vdd=1\.8$} $deck] == 1} "the lines after the control are lost"
    harness::assert {[harness::contents [file join $target .spiceinit]] eq "set num_threads=1\n"} "the deck does not run one thread"
}

foreach {name arguments pattern} {
    load_below_zero {-0.001 10} {*load_ua*}
    load_above_1000 {1000.001 10} {*load_ua*0 to 1000*}
    load_garbled {1OO 10} {*load_ua*}
    load_nan {NaN 10} {*load_ua*}
    stop_inf {0 Inf} {*stop_us*}
    stop_above_100 {0 100.001} {*stop_us*0 to 100*}
    stop_too_short {0 1.99} {*shorter than*}
    stop_garbled {0 1O} {*stop_us*}
} {
    harness::case "study refuses $name" [list apply {{name arguments pattern} {
        set target [file join [harness::folder study_$name] deck]
        harness::assert {[catch {startup_study::write $startup_study_tests::frame $target {*}$arguments} message]} "it passed"
        harness::assert {[string match $pattern $message]} "message: $message"
        harness::assert {![file exists $target]} "a deck was left behind"
    }} $name $arguments $pattern]
}

harness::case "study takes a load of 1000 uA and a run of 100 us" {
    set target [file join [harness::folder study_upper] deck]
    startup_study::write $startup_study_tests::frame $target 1000 100
    set deck [harness::contents [file join $target run.sp]]
    harness::assert {[harness::count {^tran 1n 100u$} $deck] == 1 && [harness::count {201n 1000u\)$} $deck] == 1} "the upper ends were not taken"
}

harness::case "study takes a load of 0 and a run of 2 us" {
    set target [file join [harness::folder study_limits] deck]
    startup_study::write $startup_study_tests::frame $target 0 2
    harness::assert {[harness::count {^while k le 3$} [harness::contents [file join $target run.sp]]] == 1} "not three STROBE edges"
}

harness::case "study fails on a missing folder and on a deck of another bench" {
    set missing [file join [harness::folder study_missing] none]
    harness::assert {[catch {startup_study::write $missing [file join $missing deck] 0 6} message]} "a missing folder passed"
    harness::assert {[string match {*no file*} $message]} "message: $message"
    set source [startup_study_tests::frame_with study_other_bench {}]
    set channel [open [file join $source run.sp] w]
    puts $channel "* another bench\nXdut a b sc2to1\n.control\ntran 1n 1u\n.endc\n.end"
    close $channel
    harness::assert {[catch {startup_study::write $source [file join $source deck] 0 6} message]} "another bench passed"
    harness::assert {[string match {*not one of bench startup*} $message]} "message: $message"
}

harness::case "study sets VREF and holds VOUT at the start" {
    set target [file join [harness::folder study_vref] deck]
    startup_study::write $startup_study_tests::frame $target 120 10 -vref 0.82 -vout-start 0
    set deck [harness::contents [file join $target run.sp]]
    harness::assert {[harness::count {^Vref vref 0 0\.82$} $deck] == 1} "VREF is not 0.82 V"
    harness::assert {[harness::count {^Vref vref 0 0\.8$} $deck] == 0} "the bench's VREF is left"
    harness::assert {[harness::count {^\.ic v\(vout\)=0$} $deck] == 1} "VOUT is not held at 0 V"
    harness::assert {[string first ".ic v(vout)=0" $deck] < [string first ".control" $deck]} "the .ic is not before the control"
}

harness::case "study without options keeps VREF and adds no .ic" {
    set target [file join [harness::folder study_no_options] deck]
    startup_study::write $startup_study_tests::frame $target 0 6
    set deck [harness::contents [file join $target run.sp]]
    harness::assert {[harness::count {^Vref vref 0 0\.8$} $deck] == 1} "VREF changed"
    harness::assert {[harness::count {^\.ic} $deck] == 0} "an .ic was added"
}

harness::case "study takes VREF at 0.7 and 0.9 V and VOUT from 0 to 0.9 V" {
    foreach {vref vout} {0.7 0 0.9 0.9} {
        set target [file join [harness::folder study_ends_$vref] deck]
        startup_study::write $startup_study_tests::frame $target 0 6 -vout-start $vout -vref $vref
        harness::assert {[harness::count "^Vref vref 0 $vref\$" [harness::contents [file join $target run.sp]]] == 1} "VREF $vref not set"
    }
}

foreach {name arguments pattern} {
    vref_low {-vref 0.6999} {*-vref*0.7 to 0.9*}
    vref_high {-vref 0.9001} {*-vref*0.7 to 0.9*}
    vref_garbled {-vref 0.8O} {*-vref*}
    vref_nan {-vref NaN} {*-vref*}
    vout_nan {-vout-start nan} {*-vout-start*}
    vout_low {-vout-start -0.001} {*-vout-start*0 to 0.9*}
    vout_high {-vout-start 0.9001} {*-vout-start*0 to 0.9*}
    option_unknown {-vdd 1.8} {*unknown option '-vdd'*}
    option_no_value {-vref} {*has no value*}
    en_off_early {-en-off 0.2999 -en-on 1} {*-en-off*0.3 to stop_us*}
    en_off_late {-en-off 6.001 -en-on 7} {*-en-off*0.3 to stop_us*}
    en_off_garbled {-en-off 2.O -en-on 3} {*-en-off*}
    en_on_too_soon {-en-off 2 -en-on 2.0099} {*-en-on*after -en-off*}
    en_on_before_off {-en-off 3 -en-on 2} {*-en-on*after -en-off*}
    en_on_nan {-en-off 2 -en-on NaN} {*-en-on*}
    en_off_alone {-en-off 2} {*go together*}
    en_on_alone {-en-on 3} {*go together*}
} {
    harness::case "study refuses $name" [list apply {{name arguments pattern} {
        set target [file join [harness::folder study_$name] deck]
        harness::assert {[catch {startup_study::write $startup_study_tests::frame $target 0 6 {*}$arguments} message]} "it passed"
        harness::assert {[string match $pattern $message]} "message: $message"
        harness::assert {![file exists $target]} "a deck was left behind"
    }} $name $arguments $pattern]
}

harness::case "study fails to set VREF in a deck without the bench's VREF line" {
    set source [startup_study_tests::frame_with study_no_vref {}]
    set channel [open [file join $source run.sp] w]
    puts -nonewline $channel [string map {"Vref vref 0 0.8\n" ""} [harness::contents [file join $startup_study_tests::frame run.sp]]]
    close $channel
    harness::assert {[catch {startup_study::write $source [file join $source deck] 0 6 -vref 0.82} message]} "it passed"
    harness::assert {[string match {*holds 0 lines*} $message]} "message: $message"
    harness::assert {![file exists [file join $source deck]]} "a deck was left behind"
}

harness::case "study pulls EN low and raises it again" {
    set target [file join [harness::folder study_en_pulse] deck]
    startup_study::write $startup_study_tests::frame $target 0 14 -en-off 8 -en-on 9
    set deck [harness::contents [file join $target run.sp]]
    harness::assert {[harness::count {^Ven en 0 PWL\(0 0 200n 0 201n \{vdd\} 8000\.000n \{vdd\} 8001\.000n 0 9000\.000n 0 9001\.000n \{vdd\}\)$} $deck] == 1} "no EN pulse from 8 to 9 us"
    harness::assert {[harness::count {^Ven } $deck] == 1} "two EN sources"
}

harness::case "study takes EN low from 0.3 us, to the end of the run, and back 10 ns later" {
    foreach {name off on} {first 0.3 0.31 last 6 1000} {
        set target [file join [harness::folder study_en_$name] deck]
        startup_study::write $startup_study_tests::frame $target 0 6 -en-off $off -en-on $on
        set deck [harness::contents [file join $target run.sp]]
        harness::assert {[regexp -line {^Ven en 0 PWL\((.*)\)$} $deck - points]} "EN $off to $on not set"
        set times {}
        foreach {time level} [string map {n {}} $points] {
            lappend times $time
        }
        harness::assert {$times eq [lsort -real -unique $times] && [llength $times] == 7} "the times of EN $off to $on do not rise: $times"
    }
}


harness::case "study fails to pulse EN in a deck without the bench's EN line" {
    set source [startup_study_tests::frame_with study_no_en {}]
    set channel [open [file join $source run.sp] w]
    puts -nonewline $channel [string map {"Ven en 0 PWL(0 0 200n 0 201n {vdd})\n" ""} [harness::contents [file join $startup_study_tests::frame run.sp]]]
    close $channel
    harness::assert {[catch {startup_study::write $source [file join $source deck] 0 6 -en-off 2 -en-on 3} message]} "it passed"
    harness::assert {[string match {*holds 0 lines 'Ven*} $message]} "message: $message"
    harness::assert {![file exists [file join $source deck]]} "a deck was left behind"
}
