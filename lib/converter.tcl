# CONVERTER TOP

namespace eval monocap {

    # Drawn sizes in um.
    variable converter_sizes {
        column_channel 48.0
        column_gap 8.0
        row_gap 2.0
        phase_first 2.0
        phase_pitch 1.0
        phase_width 0.4
        vss_strap 12.0
        vout_strap 22.0
        vin_strap 32.0
        strap_width 8.0
        port_first 42.0
        port_pitch 2.0
        sequencer_x 50.0
        block_gap 10.0
        channel_lift 1.5
        bus_height 4.0
        bus_gap 2.0
        array_lift 2.0
        cap_gap 10.0
        cap_stub 4.0
        via3 1.18
        label 0.4
    }

    # Slices in each of the two columns; slice k sits in column k / 8,
    # row k % 8.
    variable converter_rows 8

    # Output capacitor: rows and columns of mim_out_50 units inside a ring
    # of dummies, 106.7 pF at tt with the kit's figure of 4.45 pF a unit.
    variable converter_cap {rows 4 cols 6}

    proc converter_size {key} {
        variable converter_sizes
        return [expr {round([dict get $converter_sizes $key] * 200)}]
    }

    proc build {args} {
        set command monocap::build
        if {[llength $args] != 1} {
            error "$command: give one design, sc2to1"
        }
        set name [lindex $args 0]
        if {$name ne "sc2to1"} {
            error "$command: no design '$name', the library builds sc2to1"
        }
        check_cell_name $command $name

        # The parts keep the names that the benches and the rest of the
        # flow use, so a build of sc2to1 rebuilds slice, comparator and
        # sequencer with the release sizes.
        variable converter_cap
        set cap ${name}_cout
        check_cell_name $command $cap
        if {[catch {
            slice slice -rows 4 -cols 5 -w1 6.0 -w2 8.0 -w3 8.0 -w4 4.0
            comparator comparator
            sequencer sequencer
            mim_array $cap -rows [dict get $converter_cap rows] -cols [dict get $converter_cap cols] -unit out50 -dummies 1

            set outlines [dict create]
            dict set outlines slice [check_leaf $command slice {PHASE VIN VOUT VSS}]
            dict set outlines comp [check_leaf $command comparator [comparator_ports]]
            dict set outlines seq [check_leaf $command sequencer [sequencer_ports]]
            dict set outlines cout [check_leaf $command $cap {TOP BOT}]

            build_cell $name {
                draw_converter $command $name $outlines
                write_netlist $name [converter_ports] [converter_body $name] [converter_notes]
            }
        } message result]} {
            discard_cell $cap
            return -options $result $message
        }
        return $name
    }

    proc converter_ports {} {
        return {VIN VREF CLK EN VOUT VSS}
    }

    proc converter_notes {} {
        variable converter_cap
        return [list \
            "16 slices of 4 x 5 mim_stack_50 with S1 6 um, S2 8 um, S3 8 um, S4 4 um" \
            "output capacitor [dict get $converter_cap rows] x [dict get $converter_cap cols] mim_out_50 with a ring of dummies" \
            "RESCUE of the comparator is left open; VOP1 and VOP2 already carry it"]
    }

    proc converter_body {name} {
        variable converter_rows
        set phases {}
        for {set slice 0} {$slice < 2 * $converter_rows} {incr slice} {
            lappend phases ph$slice
        }
        set lines [list \
            "Xcomp CLK VREF VOUT VIN VSS vop1 vop2 rescue strobe comparator" \
            "Xseq vop1 vop2 strobe EN [join $phases] VIN VSS sequencer"]
        for {set slice 0} {$slice < 2 * $converter_rows} {incr slice} {
            lappend lines "Xs$slice ph$slice VIN VOUT VSS slice"
        }
        lappend lines "Xcout VOUT VSS ${name}_cout"
        return $lines
    }

    # Returns the centre of a port box of an outline placed at x y.
    proc placed_pin {outline port x y} {
        lassign [dict get $outline $port] left bottom right top
        return [list [expr {$x + ($left + $right) / 2 - [dict get $outline left]}] \
            [expr {$y + ($bottom + $top) / 2 - [dict get $outline bottom]}] \
            [expr {$x + $right - [dict get $outline left]}] [expr {$y + $top - [dict get $outline bottom]}]]
    }

    proc outline_size {outline} {
        return [list [expr {[dict get $outline right] - [dict get $outline left]}] \
            [expr {[dict get $outline top] - [dict get $outline bottom]}]]
    }

