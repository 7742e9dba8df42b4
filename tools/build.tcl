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
    monocap::mim_array cfly -rows 4 -cols 5 -unit 50 -dummies 1

    # SWITCH BANKS
    monocap::switch_bank sw_top -segments 4 -w 4.0 -l 0.15 -type nfet_01v8
    monocap::switch_bank sw_vin -segments 4 -w 6.0 -l 0.15 -type pfet_01v8_hvt

    # POWER SLICE
    monocap::phase_driver pdrv
    # widths from tools/sizing.tcl with margin on the phase-1 path (doc/power_stage.rst)
    monocap::slice slice -rows 4 -cols 5 -w1 6.0 -w2 8.0 -w3 8.0 -w4 4.0

    # SEQUENCER
    monocap::sequencer sequencer

    # CONVERTER
    # rebuilds slice, comparator and sequencer with the release sizes, the same as above
    monocap::build sc2to1

    # GDS
    file mkdir ../gds
    foreach cell {sinv mim_unit_10 mim_dummy_10 pring_h pring_v pring_c rinv dpin rarbn lshift vinv vnand2 vmuxi vlatch vpulse clkbuf vnor2 vdly vdrv swn swp dl32 dlpair comparator_pair comparator cfly_demo sw_top sw_vin mim_stack_50 mim_stack_dummy_50 cfly pdrv slice vdffr sequencer mim_out_50 mim_out_dummy_50 sc2to1_cout sc2to1} {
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
