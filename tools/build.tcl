# Builds every tiled cell into build/mag and writes GDS of every cell into build/gds.
# Run from build/mag by make gds.

source [file join [file dirname [file dirname [file normalize [info script]]]] monocap.tcl]

set failed 0
if {[catch {
    # COMPARATOR
    monocap::delay_line dl32 -stages 32 -stack 2 -tap 24
    monocap::pair dlpair -style interdigitated -guard pring
    monocap::comparator comparator

    # CAPACITORS
    monocap::mim_array cfly_demo -rows 6 -cols 6 -unit 10 -dummies 1

    # GDS
    file mkdir ../gds
    foreach cell {sinv mim_unit_10 mim_dummy_10 pring_h pring_v pring_c rinv dpin rarbn lshift vinv vnand2 vmuxi vlatch vpulse clkbuf dl32 dlpair comparator_pair comparator cfly_demo} {
        load $cell
        gds write ../gds/$cell.gds
        if {![file exists ../gds/$cell.gds]} {
            error "no GDS written for $cell"
        }
    }
} message]} {
    puts stderr "build: $message"
    set failed 1
}

# magic exits 0 whatever the script did, so the result goes to a file that make checks
set channel [open build.status w]
puts $channel [expr {$failed ? "FAIL" : "PASS"}]
close $channel
quit -noprompt
