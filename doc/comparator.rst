Comparator
==========

The comparator decides VOUT against VREF twice per clock period, once on each CLK edge, with no amplifier. Each edge is launched from one node into two delay lines of 32 sinv stages, the reference line on VREF and the output line on VOUT. A line on a lower supply is slower, so the order in which the taps of the two lines arrive says which supply is higher. Four arbiters per edge sense compare stage 32 of the reference line with stages 32, 20, 8 and 4 of the output line, and their decisions become VOP1, VOP2 and the rescue flag at VIN levels; the last two are the two rescue taps.

Design
------

Lines and pins
~~~~~~~~~~~~~~

The two lines are the pair ``comparator_pair``, built by ``monocap::pair`` with ``-loads pins``. Stage i of both lines sits side by side in one closed p+ guard ring, in separate n-wells. Every arbiter input comes from a pin, an rinv on the tap, powered from VREF. The rising race is decided on even taps (32, 20, 8, 4) and the falling race on the odd stage before each (31, 19, 7, 3), so that every pin output falls when its tap arrives. Each tap carries as many pins on one line as the same tap on the other, and dummy pins (dpin) fill the difference.

.. list-table::
   :header-rows: 1

   * - Tap (rising race / falling race)
     - Reference line
     - Output line
   * - stage 32 / 31
     - pins of VOP1, VOP2 and the rescue, and one race-done pin; the rescue pin drives the arbiters of both rescues
     - pin of VOP1 and three dummies
   * - stage 20 / 19
     - one dummy
     - pin of VOP2
   * - stage 8 / 7
     - one dummy
     - pin of the rescue
   * - stage 4 / 3
     - one dummy
     - pin of the second rescue

The second rescue taps sit at stages 4 and 3, not at the plan's stage 2 or 3: at the stall level that the fine ladder found (0.632 V at ss_cold, Rescue and alias ladder below), stage 2 of the output line arrives about 3 ns after the edge in the rising race, because stages 1 and 2 follow the launch buffer's full-swing edge, and only later stages slow to about 107 ns each. ``monocap::pair`` takes the taps as ``-rescue2`` (even, at most ``-rescue`` - 4, so that their pins do not overlap those of the first rescue taps).

A line that never moves (VOUT near 0, or a dead line) never moves its pins, so the reference pin falls first at every arbiter and charge is requested.

Arbiters instead of race flip-flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each decision is taken by an arbiter (rarbn), two cross-coupled NOR gates that keep whichever input fell first. A D flip-flop clocked by the reference line has a setup time that becomes an offset. In a schematic study with a static transmission-gate flip-flop (lvt, 0.8 V) the threshold sat at +3 to +8 mV over tt, ss_cold and ff_hot, and at 0 to -4 mV with the flip-flop's input inverter removed. An arbiter is symmetric, and the same study put its threshold within 0.25 to 0.75 mV of zero at all three corners. All eight arbiters are NOR arbiters, reset while both pins are high, which is after a race of the other sense.

Level shifters take the arbiter outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The level shifter (lshift) of each decision takes YA (reference first, a request) on A and YB (output first) on AB. In reset both arbiter outputs are low, both input nfets of the shifter are off, and the shifter's cross-coupled pfets hold the last decision of that arbiter. A shifter draws no static current in either state.

An earlier version buffered each arbiter output with an rinv and fed the shifter from the requesting side through two rinv in series. At ss_cold that path was too slow: with VOUT 3 mV above VREF the output pin led by 4 ns, yet the shifted decision arrived 4.3 ns after the latch had closed, so VOP1 kept the request that a reset arbiter shows and asked for charge up to about +8 mV. The direct drive removes two rinv delays, and the arbiter's pfets grew from 0.42/0.5 to 0.84/0.5 (0.84/0.35 leaked 852 nA per arbiter in reset at ff_hot, design review R28). Two cross-coupled keeper nfets (nfet_01v8 0.42/1) hold the shifter's low node while both inputs are low (R27). A race that an arbiter has not resolved when the latch closes now repeats that arbiter's previous decision, one period old, instead of a request. The change had its own review (doc/design_review.rst, R26 to R31).

Decision logic at VIN
~~~~~~~~~~~~~~~~~~~~~

- The race-done pins on reference stages 32 (DONE_R) and 31 (DONE_F) drive the A and AB inputs of the sel level shifter directly, so sel goes high after a rising race and low after a falling one. An earlier chain of two rinv after DONE_R cost about 10 ns at ss_cold (R29).
- Three inverting multiplexers (vmuxi) pick the rising-race or falling-race decisions by sel.
- A NAND gate forms the rescue flag from the two rescue picks, so either rescue sets it, and NAND gates form VOP1 = request 1 or rescue and VOP2 = request 2 or rescue from the inverted flag. RESCUE itself is an output too.
- A pulse generator (vpulse) opens three latches (vlatch) two long stages after each edge of sel, for six more stages.
- STROBE rises two VIN inverters after the latches close, so its rising edge marks a settled decision.

Every pfet on VIN is hvt or at least 1 um long, and the hvt pfet of 0.42/0.5 is avoided, because the kit's model of that size leaks 131 nA at ss and -40 C and 471 nA at ss and 27 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Range and function
   * - CLK
     - input
     - VIN
     - 0 to 1.8 V, 1 MHz, both edges start a race
   * - VREF
     - supply
     - VREF
     - 0.8 V, reference line, pins and arbiters. It needs a low-impedance source (a buffer, or decoupling at the pin), because it draws charge at every race and a source resistance lowers the threshold. Every figure in these notes was taken with an ideal 0.8 V source.
   * - VOUT
     - supply
     - VOUT
     - 0 to 0.9 V, output line
   * - VIN
     - supply
     - VIN
     - 1.8 V, CLK buffer, level shifters and decision logic
   * - VSS
     - ground
     -
     -
   * - VOP1, VOP2
     - output
     - VIN
     - latched requests, high asks for charge
   * - RESCUE
     - output
     - VIN
     - latched rescue flag
   * - STROBE
     - output
     - VIN
     - rises when the decision of a race is settled, after a low pulse of 3.85 (ff_hot) to 5.8 ns (ss_cold) after a rising race, 5.6 to 7.4 ns after a falling one, and 1.86 to 5.1 ns at the first decision after EN (bench startup, doc/converter.rst)

