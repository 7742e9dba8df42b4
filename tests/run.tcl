#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and ends with the count line.

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set selected [lrange $argv 0 end]
foreach file [lsort [glob -directory [file join $harness::root tests] test_*.tcl]] {
    if {[llength $selected] > 0 && [file rootname [file tail $file]] ni $selected} {
        continue
    }
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        incr harness::failed
        puts "FAIL  [file tail $file] did not load: $message"
    }
}

if {[llength $harness::misses] > 0} {
    puts "listed misses ([llength $harness::misses]), which do not fail the run:"
    foreach miss $harness::misses {
        puts "  $miss"
    }
}
puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0 || $harness::passed == 0}]
