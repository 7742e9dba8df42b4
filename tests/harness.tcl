# TEST HARNESS

namespace eval harness {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable passed 0
    variable failed 0
    variable misses {}
    variable failures {}
    variable work {}
    variable counter 0
}

# Each test gets its own folder under build/tests.
proc harness::folder {name} {
    variable root
    variable counter
    incr counter
    set folder [file join $root build tests [format %03d_%s $counter $name]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs script inside Magic with monocap loaded, in folder. Returns a dict
# with the keys error (empty on success), result and output. A crash or a
# missing result line is returned as an error, never as a pass.
proc harness::magic {folder script} {
    variable root
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set channel [open [file join $folder case.tcl] w]
    puts $channel $script
    close $channel

    set wrapper [file join $folder run.tcl]
    set channel [open $wrapper w]
    puts $channel "if {\[catch {source [list [file join $root monocap.tcl]]} message\]} {"
    puts $channel "    puts \"HARNESS-ERROR \[list \$message\]\"; quit -noprompt"
    puts $channel "}"
    puts $channel "if {\[catch {source case.tcl} message\]} {"
    puts $channel "    puts \"HARNESS-ERROR \[list \$message\]\""
    puts $channel "} else {"
    puts $channel "    puts \"HARNESS-RESULT \[list \$message\]\""
    puts $channel "}"
    puts $channel "quit -noprompt"
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout 120 magic -dnull -noconsole -rcfile $rcfile run.tcl < /dev/null 2>@1
    } output]
    cd $here

    foreach line [split $output \n] {
        if {[string match "HARNESS-ERROR *" $line]} {
            return [dict create error [lindex [string range $line 14 end] 0] result {} output $output]
        }
        if {[string match "HARNESS-RESULT *" $line]} {
            return [dict create error {} result [lindex [string range $line 15 end] 0] output $output]
        }
    }
    return [dict create error "magic ended without a result (status $status)" result {} output $output]
}

# A case passes when body returns without error.
proc harness::case {name body {miss {}}} {
    variable passed
    variable failed
    variable misses
    variable failures
    if {[catch {uplevel #0 $body} message]} {
        if {$miss ne {}} {
            lappend misses "$name: $miss"
            puts "MISS  $name ($miss)"
        } else {
            incr failed
            lappend failures $name
            puts "FAIL  $name: $message"
        }
    } else {
        incr passed
        if {$miss ne {}} {
            puts "PASS  $name (listed as a miss, now passes: $miss)"
        } else {
            puts "PASS  $name"
        }
    }
}

proc harness::assert {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# The build must fail with a message that matches pattern, and leave no
# file behind in its folder but the wrapper.
proc harness::refuses {name script pattern} {
    set folder [folder $name]
    set outcome [magic $folder $script]
    set message [dict get $outcome error]
    if {$message eq {}} {
        error "expected a refusal matching '$pattern', but the build passed"
    }
    if {![string match -nocase $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
    set left {}
    foreach file [glob -nocomplain -tails -directory $folder *] {
        if {$file ni {run.tcl case.tcl}} {
            lappend left $file
        }
    }
    if {[llength $left] > 0} {
        error "refusal left files behind: $left"
    }
    return $message
}

# Puts the path of a file of tests/cases in place of @CASE@ in script.
proc harness::with_case {file script} {
    variable root
    set path [file join $root tests cases $file]
    if {![file isfile $path]} {
        error "no test case file $path"
    }
    return [string map [list @CASE@ [list $path]] $script]
}

proc harness::contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of text that match pattern.
proc harness::count {pattern text} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

proc harness::builds {name script} {
    set folder [folder $name]
    set outcome [magic $folder $script]
    if {[dict get $outcome error] ne {}} {
        error "build failed: [dict get $outcome error]"
    }
    return $folder
}

# Runs benches/BENCH in its own folder with header lines (stand-ins,
# models, parameters) after its title, and returns the figures it printed
# as a dict of name and list of values, with the log and the exit status.
# files are copied beside the deck, and init, if given, is its .spiceinit.
proc harness::bench {name bench header {files {}} {init {}}} {
    variable root
    set folder [folder $name]
    foreach file $files {
        file copy $file $folder
    }
    set lines [split [contents [file join $root benches $bench]] \n]
    set channel [open [file join $folder run.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel [join $header \n]
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    if {$init ne {}} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel $init
        close $channel
    }

    set here [pwd]
    cd $folder
    set status [catch {exec timeout 120 ngspice -b run.sp 2>@1} log]
    cd $here
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [dict create figures $figures log $log status $status]
}

# Header lines for a bench: the stand-in cell of tests/cases, if any, VDD
# at 1.8 V and the given parameters.
proc harness::stand_in {stand_in {parameters {}}} {
    variable root
    set header {}
    if {$stand_in ne {}} {
        lappend header ".include [file join $root tests cases $stand_in]"
    }
    lappend header ".param vdd=1.8"
    dict for {parameter value} $parameters {
        lappend header ".param $parameter=$value"
    }
    return $header
}

# Every value printed under name lies within tolerance of expected.
proc harness::near {figures name expected tolerance} {
    assert {[dict exists $figures $name]} "$name was not printed"
    foreach value [dict get $figures $name] {
        assert {abs($value - $expected) <= $tolerance} "$name = $value, expected $expected within $tolerance"
    }
}

# Runs a command line as a user does, with its own time-out in seconds,
# and returns a dict of status (the exit code) and output (stdout and
# stderr). A command that cannot be started or is killed is an error.
# Tcl appends its own line to the output of a program that exits
# non-zero, and that line is dropped.
proc harness::program {seconds command} {
    set status [catch {exec timeout $seconds {*}$command 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[file tail [lindex $command 0]] did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [dict create status $status output $output]
}

# The outcome of harness::program passed, and its output.
proc harness::program_passes {outcome} {
    assert {[dict get $outcome status] == 0} "exit [dict get $outcome status]: [dict get $outcome output]"
    return [dict get $outcome output]
}

# The outcome of harness::program failed with output matching pattern.
proc harness::program_fails {outcome pattern} {
    assert {[dict get $outcome status] != 0} "passed where it must fail: [dict get $outcome output]"
    assert {[string match -nocase $pattern [dict get $outcome output]]} \
        "message does not match '$pattern': [dict get $outcome output]"
}

# One value lies within tolerance of expected.
proc harness::near_value {value expected tolerance what} {
    assert {abs($value - $expected) <= $tolerance} "$what = $value, expected $expected"
}
