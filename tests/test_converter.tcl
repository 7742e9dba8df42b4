namespace eval converter_tests {}

# BUILD
harness::case "build sc2to1 places sixteen slices, the comparator, the sequencer and the output capacitor" {
    set folder [harness::builds sc2to1 "monocap::build sc2to1"]
    foreach cell {sc2to1 sc2to1_cout slice comparator sequencer} {
        harness::assert {[file isfile [file join $folder $cell.mag]]} "$cell.mag was not written"
    }
    set netlist [harness::contents [file join $folder sc2to1.spice]]
    harness::assert {[regexp -line {^.subckt sc2to1 VIN VREF CLK EN VOUT VSS$} $netlist]} "the ports are not VIN VREF CLK EN VOUT VSS"
    harness::assert {[harness::count {^Xs\d+ ph\d+ VIN VOUT VSS slice$} $netlist] == 16} "other than 16 slices"
    for {set k 0} {$k < 16} {incr k} {
        harness::assert {[regexp -line "^Xs$k ph$k VIN VOUT VSS slice\$" $netlist]} "slice $k is not on phase bit $k"
    }
    foreach line {
        "Xcomp CLK VREF VOUT VIN VSS vop1 vop2 rescue strobe comparator"
        "Xseq vop1 vop2 strobe EN ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 VIN VSS sequencer"
        "Xcout VOUT VSS sc2to1_cout"
    } {
        harness::assert {[regexp -line "^$line\$" $netlist]} "no line '$line'"
    }
    set cap [harness::contents [file join $folder sc2to1_cout.spice]]
    harness::assert {[harness::count {^X\S+ TOP BOT mim_out_50$} $cap] == 24} "the output capacitor is not 24 units"
    set layout [harness::contents [file join $folder sc2to1.mag]]
    harness::assert {[harness::count {^use slice +Xs} $layout] == 16} "the layout does not place 16 slices"
    set index 0
    foreach port {VIN VREF CLK EN VOUT VSS} {
        incr index
        harness::assert {[regexp "rlabel metal\\d \[^\\n\]* $port\nport $index " $layout]} "$port is not port $index"
    }
    foreach net {vop1 vop2 strobe} {
        harness::assert {[harness::count "rlabel metal3 \[-0-9 \]+ $net$" $layout] >= 1} "no label $net"
    }
}

# ARGUMENTS
harness::case "build refuses another design" {
    harness::refuses build_other "monocap::build sc3to1" {*no design 'sc3to1', the library builds sc2to1*}
}

harness::case "build refuses a missing or extra argument" {
    harness::refuses build_none "monocap::build" {*give one design, sc2to1*}
    harness::refuses build_extra "monocap::build sc2to1 -rows 4" {*give one design, sc2to1*}
}
