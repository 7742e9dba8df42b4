Phase driver
============

Every slice of the power stage has its own phase driver, pdrv. It takes the slice's phase bit PHASE at VIN levels, high for phase 1, and drives the four switch gates so that the two phases never overlap. Two NOR gates are cross-coupled through a delay element each: p1 (phase 1) rises only after the delayed copy of p2 has fallen, and p2 only after the delayed copy of p1. The delay element sets most of the dead time, and one gate driver vdrv sits on each switch gate.

.. list-table::
   :header-rows: 1

   * - Gate
     - Switch
     - Phase 1
     - Phase 2
     - Path from its NOR
   * - G1
     - S1, pfet_01v8_hvt, top plate to VIN
     - low
     - high
     - vdrv on p1
   * - G2
     - S2, nfet_01v8, bottom plate to VOUT
     - high
     - low
     - vinv and vdrv on p1
   * - G3
     - S3, nfet_01v8, top plate to VOUT
     - low
     - high
     - vinv and vdrv on p2
   * - G4
     - S4, nfet_01v8, bottom plate to VSS
     - low
     - high
     - vinv and vdrv on p2

The state is set by PHASE alone, so the driver powers up in the phase that PHASE asks for. G1 takes one stage less than the other gates because of its sense. A third inverter on its path would instead lengthen the dead time of S1 and shorten those of S3 and S4, each by one stage. In a model of the driver with the extracted wiring lumped on each net, that widened the spread of the four dead times at tt from 0.22 ns to 0.37 ns.

Leaves
------

The driver's own leaves are 4 um row cells like vinv and vnand2, with VDD on met1 along the top, VSS along the bottom and their pins on met1 on the 0.46 um column grid. Every pfet is pfet_01v8_hvt.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Pins
     - Devices (W / L in um)
     - Width (um)
   * - vnor2
     - A B Y VDD VSS
     - nfet 0.42 / 0.15 in parallel, pfet 1.26 / 0.15 in series (A on the VDD side)
     - 2.30
   * - vdly
     - A Y VDD VSS
     - two inverters, the first nfet and pfet 0.42 / 1.8, the second 0.42 / 1.2
     - 5.06
   * - vdrv
     - A Y VDD VSS
     - two fingers, nfet 2 x 0.84 / 0.15, pfet 2 x 1.26 / 0.15
     - 1.84

The delay element uses long channels because both the gate capacitance that loads each stage and the drive of the stage scale with L. The delay then follows the long devices, whose current changes little between ss at -40 C and ff at 125 C at a full 1.8 V of gate drive, because the higher mobility when cold makes up for most of the slower process. In direct ngspice runs with signoff's corner models, a chain of inverters of 0.42 / 2 um took 1.87 ns a stage at ss_cold and 1.67 ns at ff_hot, while a minimum inverter loaded by an nfet gate of 4 by 4 um took 1.38 ns and 0.95 ns. The delay is steep in L (about L squared), so the lengths were set on the extracted driver. The schematic reads about 1 ns short (2.40 to 2.52 ns at tt against 3.28 to 3.56 ns extracted).

vdrv drives a 12 um switch gate (11 to 16 fF over the full swing, from the gate charge) with 10 to 90 % edges of 0.07 to 0.17 ns at every corner. Its own input is driven by a vinv, or by the NOR in the case of G1.

Tiler
-----

``monocap::phase_driver NAME`` takes no options. It places the twelve leaves in one row (Xi, Xn1, Xd1, Xg1, Xb1, Xg2, Xn2, Xd2, Xb3, Xg3, Xb4, Xg4) and routes them in one channel above it, with met2 drops to met3 trunks. The cell is 29.44 um wide and 8.00 um tall. The netlist is written from the row, and a leaf that is missing, unreadable or of another height than the row is refused.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Pin (um, from the lower left corner)
   * - PHASE
     - input
     - met2
     - x 0.59 to 0.79, y 7.70 to 8.00 (top edge)
   * - G1
     - output
     - met2
     - x 10.25 to 10.45, top edge
   * - G2
     - output
     - met2
     - x 13.93 to 14.13, top edge
   * - G3
     - output
     - met2
     - x 24.97 to 25.17, top edge
   * - G4
     - output
     - met2
     - x 28.65 to 28.85, top edge
   * - VIN
     - supply
     - met1
     - rail y 3.60 to 4.00 over the whole width, labelled at x 0 to 0.40
   * - VSS
     - ground
     - met1
     - rail y 0 to 0.40 over the whole width, labelled at x 0 to 0.40