Leaves
------

Every leaf is 4.0 um tall, with VSS along the bottom and the supply of its domain along the top, and its signal pins on met1 at x = 0.23 + 0.46 k um. The pins and arbiters are on VREF, the rest on VIN.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Width (um)
     - Devices
     - Pins (direction, domain)
   * - rinv
     - 1.84
     - nfet_01v8_lvt 0.42/0.15, pfet_01v8_lvt 0.42/0.5
     - A in, Y out (VREF)
   * - dpin
     - 1.84
     - as rinv, output open
     - A in (VREF)
   * - rarbn
     - 3.68
     - cross-coupled NOR: nfet_01v8_lvt 0.42/0.15, two pfet_01v8_lvt 0.84/0.5 in series per side
     - A, B in, YA, YB out (VREF)
   * - lshift
     - 5.98
     - nfet_01v8_lvt 2 x 1.0/0.15 per input, pfet_01v8_hvt 0.42/1.0 loads, nfet_01v8 0.42/1 keepers, output inverter
     - A, AB in (VREF), Y out (VIN)
   * - clkbuf
     - 2.30
     - two inverters, nfet_01v8 and pfet_01v8_hvt
     - A in, Y out (VIN)
   * - vinv
     - 1.84
     - nfet_01v8 0.42/0.15, pfet_01v8_hvt 0.84/0.15
     - A in, Y out (VIN)
   * - vnand2
     - 2.30
     - two-input NAND
     - A, B in, Y out (VIN)
   * - vmuxi
     - 3.68
     - transmission-gate multiplexer and output inverter, Y = !(S ? B : A)
     - A, B, S in, Y out (VIN)
   * - vlatch
     - 3.68
     - transmission-gate latch, transparent while G is high
     - D, G, GB in, Q out (VIN)
   * - vpulse
     - 17.94
     - eight long inverters (nfet_01v8 0.42/1, pfet_01v8_hvt 0.42/1) and two complex gates
     - A in, P, PB out (VIN)

Every leaf is clean alone in signoff's drc and lvs. The guard-ring pieces pring_h, pring_v and pring_c hold no device, and signoff's lvs refuses a schematic without one, so they stand in signoff/pending with a 'tool:' reason and tests/test_pair.tcl checks them (one VSS net, no device).

Tiler
-----

``monocap::comparator NAME ?-stages N? ?-rescue R? ?-rescue2 R2? ?-tap T?`` builds the pair NAME_pair and places it at the bottom, with two rows of leaves above it, the VREF row (the eight arbiters) and the VIN row (CLK buffer, nine level shifters and the decision logic). Nets run on met2 drops and met3 trunks in three channels: over the pair, between the rows and over the rows. A pair net of the VIN row alone (the launch node and the race-done pins) rises on one met2 drop past the end of the VREF row. The netlist is written from the arguments, never from the drawing. ``monocap::pair`` draws second rescue taps only with ``-loads pins``, and refuses ``-rescue2`` with ``-loads none``, which it once accepted and ignored.

Measured figures
----------------

Every figure below comes from the extracted comparator in ``signoff run signoff/sc2to1.toml`` at commit cd20d5c, the comparator with the second rescue taps (run of 2026-12-23, build/signoff/sc2to1, five cores), unless the line says otherwise. Its spec table is kept beside these notes as doc/comparator_spec_table.md, copied from spec/table.md, which signoff generates. Before the second rescue taps (commit 4a93461) the figures were: VOP1 threshold +2.75/+1.26, -0.31/+0.25 and +2.25/+1.75 mV, VOP2 margin 71.1, 33.5 and 122.8 mV, decision 43.3, 128.4 and 28.1 ns at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - vop1_threshold_mv, rising / falling race (decide)
     - +1.25 / +0.75 mV
     - -0.21 / +0.25 mV
     - +1.75 / -0.20 mV
     - comp_offset_corners, within 12 mV: met
   * - vop2_margin_mv, rising / falling race (decide)
     - 70.7 / 72.9 mV
     - 33.0 / 34.4 mV
     - 120.8 / 125.2 mV
     - comp_vop2_margin, at least 30 mV: met
   * - rescue_rise_mv / rescue_fall_mv, below VREF (decide)
     - 147.0 / 150.8 mV
     - 79.1 / 78.7 mV
     - 244.0 / 246.3 mV
     - none
   * - decision_ns, VOP1 / VOP2 / rescue (decide)
     - 44.5 / 44.1 / 44.2 ns
     - 132.9 / 131.7 / 133.4 ns
     - 28.9 / 28.7 / 28.8 ns
     - comp_decision, at most 120 ns: missed at ss_cold
   * - strobe_margin_ns (decide)
     - 3.40 ns
     - 3.73 ns
     - 3.15 ns
     - comp_strobe, at least 1 ns: met
   * - comp_vin_idle_ua / comp_vref_idle_ua (decide)
     - 0.0005 / 0.008 uA
     - 0.0004 / 0.008 uA
     - 0.052 / 4.31 uA
     - comp_vin_idle, at most 0.5 uA: met
   * - alias_levels / overshoot_requests (ladder)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - comp_alias and comp_overshoot, 0: met

Row comp_offset_corners now reads threshold_mv of bench comp, run once without mismatch at each corner, the same search of VOP1 as the first one of bench decide; bench decide still prints vop1_threshold_mv, and its decision times start from its own thresholds. On a clean clone of commit 6dc85f7 (``signoff sim signoff/sc2to1.toml comp --corner tt,ss_cold,ff_hot --samples 0``, 2026-12-26, 2.9 minutes for the three corners side by side) comp gave +1.25 / +0.75, -0.20 / +0.25 and +1.75 / -0.20 mV at tt, ss_cold and ff_hot, rising / falling, in 7, 7 and 8 searched levels. Bench decide in the CI run of 6dc85f7 gave +1.25 / +0.75, -0.21 / +0.25 and +1.75 / -0.20 mV: the two benches agree to the 0.5 mV bracket of the search.

