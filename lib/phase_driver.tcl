# PHASE DRIVER OF ONE SLICE

namespace eval monocap {

    proc phase_driver {args} {
        set command monocap::phase_driver
        set options [parse_options $command {} $args]
        set name [dict get $options name]

        set row [phase_driver_row]
        lassign [row_leaves $command $row] outlines height
        build_cell $name {
            draw_row_cell $command $row $outlines $height [phase_driver_ports] {PHASE}
            write_netlist $name [phase_driver_ports] [row_body $row]
        }
        return $name
    }

    proc phase_driver_ports {} {
        return {PHASE G1 G2 G3 G4 VIN VSS}
    }

    # p1 is high in phase 1 and p2 in phase 2. Each NOR waits until the
    # delayed copy of the other phase has fallen, so the delay element sets
    # the dead time. G1 is driven from p1 itself, one stage ahead of the
    # other gates: a third stage on its path would lengthen the dead time
    # of S1 and shorten those of S3 and S4 by one stage each.
    proc phase_driver_row {} {
        return {
            {Xi vinv {A PHASE Y phaseb}}
            {Xn1 vnor2 {A phaseb B d2 Y p1}}
            {Xd1 vdly {A p1 Y d1}}
            {Xg1 vdrv {A p1 Y G1}}
            {Xb1 vinv {A p1 Y p1b}}
            {Xg2 vdrv {A p1b Y G2}}
            {Xn2 vnor2 {A PHASE B d1 Y p2}}
            {Xd2 vdly {A p2 Y d2}}
            {Xb3 vinv {A p2 Y p2b3}}
            {Xg3 vdrv {A p2b3 Y G3}}
            {Xb4 vinv {A p2 Y p2b4}}
            {Xg4 vdrv {A p2b4 Y G4}}
        }
    }
}