Bench
-----

The phase bench runs the extracted pdrv alone. Each gate carries the kit device that it will drive, 12 um at L 0.15 um with its drain tied to its source: a pfet_01v8_hvt with source and body at 1.8 V on G1, nfet_01v8 with the source at 0.8 V on G2 and G3, and at 0 V on G4. The loads have supplies of their own, so the VIN current is that of the driver. PHASE starts low, enters phase 1 at 20 and 220 ns and phase 2 at 120 and 320 ns, with 0.1 ns edges. The bench prints:

- dead_s1_ns to dead_s4_ns on each entry, from the later of the other phase's two gates crossing VIN/2 towards off to this gate crossing VIN/2 towards on,
- dead_min_ns and dead_max_ns over all of them, printed only when every crossing was found,
- the 10 to 90 % edges of G1, G2 and G4 on the second entries,
- vin_leak_hi_na and vin_leak_lo_na, the mean VIN current from 260 to 318 ns (PHASE high) and from 360 to 418 ns (PHASE low).

The tests run the bench on a stand-in driver, an RC of 10 ns whose four gates switch at their own levels, so that the dead times and the leakage follow by hand. A stand-in whose G3 never switches must print no dead time.

Results
-------

The figures come from ``signoff sim signoff/sc2to1.toml phase --corner C`` on the extracted layout of commit befb87a, after ``make gds`` on a clean clone (2026-12-25; build/signoff/sc2to1.sim.phase/spec/phase/C/run.log); a run on an earlier state of this change that is not in the history, with the same driver, had given the same figures to every digit shown (2026-12-24). Both entries into each phase gave the same values within 2 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - dead_s1_ns
     - 3.36
     - 3.77
     - 3.00
   * - dead_s2_ns
     - 3.56
     - 4.05
     - 3.15
   * - dead_s3_ns
     - 3.28
     - 3.70
     - 2.92
   * - dead_s4_ns
     - 3.29
     - 3.71
     - 2.93
   * - dead_min_ns
     - 3.28
     - 3.70
     - 2.92
   * - dead_max_ns
     - 3.56
     - 4.05
     - 3.15
   * - G1 fall / rise (ns)
     - 0.17 / 0.13
     - 0.17 / 0.14
     - 0.17 / 0.14
   * - G2 rise / fall (ns)
     - 0.12 / 0.07
     - 0.13 / 0.07
     - 0.13 / 0.07
   * - G4 rise / fall (ns)
     - 0.14 / 0.07
     - 0.16 / 0.08
     - 0.15 / 0.08
   * - vin_leak_hi_na
     - 0.054
     - 0.047
     - 4.71
   * - vin_leak_lo_na
     - 0.076
     - 0.054
     - 3.55

Every dead time lies between 2.92 and 4.05 ns, inside the required 2 to 5 ns, with 0.62 ns of margin to 2.3 ns and 0.45 ns to 4.5 ns. Of the 3.36 ns of S1 at tt, the two stages of vdly take 2.31 and 0.65 ns, the NOR 0.53 ns and vdrv 0.08 ns, less the 0.22 ns from p2 to G4 turning off. The leakage figures at tt and ss_cold are near the simulator's floor. In a direct run at ss_cold with gmin lowered from 1e-12 to 1e-15, they fell from 47 and 54 pA to 13 and 20 pA.

Over 30 mismatch samples at tt (``--samples 30``), dead_min_ns ran from 3.18 to 3.35 ns (sigma 0.048 ns) and dead_max_ns from 3.49 to 3.65 ns.

Checks
------

``make gds && signoff run signoff/sc2to1.toml --only drc,lvs,pex`` passes drc, lvs and pex for vnor2, vdly, vdrv and pdrv, each leaf alone as well as the tiled driver. No row of the specification reads the phase bench yet, so signoff run does not simulate it. The dead time has been simulated on the driver alone, with PHASE from an ideal source and no wiring to the switch segments, which are not drawn yet.
