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