The threshold over mismatch (bench comp, 30 fixed-seed samples at tt, the corner that row 4 names):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - abs(mean) + 3 sigma
     - Worst sample
   * - threshold_mv (the larger sense)
     - +0.01 mV
     - 6.38 mV
     - 19.16 mV
     - +12.30 mV (sample 13)
   * - threshold_rise_mv
     - +1.20 mV
     - 5.56 mV
     - 17.87 mV
     - +12.30 mV (sample 13)
   * - threshold_fall_mv
     - -0.84 mV
     - 4.41 mV
     - 14.08 mV
     - -8.75 mV (sample 18)

The statistics are printed by ``tclsh tools/mc_stats.tcl build/signoff/sc2to1/spec/comp``. Row 4 (20 mV) is met by the 30 samples, by 0.8 mV. The sigma is that of the comparator before the second rescue taps (6.32 mV over the same seeds at commit 4a93461, where abs(mean) + 3 sigma was 22.26 mV with a mean of +3.31 mV); what moved is the mean, with the offsets that the re-planned channel over the pair gives. A sigma from 30 samples carries about 13% standard error, so the margin is thin.

``make mc RUNS=200`` on the comparator as built (clean clone of commit be7262d, 2026-12-24; 54 minutes on three shared cores, mean 7.9 searched levels a sample) ran 200 fixed-seed samples at tt outside CI. Its first 30 samples give the 30-sample figures above to the last digit (mean +0.01 mV, sigma 6.38 mV, 19.16 mV).

.. list-table::
   :header-rows: 1

   * - Figure, 200 samples
     - Mean
     - Sigma
     - abs(mean) + 3 sigma
     - Worst sample
   * - threshold_mv (the larger sense)
     - -0.22 mV
     - 7.03 mV
     - 21.32 mV
     - -20.01 mV (sample 122)
   * - threshold_rise_mv
     - +0.04 mV
     - 5.72 mV
     - 17.18 mV
     - -20.01 mV (sample 122)
   * - threshold_fall_mv
     - -0.49 mV
     - 5.04 mV
     - 15.63 mV
     - +16.26 mV (sample 124)

Over 200 samples the figure is 21.32 mV, so row 4 (20 mV) is missed by 1.3 mV although the 30 samples that signoff judges meet it. The mean stays near zero; the sigma of the larger sense rises from 6.38 to 7.03 mV, which is inside the standard error of a 30-sample sigma (R26). This stands in signoff/pending as monocap:study:comp_mc200. The earlier comparator (commit e32dc07, before the second rescue taps) gave 20.72 mV over the same 200 seeds, with a mean of +0.53 mV and a sigma of 6.73 mV. comp_threshold_row1 (12 mV) and the stretch row comp_resolution (10 mV) are missed, and stand in signoff/pending with 19.16 mV.

The same 30 seeds at ss_cold and at ff_hot (``signoff sim signoff/sc2to1.toml comp --corner ss_cold --samples 30``, and the same with ff_hot, run by hand on the extracted comparator of commit e75631f, 2026-12-23; rows comp_threshold and comp_threshold_row1 judge tt only):

.. list-table::
   :header-rows: 1

   * - Corner, figure
     - Mean
     - Sigma
     - abs(mean) + 3 sigma
     - Worst sample
   * - ss_cold, threshold_mv
     - +2.58 mV
     - 8.06 mV
     - 26.76 mV
     - -16.78 mV (sample 6)
   * - ss_cold, threshold_rise_mv
     - +1.82 mV
     - 6.76 mV
     - 22.09 mV
     - -16.78 mV (sample 6)
   * - ss_cold, threshold_fall_mv
     - +1.05 mV
     - 5.91 mV
     - 18.79 mV
     - -15.35 mV (sample 13)
   * - ff_hot, threshold_mv
     - +5.02 mV
     - 5.78 mV
     - 22.36 mV
     - +13.92 mV (sample 24)
   * - ff_hot, threshold_rise_mv
     - +3.91 mV
     - 5.43 mV
     - 20.19 mV
     - +13.92 mV (sample 24)
   * - ff_hot, threshold_fall_mv
     - +1.01 mV
     - 4.65 mV
     - 14.96 mV
     - +13.42 mV (sample 5)

On that comparator row 4 would be missed at both corners too, by most at ss_cold; the corners were not run again with the second rescue taps.

Mismatch
~~~~~~~~

A schematic study of the front end (lines, pins and arbiters, 40 samples at tt, mismatch switched on by device group; its scripts were not committed) split the sigma of the worse sense, 6.0 mV in all:

- the two lines, 5.3 mV, of which the line nfets (nfet_01v8_lvt 0.42/0.15, stacked) gave about 4.6 mV and the line pfets 1.0 to 1.2 mV;
- the pins, 1.3 to 1.8 mV, mostly their nfets;
- the arbiters, 0.6 to 0.8 mV.

Halving the line share needs about four times the nfet gate area in every stage. The same study tried stage sizings: with stacked nfets of 0.84/0.5 the lines alone gave 2.5 mV, and a schematic line of that stage raced in 74.7 ns at ss_cold (old stage 89.1 ns on the same schematic), with the same leakage of 2.43 uA at ff_hot, because the stacked pfets set it. That change moves the alias bands, the rescue thresholds and the VOP2 margin, so it went to a design review first (doc/design_review.rst, R32 to R38). The review estimated abs(mean) + 3 sigma near 18 mV at ss_cold, where the pfets then dominate, and asked for a schematic Monte Carlo at ss_cold and ff_hot, second rescue taps and new ladder points before layout. None of that is built in this round. Its first runs, on the schematic only, are in doc/design_review.rst (R33, R36, R38): abs(mean) + 3 sigma of 9.7 mV at tt and 9.5 mV at ff_hot over the 30 seeds, one sample at ss_cold whose rising race never asked, and a nominal decision at ss_cold only 4 ns faster than the present stage's on the schematic.

