namespace eval phase_driver_tests {}

proc phase_driver_tests::refused {name arguments pattern} {
    harness::refuses $name "monocap::phase_driver $arguments" $pattern
}

# BUILD
harness::case "phase driver builds with its ports and instances" {
    set folder [harness::builds pdrv "monocap::phase_driver pdrv"]
    foreach file {pdrv.mag pdrv.spice} {
        harness::assert {[file isfile [file join $folder $file]]} "$file was not written"
    }
    set netlist [harness::contents [file join $folder pdrv.spice]]
    harness::assert {[regexp -line {^.subckt pdrv PHASE G1 G2 G3 G4 VIN VSS$} $netlist]} \
        "the ports are not PHASE G1 G2 G3 G4 VIN VSS"
    foreach {leaf count} {vinv 4 vnor2 2 vdly 2 vdrv 4} {
        harness::assert {[harness::count " VIN VSS $leaf$" $netlist] == $count} "the driver has other than $count $leaf"
    }
    harness::assert {[harness::count {^X} $netlist] == 12} "the driver has other than twelve instances"
    set layout [harness::contents [file join $folder pdrv.mag]]
    harness::assert {[harness::count {^use vdrv +X} $layout] == 4} "the layout does not place four vdrv"
}

harness::case "each NOR waits for the delayed other phase" {
    set folder [harness::builds pdrv_loop "monocap::phase_driver pdrv"]
    set netlist [harness::contents [file join $folder pdrv.spice]]
    foreach line {
        {Xi PHASE phaseb VIN VSS vinv}
        {Xn1 phaseb d2 p1 VIN VSS vnor2}
        {Xn2 PHASE d1 p2 VIN VSS vnor2}
        {Xd1 p1 d1 VIN VSS vdly}
        {Xd2 p2 d2 VIN VSS vdly}
    } {
        harness::assert {[regexp -line "^$line\$" $netlist]} "no line '$line'"
    }
}

# G1 is low in phase 1, the other three gates high in their own phase.
harness::case "every gate has its own driver of the right sense" {
    set folder [harness::builds pdrv_gates "monocap::phase_driver pdrv"]
    set netlist [harness::contents [file join $folder pdrv.spice]]
    foreach line {
        {Xg1 p1 G1 VIN VSS vdrv}
        {Xb1 p1 p1b VIN VSS vinv}
        {Xg2 p1b G2 VIN VSS vdrv}
        {Xb3 p2 p2b3 VIN VSS vinv}
        {Xg3 p2b3 G3 VIN VSS vdrv}
        {Xb4 p2 p2b4 VIN VSS vinv}
        {Xg4 p2b4 G4 VIN VSS vdrv}
    } {
        harness::assert {[regexp -line "^$line\$" $netlist]} "no line '$line'"
    }
    foreach gate {G1 G2 G3 G4} {
        harness::assert {[harness::count "^X.* $gate " $netlist] == 1} "$gate is on other than its one driver"
    }
}

harness::case "ports are labelled on metal in order" {
    set folder [harness::builds pdrv_ports "monocap::phase_driver pdrv"]
    set layout [harness::contents [file join $folder pdrv.mag]]
    set index 0
    foreach {port layer} {PHASE metal2 G1 metal2 G2 metal2 G3 metal2 G4 metal2 VIN metal1 VSS metal1} {
        incr index
        harness::assert {[regexp "rlabel $layer \[^\\n\]* $port\nport $index " $layout]} "$port is not port $index on $layer"
    }
}

harness::case "extracted driver joins each gate to its driver" {
    set folder [harness::builds pdrv_extracted {
        monocap::phase_driver pdrv
        extract path [pwd]
        extract all
        ext2spice lvs
        ext2spice -o extracted.spice
    }]
    set netlist [harness::contents [file join $folder extracted.spice]]
    harness::assert {[regexp -line {^.subckt pdrv PHASE G1 G2 G3 G4 VIN VSS$} $netlist]} "the extracted ports differ"
    harness::assert {[regexp -line {^XXi PHASE \S+ VIN VSS vinv$} $netlist]} "PHASE does not reach the input inverter"
    harness::assert {[regexp -line {^XXn2 PHASE \S+ \S+ VIN VSS vnor2$} $netlist]} "PHASE does not reach the phase 2 NOR"
    foreach gate {1 2 3 4} {
        harness::assert {[regexp -line "^XXg$gate \\S+ G$gate VIN VSS vdrv\$" $netlist]} "G$gate is not driven by Xg$gate"
    }
    harness::assert {[harness::count {^XX} $netlist] == 12} "the extracted driver is not twelve instances"
}

# ARGUMENTS
harness::case "phase driver option refused" {
    phase_driver_tests::refused option "p -segments 2" "*unknown option '-segments'*"
}
harness::case "phase driver without a name refused" {
    phase_driver_tests::refused no_name "" "*missing NAME*"
}
harness::case "phase driver bad name refused" {
    phase_driver_tests::refused bad_name "2pdrv" "*NAME must start with a letter*"
}
harness::case "phase driver name of a leaf refused" {
    phase_driver_tests::refused leaf_name "vdrv" "*NAME 'vdrv' is a leaf cell*"
}

# LEAVES
harness::case "phase driver without its leaves refused" {
    harness::refuses missing_leaf {
        path search [lsearch -all -inline -not -exact [path search] $monocap::leaves]
        monocap::phase_driver p
    } "*leaf cell vinv not found*no vinv.mag*"
}

harness::case "phase driver with a garbled delay element refused" {
    harness::refuses garbled_leaf [harness::with_case not_a_layout.mag {
        file copy @CASE@ vdly.mag
        set failed [catch {monocap::phase_driver p} message]
        file delete vdly.mag
        if {$failed} {
            error $message
        }
    }] "*leaf cell vdly loaded empty*damaged*"
}

# A driver leaf that is taller than the row would break the rails.
harness::case "phase driver with a leaf off the row height refused" {
    harness::refuses tall_leaf {
        set channel [open [file join $monocap::leaves vdrv.mag]]
        set text [read $channel]
        close $channel
        regsub {<< nwell >>\n} $text "<< nwell >>\nrect 0 800 368 880\n" text
        set channel [open vdrv.mag w]
        puts -nonewline $channel $text
        close $channel
        set failed [catch {monocap::phase_driver p} message]
        file delete vdrv.mag
        if {$failed} {
            error $message
        }
    } "*leaf cell vdrv is 4.40 um tall, the row needs 4.00 um"
}
