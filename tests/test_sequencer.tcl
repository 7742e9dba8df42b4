namespace eval sequencer_tests {}

# BUILD
harness::case "sequencer builds with its ports and flip-flops" {
    set folder [harness::builds seq "monocap::sequencer seq"]
    foreach file {seq.mag seq.spice} {
        harness::assert {[file isfile [file join $folder $file]]} "$file was not written"
    }
    set netlist [harness::contents [file join $folder seq.spice]]
    set ports {VOP1 VOP2 STROBE EN}
    for {set slice 0} {$slice < 16} {incr slice} {
        lappend ports PH$slice
    }
    harness::assert {[regexp -line "^.subckt seq [join $ports] VIN VSS\$" $netlist]} "the ports are not VOP1 VOP2 STROBE EN PH0..PH15 VIN VSS"
    harness::assert {[harness::count { VIN VSS vdffr$} $netlist] == 23} "other than 23 flip-flops (16 phase bits, 4 pointer bits, 3 counter bits)"
    harness::assert {[harness::count {^X\S+ \S+ clk rb \S+ \S+ VIN VSS vdffr$} $netlist] == 23} "a flip-flop misses the clock or the clear"
    set layout [harness::contents [file join $folder seq.mag]]
    harness::assert {[harness::count {^use vdffr +X} $layout] == 23} "the layout does not place 23 vdffr"
    foreach net {pq0 pq3 cq2 force clk} {
        harness::assert {[harness::count "rlabel metal3 \[-0-9 \]+ $net$" $layout] >= 1} "no label $net"
    }
}

# Each phase flip-flop drives its port and takes its input from its own
# multiplexer; slice 0 toggles on pointer 15 and on pointer 14 with three.
harness::case "sequencer wires each slice to its pointer decode" {
    set folder [harness::builds seq_wires "monocap::sequencer seq"]
    set netlist [harness::contents [file join $folder seq.spice]]
    foreach line {
        {Xph0 phd0 clk rb phq0 phqb0 VIN VSS vdffr}
        {Xm0 phq0 phqb0 tn0 phd0 VIN VSS vmuxi}
        {Xb0 phq0 phb0 VIN VSS vinv}
        {Xo0 phb0 PH0 VIN VSS vdrv}
        {Xe0 d0 d15 ne0 VIN VSS vnor2}
        {Xu0 go3 d14 threeb0 VIN VSS vnand2}
        {Xd13 lon1 hin3 d13 VIN VSS vnor2}
        {Xf1 cq2 force VIN VSS vinv}
        {Xg1 VOP2 force go3b VIN VSS vnor2}
        {Xen2 enb rb VIN VSS vdrv}
        {Xsl1 STROBE slb sl VIN VSS vnand2}
        {Xsl2 sl clr slb VIN VSS vnand2}
        {Xsl3 STROBE sl arm VIN VSS vnand2}
        {Xst1 arm armd VIN VSS vdly}
        {Xst2 armd clr VIN VSS vdly}
        {Xst4 slb clkb VIN VSS vinv}
    } {
        harness::assert {[regexp -line "^$line\$" $netlist]} "no line '$line'"
    }
}

# OPTIONS
harness::case "sequencer refuses an option" {
    harness::refuses seq_option "monocap::sequencer seq -slices 8" {*unknown option '-slices', the command takes none*}
}

harness::case "sequencer refuses a missing name" {
    harness::refuses seq_name "monocap::sequencer" {*missing NAME*}
}