Decision time
~~~~~~~~~~~~~

At ss_cold a decision takes 128.4 ns against the 120 ns of comp_decision. Bench arrival (``signoff sim signoff/sc2to1.toml arrival --corner ss_cold``, run by hand) splits a rising race that asks, 5 mV below VREF, after a falling race that did not:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - CLK buffer
     - 0.13 ns
     - 0.15 ns
     - 0.12 ns
   * - reference race, launch to stage 32
     - 32.74 ns
     - 97.61 ns
     - 21.65 ns
   * - race-done pin
     - 1.93 ns
     - 6.14 ns
     - 1.14 ns
   * - sel level shifter
     - 4.64 ns
     - 15.75 ns
     - 2.35 ns
   * - window (vpulse)
     - 2.92 ns
     - 3.50 ns
     - 2.51 ns
   * - latch to VOP1 at 90 % of VIN
     - 0.21 ns
     - 0.28 ns
     - 0.19 ns
   * - split_total_ns
     - 42.58 ns
     - 123.43 ns
     - 27.97 ns

The reference race and its pin take 104 ns of it at ss_cold, and the VREF-powered pin drives the sel shifter slowly: its pull-up ramps the shifter input from 0.2 to 0.7 V in 8 to 11 ns, and the shifter flips near 0.7 V. Three changes were tried against the row, each timed on the extracted comparator at ss_cold:

1. arbiter outputs straight into the level shifters (arbiter pfets 0.84/0.35): about 126 ns;
2. the race-done pins straight into the sel shifter, arbiter pfets 0.84/0.5, keepers in the shifter (the design as built): 128.2 to 128.4 ns;
3. edits of the extracted netlist: shifter pfet loads at L 2 and 3 um gave 126.6 and 126.4 ns; shifter input nfets at twice the width gave 126.5 ns.