    # The floorplan, from the bottom: the sequencer and, at its right, the
    # comparator; one routing channel over both; three metal5 buses; then
    # two columns of eight slices, each column with a channel on its left
    # for the phase lines and the VSS, VOUT and VIN straps; and the output
    # capacitor over the left column. The comparator sits under the far
    # side of the right column's flying capacitors, so its delay-line pair
    # is more than 250 um from every switch bank and phase driver, which
    # lie at the left edge of each slice.
    proc draw_converter {command name outlines} {
        variable converter_rows
        set slice [dict get $outlines slice]
        set comp [dict get $outlines comp]
        set seq [dict get $outlines seq]
        set cout [dict get $outlines cout]
        lassign [outline_size $slice] slice_width slice_height
        lassign [outline_size $comp] comp_width comp_height
        lassign [outline_size $seq] seq_width seq_height
        lassign [outline_size $cout] cout_width cout_height

        set channel [converter_size column_channel]
        set column_x [list 0 [expr {$channel + $slice_width + [converter_size column_gap]}]]
        set straps [dict create \
            VSS [converter_size vss_strap] VOUT [converter_size vout_strap] VIN [converter_size vin_strap]]
        set strap_half [expr {[converter_size strap_width] / 2}]

        # BOTTOM ROW
        set seq_x [converter_size sequencer_x]
        set comp_x [expr {$seq_x + $seq_width + [converter_size block_gap]}]
        place_cell sequencer $seq_x 0 Xseq
        place_cell comparator $comp_x 0 Xcomp

        # PHASE LINES
        # Slice k's line runs in its column's channel at phase_first plus
        # (k % 8) pitches.
        set phase_lines {}
        for {set k 0} {$k < 2 * $converter_rows} {incr k} {
            set x [expr {[lindex $column_x [expr {$k / $converter_rows}]] + [converter_size phase_first] + ($k % $converter_rows) * [converter_size phase_pitch]}]
            lappend phase_lines $x
        }

        # BOTTOM CHANNEL
        set below {}
        set channel_y [expr {max($seq_height, $comp_height) + [converter_size channel_lift]}]
        foreach port [sequencer_ports] {
            if {$port in {VIN VSS}} {
                continue
            }
            lassign [placed_pin $seq $port $seq_x 0] x - - top
            set net [expr {[string match PH* $port] ? "ph[string range $port 2 end]" : [string tolower $port]}]
            if {$port eq "EN"} {
                set net EN
            }
            lappend below [list $net $x $top below]
        }
        foreach port {CLK VREF VOUT VIN VSS VOP1 VOP2 STROBE} {
            lassign [placed_pin $comp $port $comp_x 0] x - - top
            set net [expr {$port in {VOP1 VOP2 STROBE} ? [string tolower $port] : $port}]
            lappend below [list $net $x $top below]
        }
        set above {}
        set k 0
        foreach x $phase_lines {
            lappend above [list ph$k $x 0 above]
            incr k
        }
        set right_x [lindex $column_x 1]
        foreach net {VSS VOUT VIN} {
            lappend above [list $net [expr {$right_x + [dict get $straps $net] + $strap_half}] 0 above]
        }
        set index 0
        foreach net {CLK VREF EN} {
            lappend above [list $net [expr {[converter_size port_first] + $index * [converter_size port_pitch]}] 0 above]
            incr index
        }
        lassign [plan_channel $command "the channel over the sequencer and comparator" [concat $below $above]] height tracks
        set channel_top [expr {$channel_y + $height}]
        set above [lmap terminal $above {lreplace $terminal 2 2 $channel_top}]
        draw_channel [concat $below $above] $tracks $channel_y {vop1 vop2 strobe}
        # The stacks to the right column's straps sit a micron over the
        # channel, clear of its top track.
        set lift 200
        foreach terminal $above {
            lassign $terminal net x
            if {$net in {VSS VOUT VIN}} {
                paint_box metal2 [expr {$x - [route_size drop_half]}] $channel_top [expr {$x + [route_size drop_half]}] [expr {$channel_top + $lift}]
                strap_stack $x [expr {$channel_top + $lift}] metal2
            }
        }

        # BUSES
        # VSS, VOUT and VIN on metal5 join the straps of both columns.
        set bus [converter_size bus_height]
        set gap [converter_size bus_gap]
        set bus_y [dict create]
        set y [expr {$channel_top + $gap}]
        foreach net {VSS VOUT VIN} {
            dict set bus_y $net $y
            incr y [expr {$bus + $gap}]
        }
        set array_y [expr {$y + [converter_size array_lift]}]
        set right_end [expr {$right_x + [dict get $straps VIN] + 2 * $strap_half}]
        dict for {net y} $bus_y {
            paint_box metal5 [dict get $straps VSS] $y $right_end [expr {$y + $bus}]
            foreach cx $column_x {
                via4_stack [expr {$cx + [dict get $straps $net] + $strap_half}] [expr {$y + $bus / 2}]
            }
        }

        # SLICES
        set pitch [expr {$slice_height + [converter_size row_gap]}]
        set phase_half [expr {[converter_size phase_width] / 2}]
        set slice_pins [dict create]
        foreach port {VSS VOUT VIN} {
            lassign [dict get $slice $port] - bottom - top
            dict set slice_pins $port [list [expr {$bottom - [dict get $slice bottom]}] [expr {$top - [dict get $slice bottom]}]]
        }
        lassign [placed_pin $slice PHASE 0 0] - phase_y
        for {set k 0} {$k < 2 * $converter_rows} {incr k} {
            set cx [lindex $column_x [expr {$k / $converter_rows}]]
            set sx [expr {$cx + $channel}]
            set sy [expr {$array_y + ($k % $converter_rows) * $pitch}]
            place_cell slice $sx $sy Xs$k

            # phase line: metal3 from the slice edge, metal2 down the channel
            set lx [lindex $phase_lines $k]
            set py [expr {$sy + $phase_y}]
            set trunk [route_size trunk_half]
            paint_box metal3 [expr {$lx - $trunk}] [expr {$py - $trunk}] $sx [expr {$py + $trunk}]
            via2_pad $lx $py
            paint_box metal2 [expr {$lx - $phase_half}] $channel_top [expr {$lx + $phase_half}] $py

            # supplies: metal5 from each bus of the slice to its strap
            foreach net {VSS VOUT VIN} {
                lassign [dict get $slice_pins $net] low high
                set strap_x [expr {$cx + [dict get $straps $net] + $strap_half}]
                paint_box metal5 [expr {$strap_x - $strap_half}] [expr {$sy + $low}] $sx [expr {$sy + $high}]
                via4_stack $strap_x [expr {$sy + ($low + $high) / 2}]
            }
        }
        set array_top [expr {$array_y + $converter_rows * $pitch - [converter_size row_gap]}]

        # OUTPUT CAPACITOR
        # Over the left column, TOP on its metal5 spine from the VOUT
        # strap, BOT on its metal3 plate from the VSS strap.
        set cap_x $channel
        set cap_y [expr {$array_top + [converter_size cap_gap]}]
        place_cell ${name}_cout $cap_x $cap_y Xcout
        set stub [converter_size cap_stub]
        set middle [expr {$cap_y + $cout_height / 2}]
        set vout_x [expr {[dict get $straps VOUT] + $strap_half}]
        paint_box metal5 [expr {$vout_x - $strap_half}] [expr {$middle - $stub / 2}] [expr {$cap_x + $stub}] [expr {$middle + $stub / 2}]
        via4_stack $vout_x $middle
        set low [expr {$cap_y + $cout_height / 4}]
        set vss_x [expr {[dict get $straps VSS] + $strap_half}]
        paint_box metal3 [expr {$vss_x - $strap_half}] [expr {$low - $stub / 2}] [expr {$cap_x + $stub}] [expr {$low + $stub / 2}]
        set cut [expr {[converter_size via3] / 2}]
        paint_box via3 [expr {$vss_x - $cut}] [expr {$low - $cut}] [expr {$vss_x + $cut}] [expr {$low + $cut}]
        set top [expr {$cap_y + $cout_height}]

        # STRAPS
        # The left column's straps reach down to the sequencer's rails.
        foreach cx $column_x bottom [list 0 $channel_top] end [list $top $array_top] {
            dict for {net x} $straps {
                paint_box metal4 [expr {$cx + $x}] $bottom [expr {$cx + $x + 2 * $strap_half}] $end
            }
        }
        foreach {net port} {VIN VIN VSS VSS} {
            lassign [dict get $seq $port] - low - high
            set strap_x [expr {[dict get $straps $net] + $strap_half}]
            paint_box metal1 [expr {$strap_x - 100}] $low [expr {$seq_x + 100}] $high
            strap_stack $strap_x [expr {($low + $high) / 2}] metal1
        }

        # PORTS
        set size [converter_size label]
        set index 0
        foreach net {VIN VREF CLK EN VOUT VSS} {
            incr index
            if {$net in {VIN VOUT VSS}} {
                set x [dict get $straps $net]
                box values ${x}i 0i [expr {$x + 2 * $strap_half}]i ${size}i
                label $net c metal4
                set use [expr {$net eq "VSS" ? "ground" : "power"}]
                port make $index
                port $net class [expr {$net eq "VOUT" ? "output" : "inout"}]
                port $net use $use
            } else {
                set x [lindex [lsearch -inline -index 0 $above $net] 1]
                box values [expr {$x - $phase_half}]i [expr {$channel_top - $size}]i [expr {$x + $phase_half}]i ${channel_top}i
                label $net c metal2
                port make $index
                port $net class input
                port $net use signal
            }
        }
        select clear
    }
}
