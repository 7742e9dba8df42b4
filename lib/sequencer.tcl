# SEQUENCER OF THE POWER STAGE

namespace eval monocap {

    # The pointer has four bits, so the sequencer serves sixteen slices.
    variable sequencer_slices 16

    proc sequencer {args} {
        set command monocap::sequencer
        set options [parse_options $command {} $args]
        set name [dict get $options name]

        set row [sequencer_row]
        lassign [row_leaves $command $row] outlines height
        set inputs [lsearch -all -inline -not -glob [sequencer_ports] PH*]
        build_cell $name {
            draw_row_cell $command $row $outlines $height [sequencer_ports] $inputs [sequencer_probes]
            write_netlist $name [sequencer_ports] [row_body $row] [sequencer_notes]
        }
        return $name
    }

    proc sequencer_ports {} {
        variable sequencer_slices
        set ports {VOP1 VOP2 STROBE EN}
        for {set slice 0} {$slice < $sequencer_slices} {incr slice} {
            lappend ports PH$slice
        }
        return [concat $ports VIN VSS]
    }

    # Nets labelled on their trunks, so that benches can probe them: the
    # pointer, the start-up counter, the forcing and the flip-flop clock.
    proc sequencer_probes {} {
        return {pq0 pq1 pq2 pq3 cq0 cq1 cq2 force clk}
    }

    proc sequencer_notes {} {
        return {
            {PHk is the phase bit of slice k: high for phase 1, low for phase 2.}
            {At each rising edge of STROBE, VOP1 toggles the two slices from the pointer on and advances it by two,}
            {VOP2 (or VOP1 with VOP2) toggles three and advances it by three, and neither toggles nothing.}
            {EN low clears the pointer, the phase bits and the start-up counter at once; the counter then}
            {forces VOP1 and VOP2 on the first four decisions after EN rises. Every state is legal.}
        }
    }