None came within 6 ns of the row, because the race itself is 98 ns of the 128. The larger line stage of R32 to R38 was expected to reach it (about 114 ns nominal by the review's estimate, 118 ns for the slowest of 30 samples), but on the schematic it decided only 4 ns faster than the present stage (R38); a stronger race-done driver or a shifter that trips lower would add a few ns more.

The second rescue taps (commit cd20d5c) cost decision time. Bench arrival at ss_cold, run by hand on that comparator, splits the same race into 0.15 ns of CLK buffer, 100.98 ns of reference race, 6.07 ns of pin, 19.25 ns of sel shifter, 3.54 ns of window and 0.28 ns of latch, 130.28 ns in all, against 123.43 ns before: the dummy pins on stages 3 and 4 of the reference line slow its race by 3.4 ns, and the fourth multiplexer and the longer VIN row load sel, whose shifter takes 3.5 ns more. decide gives 133.4 ns at ss_cold (the rescue flag the slowest, VOP1 132.9 ns), 5.0 ns more than before; the stall that the taps remove is a failure of function, and comp_decision was missed before them, so the taps were kept. comp_decision stands in signoff/pending with that figure.

Rescue and alias ladder
~~~~~~~~~~~~~~~~~~~~~~~

Bench ladder (run of cd20d5c) judged 23 levels at tt, 15 at ss_cold and 15 at ff_hot (with 6, 8 and 0 band points; at ss_cold one of them is the fine ladder's stall level, 0.632 V), and every one asked for charge. One static level at each corner (0.42, 0.44 and 0.48 V) stands for the levels below it. Levels whose stage 32 did not reach its pin within the 10 us hold limit are left to the fine ladder: two at tt (0.480 V and the band point 0.4840 V), eleven at ss_cold (0.640 V, 0.46 to 0.60 V, and the band points 0.6393 and 0.6369 V) and one at ff_hot (0.50 V). At ss_cold the rising race did not ask at 0.620 and 0.6214 V, where the falling race did; that is the band of R31, and the row asks for one edge sense only. At 0.632 V both races asked. No level from 0.81 to 0.90 V asked. Before the second rescue taps (run of 4a93461) the counts were 24, 16 and 15 judged levels with 5, 7 and 0 band points, also all asking.

The ladder deals its stall levels, its main levels and its band points each into three decks, level i to deck i mod 3, and runs the decks of each at once, one ngspice thread each, with the one overshoot deck beside the main decks (tools/ladder.tcl, decks; NAME_1.sp to NAME_3.sp in the run folder). Deck 1 holds the top level and times the reference race. Each deck finds its own first static level and infers the rest of its levels from it, so a corner now judges up to three static levels in place of one. In the CI run of commit 6dc85f7 (clean clone, 2026-12-26), with one deck at a time, the ladder took 42, 56 and 23 minutes at tt, ss_cold and ff_hot from its command to its figures, on eight shared cores; at ss_cold the stall deck took 5 minutes, the main ladder 32, the overshoot deck 5 and the band points 14, and the ladder was the last run of spec. With the three decks, ``signoff sim signoff/sc2to1.toml ladder --corner tt,ss_cold --samples 0`` on a clean clone of 6dc85f7 with the new tools/ladder.tcl (2026-12-26, beside the faults check of that CI run) took 14.1 minutes at tt and 19.6 at ss_cold. Every level's line (arrival, rescue, rise and fall) was the same to the printed digit as in the CI run, and so were ladder_reference_ns, the band points and alias_levels (0), except that 0.380 and 0.400 V at tt and 0.400 and 0.420 V at ss_cold were judged static, and asked in both races, where the CI run had inferred them: alias_judged 25 and 18, alias_static 3 and 3.

Below about 0.5 V the pins of the output line, powered from VREF, stop at ratioed levels (pout_r1 reached 0.34 V at 0.46 V at tt), so a stage-32 "arrival" there is the pin crossing 0.4 V, not the line crossing half its supply (R35).

The fine ladder (``make ladder-fine``, 191 levels from 0.4 to 0.78 V in 2 mV steps at each corner, every level run, LADDER_STOP=0) ran on 2026-12-23 on the comparator of commit e75631f, before the second rescue taps, one corner to a core. Its ngspice runs grew by about 0.13 GB a minute, because every level's waveforms stayed in memory; the deck now destroys each level's plots once they are read (tests/test_ladder.tcl runs it on a stand-in), and tt and ss_cold were started again with that deck. The results, from the runs' logs:

- tt: every level from 0.780 to 0.424 V asked in both races, except 0.506 V, which was beyond (stage 32 did not reach its pin within the limit) between two levels that arrived; 0.422 to 0.418 V were beyond, 0.416 V was static and asked, and the levels below it are inferred from it.
- ff_hot: every level from 0.780 to 0.504 V asked in both races; 0.502 to 0.498 V were beyond, 0.496 V was static and asked, and the 48 levels below it are inferred.
- ss_cold: every level from 0.780 to 0.650 V, and 0.640 V, asked in both races. The rising race did not ask at 0.646 to 0.642 V and at 0.630 to 0.616 V, and the falling race did not ask at 0.638 V. 0.648, 0.636, 0.634 V and 0.614 V down to 0.584 V were beyond. At 0.632 V neither race asked: a stall level, where the alias bands of VOP1 and of the rescue meet, as R15 and R31 foresaw (R31: near 0.633 V about 1 mV gives "no" on all three decisions). The first run was stopped at 0.584 V to free its memory; the second, with the new deck, gave the same results down to 0.630 V and was stopped there, so the levels below 0.584 V were not run at ss_cold before the second rescue taps.

Arrivals at ss_cold are not monotonic in VOUT there (0.638 V arrived at 6.1 us, 0.632 V at 5.1 us and 0.630 V at 4.1 us, with beyond levels between), because several edges are in flight in the output line at once. At 0.632 V the output line's stages arrive unevenly after the rising edge: stage 2 after 3 ns, stage 4 after 204 ns, stage 8 after 781 ns and stage 32 after 4.8 us, against 107 ns for the reference line's stage 32, so the rescue tap at stage 8 sits in its own first alias band (607 to 1107 ns).

The plan's second rescue tap was tried against the stall level first as hand edits of the extracted comparator at ss_cold (pins, arbiters, shifters, a mux and the gate that joins the two rescues added to the netlist, run with the ladder's deck):

- stages 2 and 1: at 0.632 V stage 2 arrived before the reference and that tap did not fire; the level asked in the falling race, through the changed loading of the lines (it then arrived at 4.1 us, not 5.1 us), and 0.85 V asked in neither race;
- stages 6 and 5: both races asked at 0.632 V, and 0.630 and 0.620 V asked in the falling race as before;
- stages 4 and 3: both races asked at 0.632, 0.630 and 0.620 V, and 0.780 and 0.700 V asked as before.

Stages 6 and 5 would put their pins over those of the rescue tap at stage 7, so the layout takes stages 4 and 3. The CI ladder now also judges 0.632 V at ss_cold, a stall level of the fine ladder (tools/ladder.tcl, stall_levels). The stall levels of a corner run first, in decks of their own (stall_1.sp and stall_2.sp in the run folder); where one asks in neither race, the CI ladder stops there and runs neither its main levels nor its band points, and the overshoot levels still run. They count among the band points in alias_band_points, as they did when they ran with them. On the comparator as built (commit cd20d5c) the fine ladder ran at ss_cold from 0.780 to 0.580 V (LADDER_BOTTOM=0.58, 2026-12-23): no level failed; every judged level asked in at least one race, the rising race did not ask at 0.628 to 0.618 V, and 0.748 V, 0.640 to 0.636 V and 0.616 to 0.580 V were beyond. 0.748 V came out beyond because the operating point left pout_r1 at 0.29 V before the first edge, although in a separate run stage 32 arrived about 0.25 us after the first edge; the ladder has no state for such a level (a listed miss in tests/test_ladder.tcl). Then the fine ladder ran whole on the comparator as built (``LADDER_STOP=0 LADDER_STEP=0.002 LADDER_BOTTOM=0.4 signoff sim signoff/sc2to1.toml ladder --corner C --samples 0``, the command of ``make ladder-fine`` for one corner, in clean clones of commit be7262d, one corner to a shared core, 2026-12-24; 65, 73 and 43 minutes at tt, ss_cold and ff_hot). No level failed, and no level from 0.81 to 0.90 V asked, at any corner:

- tt: 171 levels asked in both races; 0.484 to 0.474 V were beyond; 0.426 V was static and asked, and the 13 levels below it are inferred. The level 0.506 V that was beyond on commit e75631f arrived and asked.
- ff_hot: 139 levels asked in both races; 0.502 to 0.492 V were beyond; 0.490 V was static and asked, and 45 levels are inferred.
- ss_cold: 72 levels asked in both races and 0.628 to 0.618 V in the falling race only; 0.748 V, 0.640 to 0.636 V and every level from 0.616 to 0.452 V were beyond; 0.450 V was static and asked, and 25 levels are inferred.

A beyond level is one whose stage 32 does not reach its pin within the 10 us hold, and neither ladder judges it, so the 83 levels from 0.616 to 0.452 V at ss_cold and the beyond levels at tt and ff_hot stay unjudged. That stays in signoff/pending (monocap:study:ladder_fine).

The fine ladder also ran at ss_cold on a copy of commit 8bae806 with tests/faults/rescue2_cut.patch applied, the comparator with its second rescue taps cut off from the flag, by hand on 2026-12-25: the command of ``make ladder-fine`` for ss_cold with LADDER_BOTTOM=0.58, stopped at 0.740 V, and the same deck from 0.664 V down, run as a second ngspice process. Every level from 0.780 to 0.740 V and from 0.664 to 0.650 V asked in both races; 0.648 and 0.646 V asked in the falling race only, 0.642 and 0.634 V in the rising race only, and 0.632 to 0.618 V in the falling race only; 0.640 to 0.636 V and 0.616 to 0.580 V were beyond. At 0.644 V (stage 32 arriving 3.11 us after the first edge) neither race asked: a level that only the second rescue taps cover. The comparator as built asked in both races at 0.646, 0.644 and 0.642 V (the ladder's deck for those three levels on the extracted comparator of the CI run of commit 8bae806, run by hand). tools/ladder.tcl now holds 0.644 V among the stall levels of ss_cold, and the CI ladder judges it with 0.632 V before its main levels. With it, ``signoff sim signoff/sc2to1.toml ladder --corner ss_cold --samples 0`` on the faulted copy gives alias_levels = 1 (0.644 V, 13 levels judged before the ladder stopped there), so spec:comp_alias fails.

To judge some of the levels that are beyond at ss_cold, the ladder's deck for the comparator as built (the extracted comparator of the CI run of commit 8bae806) was run by hand with the find limit raised from 6.9 to 27 us and the run to 31 us, at 0.610, 0.600, 0.580, 0.560, 0.540, 0.520, 0.500, 0.480 and 0.460 V (two ngspice processes of one thread each, 2026-12-25). Stage 32 reached its pin at 9.1 us at 0.610 V, 11.1 us at 0.600 V and 19.1 us at 0.580 V, and at each of the three the falling race asked in the judged period and the rising race did not, which the row accepts. From 0.560 V down no pin of the output line fell below 0.4 V within 27 us, so those levels stay unjudged; the static level 0.450 V of the fine ladder asked. The CI ladder keeps its 10 us hold.

Ramp into a hold
~~~~~~~~~~~~~~~~

Design review R40 asks whether the comparator still asks at every decision when a loaded start hands over near 0.70 V at ss_cold while the output line carries edges launched at 0.42 to 0.62 V, which no ladder level judges because each starts static. Bench ramp (benches/ramp.sp, run by hand) starts the line static at 0.45 V, ramps VOUT to 0.68, 0.70 or 0.72 V from 0.1 to 2.1 us, holds it to 12.1 us, and reads VOP1 and VOP2 50 ns before the next edge in each of the 24 races, as the ladder reads its judged period. It prints, for each level, the periods in which neither race asked (ramp_quiet_periods_68 and so on), the races in which neither VOP1 nor VOP2 asked (ramp_quiet_races), as the sequencer takes a request, and the races in which VOP1 did not ask (ramp_vop1_quiet_races). tests/test_ramp.tcl runs it on a stand-in whose requests stop below a level or within a time window, so the counts follow by hand.

``signoff sim signoff/sc2to1.toml ramp --corner tt,ss_cold,ff_hot`` on the extracted comparator of commit befb87a, with the deck as committed in 6661280 (2026-12-25): every count is 0 at every corner and every level. VOP1 asked in all 24 races of each run. VOP2 asked in every race at tt and ss_cold; at ff_hot it did not ask once VOUT was held at 0.68 V or above, which is its own threshold there (VREF less the 122.8 mV VOP2 margin, 0.677 V), and VOP1 asked. Each of those runs is one nominal sample.

Over 30 mismatch samples at ss_cold (``signoff sim signoff/sc2to1.toml ramp --corner ss_cold --samples 30``, same comparator and deck, 2026-12-25) no period went without a request in any sample at any level: ramp_quiet_periods is 0 throughout. Four races went without a request from VOP1 or VOP2, each the falling race read at 1.05 us, launched at 0.6 us while VOUT was ramping through about 0.52 V: at 0.68 V in samples 2, 11 and 26, and at 0.70 V in sample 11; the rising race of the same period asked each time. In the hold, VOP1 alone did not ask in the rising races of periods 3 to 11 in samples 9 and 24 at 0.70 V, in the falling races of periods 2 to 11 in sample 2 and of periods 4 to 11 in sample 8 at 0.72 V, and in one falling race of sample 20 at 0.70 V; VOP2 asked in every one of those races, so the sequencer would toggle three slices there where the nominal comparator asks for two. Mismatch thus moves a VOP1 alias band of one edge sense up into 0.70 to 0.72 V at ss_cold, where the nominal ladder finds none. Over 30 samples at tt and at ff_hot (``signoff sim signoff/sc2to1.toml ramp --corner tt,ff_hot --samples 30``, same comparator and deck, commit 8bae806, 2026-12-25; 185.5 CPU-minutes for the 60 runs, 44.9 minutes of wall time on shared cores) every count is 0 in every sample at every level: VOP1 asked in all 24 races of each run, and VOP2 was silent in some races of some samples, as at ff_hot without mismatch. So the VOP1 band that mismatch lifts into 0.70 to 0.72 V is an ss_cold effect, where the output line is slowest. The CI ladder runs the nominal comparator only, and no ladder was run over samples.

Planted faults
--------------

The faults are patches in tests/faults/, applied by signoff's faults check to a copy of the project (run of commit cd20d5c, build/signoff/sc2to1/faults, unless an item names another run):

- ring_gap cuts the pair's guard ring; ``make check-rings`` fails on it. Caught.
- rescue_cut disconnects the rescue flag from the decision logic in layout and netlist: the NAND gates of VOP1 and VOP2 take their own request twice. The ladder then found no request at 0.700 V at ss_cold and 0.540 V at tt, where it stopped. Caught. (Run of 4a93461, before the second taps: 0.700 and 0.660 V at ss_cold, 0.540 V at tt; 0.68 V at ss_cold still asked, between the alias bands of that layout.)
- rescue2_cut cuts only the second rescue taps from the flag: the NAND gate of the flag takes the first rescue twice. In the run of cd20d5c bench ladder still asked at every level it judged (23, 15 and 15 at tt, ss_cold and ff_hot), 0.632 V at ss_cold in the falling race, so it was not caught: the pins of the second taps load the lines, and the stall level of the comparator without them does not carry over to the comparator with them and its taps cut off. The fine ladder on the faulted copy then found 0.644 V at ss_cold, where neither race asks without the second taps and both ask with them (Rescue and alias ladder above); the CI ladder now judges that level. In the CI run of commit f6c39ce (clean clone, 2026-12-25) signoff's faults check caught rescue2_cut: bench ladder on the faulted copy found no request at 0.644 V at ss_cold (alias_levels 1 at ss_cold, 0 at tt and ff_hot), so spec:comp_alias went from pass to fail, and the faults check passed 5 of 5.
- stage_missized gives stage 12 of the output line a pfet 1.4 um long. Over the 30 samples the threshold moved to mean +16.2 mV, sigma 4.9 mV, abs(mean) + 3 sigma 30.9 mV, against 19.2 mV without the fault, so spec:comp_threshold failed (run of cd20d5c). The entry was aimed at that row until the CI run on record for commit aad83a1 did not end within its 7200 s: aimed at row 4, the fault re-runs the 30 comp samples one after another (about 86 minutes in the clean-clone run of commit 8d0b402). A mis-sized stage is a systematic offset, so the entry now names comp_offset_corners, the nominal VOP1 threshold at every corner within 12 mV. Bench decide at tt on a copy with the patch, run by hand (``signoff sim signoff/sc2to1.toml decide --corner tt``, 2026-12-26, stopped after its VOP1 search) bracketed the rising threshold between 15.61 and 16.11 mV and the falling one between 5.0 and 5.5 mV, so vop1_threshold_mv is about 15.9 mV at tt, over the 12 mV of the row. In the CI run of commit 0682cd4 (clean clone, 2026-12-26) signoff's faults check caught it by comp_offset_corners: 15.86, 5.28 and 28.70 mV at tt, ss_cold and ff_hot. CI no longer shows row 4 catching the fault; the run of cd20d5c above did. Read from bench decide, the row cost the fault the whole of decide at three corners, one after another: about 18, 21 and 17 minutes at tt, ss_cold and ff_hot in the CI run of commit 6dc85f7, the longest fault. The row now reads the nominal run of bench comp (Figures above). ``signoff sim signoff/sc2to1.toml comp --corner tt,ss_cold,ff_hot --samples 0`` on a clean clone of 6dc85f7 with the patch applied (2026-12-26) gave threshold_mv 15.86, 5.74 and 28.70 mV at tt, ss_cold and ff_hot (rising 15.86, 5.74 and 28.70 mV, falling 5.25, -0.13 and 7.25 mV), in 11, 7 and 13 searched levels and 4.1 minutes for the three corners side by side, so the row fails at tt and ff_hot.
- The ladder faults now meet the stall levels first. On a copy of the working tree of this change with tests/faults/rescue2_cut.patch applied, ``signoff sim signoff/sc2to1.toml ladder --corner ss_cold --samples 0`` (2026-12-26) judged 0.644 V first: stage 32 arrived at 3.11 us and neither race asked, so the ladder skipped 0.632 V, its 40 main levels and the band points, ran the three overshoot levels, and printed alias_levels = 1. In the CI run of commit 0682cd4 the faults check caught rescue2_cut so at ss_cold (0 at tt and ff_hot), and rescue_cut at 0.540 V at tt, where its main ladder stopped, and at 0.644 V at ss_cold, in the stall deck; rescue_cut asked at every level at ff_hot. The CI run of commit fb0eab3, with the ladder in three decks and comp_offset_corners read from bench comp (clean clone, 2026-12-26), caught all five faults in 1480 s: stage_missized at 15.86 and 28.70 mV at tt and ff_hot (5.74 mV at ss_cold), rescue_cut at 0.540 V at tt and 0.644 V at ss_cold, and rescue2_cut at 0.644 V at ss_cold.

Checks of the figures
---------------------

Each kind of figure that signoff does not simulate again was compared once with a second simulation or the plan.

- threshold_mv against arrival. The figures in this item come from hand runs on the extracted comparator of commit e75631f at tt, nominal (2026-12-23). Bench arrival (``signoff sim signoff/sc2to1.toml arrival --corner tt``) gives the line ends at VOUT = VREF 2.6 ps apart in the rising race and 43 ps in the falling one, and the pin outputs 16.5 ps (output later) and 11.2 ps (output earlier). Divided by the dline bench's 177.5 and 185.6 ps/mV at tt, that predicts +0.1 and -0.1 mV at the pins, against +2.75 and +1.26 mV measured by comp and decide. The two do not agree: the flip sits about 2.6 mV (rising) and 1.3 mV (falling) above equal pin arrivals. Three more runs looked for the cause:

  - Gain at the pins. Bench arrival now repeats the races 4 mV above VREF. The lines' lead grows by 189 and 173 ps/mV, as in the dline bench, but the pins' lead grows by only 95 and 94 ps/mV. The pin nets of a race are coupled to each other: pref_r1 and pout_r1 share 6.9 fF on adjacent tracks of the channel over the pair, and pout_r1 and pref_r2 6.4 fF, of 13 to 16 fF on each net. The pin that falls first pulls the other one down with it, which halves the lead that the arbiter sees.
  - Load of the pin nets (hand edit of the extracted netlist, not committed). pout_r1 carries 16.2 fF of wiring and pref_r1 13.0 fF. A capacitor of 3.23 fF from pref_r1 to VSS moved the rising threshold from +2.75 to +0.25 mV, so at tt the rising offset follows the unequal load of the two pin nets. With every coupling between pin nets moved to VSS instead (hand edit), the pins' lead grew by 214 and 175 ps/mV, but 12 samples (seeds 1 to 12) gave thresholds no smaller than before: the rising ones rose by 1.2 mV on average. The coupling does not set the sigma; the lines do.
  - Balanced tracks (layout, not kept). The channel planner was given an order that puts each race's two VOP1 nets side by side with a net of the other race on their outer sides. The pin nets then carried 14.7 and 15.3 fF (rising) and 12.3 and 12.4 fF (falling). The nominal thresholds moved from +2.75/+1.26, -0.31/+0.25 and +2.25/+1.75 mV at tt, ss_cold and ff_hot to +1.43/+0.47, +2.40/+0.81 and +3.25/-0.67 mV, and 30 samples at tt gave abs(mean) + 3 sigma 22.67 mV, against 22.26 mV. At ss_cold and ff_hot something besides the load sets the offset, so the change was not kept.

  On the comparator with the second rescue taps (commit cd20d5c, whose channel over the pair carries two more nets and so other tracks), bench arrival at tt gives the pins 34 ps (rising race) and 188 ps (falling race) early on the output line at VOUT = VREF, which predicts -0.2 and -1.0 mV, against +1.25 and +0.75 mV from decide: the flip now sits 1.4 and 1.8 mV above equal pin arrivals. The offset stays in signoff/pending (monocap:study:comp_offset_split): at tt its rising part follows the load of the pin nets, and its cause at the other corners and in the falling race is not shown.
- decision_ns against its parts. Bench path (benches/path.sp, run by hand) drives each leaf alone from the leaf that drives it in the comparator, without wiring. The dline race plus the path from stage 32 to VOP1 gives 35.9, 103.8 and 24.3 ns at tt, ss_cold and ff_hot, against 43.3, 128.4 and 28.1 ns from decide and 42.6, 123.4 and 28.0 ns from bench arrival: 13 to 19 % below. Almost all of the difference is in the pin and the sel shifter. With the extracted wiring of the pin nets (13 to 16 fF each) added as capacitors in a trial, the pin took 1.57, 4.94 and 1.01 ns and the sel shifter 4.01, 13.49 and 2.02 ns, against 1.93, 6.14, 1.14 and 4.64, 15.75, 2.35 ns in bench arrival. The check would catch a factor of 2 or a missing stage.
- vop2_margin_mv against the plan. The plan's table, interpolated, gives 34, 69 and 117 mV at ss_cold, tt and ff_hot for tap 20; decide measured 33.5, 71.1 and 122.8 mV (the worse sense).

CPU time
--------

Measured on this machine (8 cores) in the run above: the whole ``signoff run`` took 29.4 minutes and 115 CPU-minutes. Each run of a bench is one ngspice thread, so the sum of the run times is the CPU time of a bench:

.. list-table::
   :header-rows: 1

   * - Step
     - CPU
   * - comp, 30 samples at tt
     - 21.4 min (mean 7.97 searched levels a sample, 5 to 11)
   * - decide, three corners
     - 12.9 min
   * - ladder, three corners
     - 23.0 min
   * - dline, three corners
     - 1.1 min
   * - faults (stage_missized runs comp again, rescue_cut runs the ladder again, ring_gap runs make check-rings), with their builds
     - about 53 min (the whole run less the parts above and drc, lvs and pex)

On two cores (``taskset -c 6,7 .ci/run`` on a clean clone of commit e32dc07, 2026-12-23, with other runs on the remaining six cores) CI took 77.9 minutes and 131 CPU-minutes: setup, gds, tests and the ring check 48 s, and ``signoff run`` 4626 s, of which drc, lvs and pex 204 s, spec 2298 s and faults 2327 s (stage_missized, a second comp bench of 30 samples, is most of it; rescue_cut stopped its ladder at 0.70 V at ss_cold and 0.54 V at tt). That is over the 60 minutes asked, but six other runs shared the machine; the CI run on record for commit e75631f ended in 2460 s, inside the 60 minutes. The comp bench's own CPU time is what stays in signoff/pending (monocap:ci:budget).

With the second rescue taps, ``.ci/run`` on a clean clone of commit be7262d (started on cores 0 and 1, 2026-12-23; after 19 minutes its affinity was widened to every core, once signoff had set its worker count from the two) took 83.0 minutes and 152 CPU-minutes, with signoff 4918 s: spec 2248 s and faults 2669 s, rescue2_cut being a third ladder fault. The CI run on record for be7262d ended in 2559 s.

The run of commit cd20d5c (five cores, 2026-12-23, with other hand runs on the machine, some on the same cores) took, as the sum of each bench run's time from its deck to its last file: comp 31.9 min, decide 20.0 min, ladder 34.3 min and dline 1.2 min, with spec 1305 s of wall time. The comparator with the second rescue taps has two more arbiters, two more shifters and four more pins to simulate, and the sharing of cores inflates these figures; they were not measured alone.

The comp bench is five or more times the 4 CPU-minutes asked. A run of the search takes about 7 s, nearly all of it in device evaluation at the edges of the two races (723 time points, 29 % of them rejected), so the length simulated matters little: a race gap of 70 ns in place of 150 ns saved 8 %. What was cut: the races are 150 ns apart instead of 290 ns, and the search starts from a secant on the pin arrivals. What was tried and not kept, on sample 2: reltol 1e-3 took 21 s in place of 66 s but moved the thresholds by up to 5.5 mV; device bypass took 49 s and moved them by 1.1 mV; the gear method moved the rising threshold by 2 mV and ran slower. The ladder at reltol 1e-3 answered "no request" at 0.74 V at ss_cold, where the default asks, so it stays at the project's reltol of 1e-4 with device bypass. A planted fault that fails the ladder now stops each of its decks at its first failing level, so rescue_cut costs a fraction of a ladder.

Not run
-------

- A ladder that judges the beyond levels (a hold past 10 us, or a judgment from the first edge's own race).
- The 30 samples at ss_cold and ff_hot on the comparator with the second rescue taps; the figures above are of commit e75631f.
- A planted coupling fault in the level shifter (R27).
- The larger line stage of R32 to R38 in layout; only its schematic runs were made.
