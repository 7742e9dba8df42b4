namespace eval slice_tests {}

proc slice_tests::refused {name arguments pattern} {
    harness::refuses $name "monocap::slice $arguments" $pattern
}

# BUILD
harness::case "slice builds with its parts" {
    set folder [harness::builds piece "monocap::slice piece -rows 1 -cols 2 -w1 6.0 -w2 8.0 -w3 8.0 -w4 4.0"]
    foreach part {piece piece_s1 piece_s2 piece_s3 piece_s4 piece_cfly piece_pdrv} {
        foreach file [list $part.mag $part.spice] {
            harness::assert {[file isfile [file join $folder $file]]} "$file was not written"
        }
    }
    set netlist [harness::contents [file join $folder piece.spice]]
    harness::assert {[regexp -line {^.subckt piece PHASE VIN VOUT VSS$} $netlist]} "the ports are not PHASE VIN VOUT VSS"
    foreach line {
        "Xdrv PHASE g1 g2 g3 g4 VIN VSS piece_pdrv"
        "Xs1 VIN VIN g1 top piece_s1"
        "Xs2 VOUT VSS g2 bot piece_s2"
        "Xs3 VOUT VSS g3 top piece_s3"
        "Xs4 VSS VSS g4 bot piece_s4"
        "Xcap top bot piece_cfly"
    } {
        harness::assert {[harness::count "^[string map {. \\.} $line]$" $netlist] == 1} "the netlist lacks '$line'"
    }
    harness::assert {[harness::count "^X" $netlist] == 6} "the netlist holds other than six instances"
    set s1 [harness::contents [file join $folder piece_s1.spice]]
    harness::assert {[harness::count "^X\\S+ D0 G0 RAIL BODY swp$" $s1] == 3} "S1 is not three swp units"
    set s4 [harness::contents [file join $folder piece_s4.spice]]
    harness::assert {[harness::count "^X\\S+ D0 G0 RAIL BODY swn$" $s4] == 2} "S4 is not two swn units"
    set cap [harness::contents [file join $folder piece_cfly.spice]]
    harness::assert {[harness::count "^X\\S+ TOP BOT mim_stack_50$" $cap] == 2} "the capacitor is not two units"
}

# The benches probe the gates and the plates by these labels.
harness::case "slice labels its inner nets" {
    set folder [harness::builds labels "monocap::slice labels -rows 1 -cols 1"]
    set layout [harness::contents [file join $folder labels.mag]]
    foreach net {g1 g2 g3 g4 top bot} {
        harness::assert {[harness::count "rlabel metal\\d \[-0-9 \]+ $net$" $layout] >= 1} "no label $net"
    }
    foreach {port index} {PHASE 1 VIN 2 VOUT 3 VSS 4} {
        harness::assert {[regexp "rlabel metal\\d \[-0-9 \]+ $port\nport $index " $layout]} "$port is not port $index"
    }
}

# OPTIONS
foreach {option value shown} {-w1 3.0 3.0 -w2 34.0 34.0 -w4 1.0 1.0} {
    harness::case "$option $value refused" [list slice_tests::refused w_[string map {- {} . _} $option$value] \
        "s $option $value" "*$option must be a length in um from 2.0 to 32.0 in steps of 2.0, got $shown"]
}
harness::case "w3 garbled refused" {
    slice_tests::refused w3_garbled "s -w3 six" "*-w3 must be a length in um*got 'six'"
}
harness::case "rows 0 refused" {
    slice_tests::refused rows_0 "s -rows 0" "*-rows must be an integer from 1 to 16, got 0"
}
harness::case "cols 17 refused" {
    slice_tests::refused cols_17 "s -cols 17" "*-cols must be an integer from 1 to 16, got 17"
}
harness::case "missing NAME refused" {
    slice_tests::refused no_name "" "*missing NAME*"
}

# A damaged vdly.mag in the case folder stops the phase driver after the
# banks and the capacitor are built, and none of them may stay.
harness::case "a failed part leaves no parts" {
    harness::refuses failed_part [harness::with_case not_a_layout.mag {
        file copy @CASE@ vdly.mag
        set failed [catch {monocap::slice gone -rows 1 -cols 1} message]
        file delete vdly.mag
        if {$failed} {
            error $message
        }
    }] "*leaf cell vdly loaded empty*damaged*"
}