    # One row: the clock and clear buffers, the start-up counter, the
    # request decode, the pointer with its adder, the pointer decode, and
    # then each slice's toggle logic and phase flip-flop.
    #
    # The flip-flop clock rises two delay elements after STROBE, so that
    # the request decode (seven gates from VOP1 to a flip-flop input, two
    # of them driving the whole row) settles before the clock edge even
    # where STROBE follows the latest decision output by only its 1 ns
    # minimum (row comp_strobe). With one delay element the extracted
    # sequencer at tt clocked 0.7 ns before gob had turned.
    #
    # The comparator's STROBE is low for only 4.2 ns after a rising race at
    # tt, which the long-channel delay elements swallow. So STROBE low
    # sets a latch (sl), the latch holds the clock low, and the latch is
    # cleared (clr) two delay elements after STROBE has risen.
    proc sequencer_row {} {
        variable sequencer_slices
        set row {
            {Xsl1 vnand2 {A STROBE B slb Y sl}}
            {Xsl2 vnand2 {A sl B clr Y slb}}
            {Xsl3 vnand2 {A STROBE B sl Y arm}}
            {Xst1 vdly {A arm Y armd}}
            {Xst2 vdly {A armd Y clr}}
            {Xst4 vinv {A slb Y clkb}}
            {Xst3 vdrv {A clkb Y clk}}
            {Xen1 vinv {A EN Y enb}}
            {Xen2 vdrv {A enb Y rb}}
        }

        # START-UP COUNTER
        # force is high in states 0 to 3, which count up; 4 to 7 hold.
        # Four forced decisions, not the plan's six, keep the start-up peak
        # under row startup_peak (design review R39 to R42).
        lappend row \
            {Xf1 vinv {A cq2 Y force}} \
            {Xc0m vmuxi {A cqb0 B cq0 S force Y cd0}} \
            {Xc0 vdffr {D cd0 CK clk RB rb Q cq0 QB cqb0}} \
            {Xk1 vnand2 {A cq0 B force Y k1b}} \
            {Xk1i vinv {A k1b Y k1}} \
            {Xc1m vmuxi {A cqb1 B cq1 S k1 Y cd1}} \
            {Xc1 vdffr {D cd1 CK clk RB rb Q cq1 QB cqb1}} \
            {Xk2 vnor2 {A k1b B cqb1 Y k2}} \
            {Xc2m vmuxi {A cqb2 B cq2 S k2 Y cd2}} \
            {Xc2 vdffr {D cd2 CK clk RB rb Q cq2 QB cqb2}}

        # REQUEST
        # go3 asks for three toggles, go for two or three. Both reach
        # every slice, so each has a driver.
        lappend row \
            {Xg1 vnor2 {A VOP2 B force Y go3b}} \
            {Xg2 vdrv {A go3b Y go3}} \
            {Xg3 vnor2 {A VOP1 B go3 Y gobw}} \
            {Xg4 vinv {A gobw Y gow}} \
            {Xg5 vdrv {A gow Y gob}}

        # POINTER
        # It adds 2 (go) or 3 (go3) modulo 16. Each bit flips through an
        # inverting multiplexer from its own Q and QB; c0, c1 and c2 are the
        # carries into bits 1, 2 and 3, and s1 the flip of bit 1.
        lappend row \
            {Xp0m vmuxi {A pqb0 B pq0 S go3 Y pd0}} \
            {Xp0 vdffr {D pd0 CK clk RB rb Q pq0 QB pqb0}} \
            {Xa1 vnand2 {A pq0 B go3 Y c0b}} \
            {Xa2 vinv {A c0b Y c0}} \
            {Xa3 vnor2 {A gob B c0 Y s1}} \
            {Xp1m vmuxi {A pqb1 B pq1 S s1 Y pd1}} \
            {Xp1 vdffr {D pd1 CK clk RB rb Q pq1 QB pqb1}} \
            {Xa4 vnor2 {A pq1 B c0 Y t1b}} \
            {Xa5 vnor2 {A gob B t1b Y c1}} \
            {Xp2m vmuxi {A pqb2 B pq2 S c1 Y pd2}} \
            {Xp2 vdffr {D pd2 CK clk RB rb Q pq2 QB pqb2}} \
            {Xa6 vnand2 {A pq2 B c1 Y c2b}} \
            {Xa7 vinv {A c2b Y c2}} \
            {Xp3m vmuxi {A pqb3 B pq3 S c2 Y pd3}} \
            {Xp3 vdffr {D pd3 CK clk RB rb Q pq3 QB pqb3}}

        # POINTER DECODE
        # lonj is low when the two low bits read j, hink when the two high
        # bits read k.
        foreach {j a b} {0 pqb1 pqb0 1 pqb1 pq0 2 pq1 pqb0 3 pq1 pq0} {
            lappend row [list Xl$j vnand2 [list A $a B $b Y lon$j]]
        }
        foreach {k a b} {0 pqb3 pqb2 1 pqb3 pq2 2 pq3 pqb2 3 pq3 pq2} {
            lappend row [list Xh$k vnand2 [list A $a B $b Y hin$k]]
        }

        # SLICES
        # Slice i toggles when the pointer is at i or i-1 and any request
        # is made, or at i-2 and three are asked. tni is low to toggle.
        # Each phase bit leaves through a vinv and a vdrv, because it runs
        # up to 2.4 mm across the converter to its slice.
        for {set slice 0} {$slice < $sequencer_slices} {incr slice} {
            set one [expr {($slice + $sequencer_slices - 1) % $sequencer_slices}]
            set two [expr {($slice + $sequencer_slices - 2) % $sequencer_slices}]
            lappend row \
                [list Xd$slice vnor2 [list A lon[expr {$slice % 4}] B hin[expr {$slice / 4}] Y d$slice]] \
                [list Xe$slice vnor2 [list A d$slice B d$one Y ne$slice]] \
                [list Xt$slice vnor2 [list A ne$slice B gob Y two$slice]] \
                [list Xu$slice vnand2 [list A go3 B d$two Y threeb$slice]] \
                [list Xv$slice vinv [list A threeb$slice Y three$slice]] \
                [list Xw$slice vnor2 [list A two$slice B three$slice Y tn$slice]] \
                [list Xm$slice vmuxi [list A phq$slice B phqb$slice S tn$slice Y phd$slice]] \
                [list Xph$slice vdffr [list D phd$slice CK clk RB rb Q phq$slice QB phqb$slice]] \
                [list Xb$slice vinv [list A phq$slice Y phb$slice]] \
                [list Xo$slice vdrv [list A phb$slice Y PH$slice]]
        }
        return $row
    }
}
