Power stage
===========

The power stage of sc2to1 is 16 slices in parallel. Each slice is a whole 2:1 series-parallel cell: one flying capacitor, four switches and its own phase driver. In phase 1 the capacitor sits in series between VIN and VOUT and charges to VIN - VOUT; in phase 2 it sits across VOUT. The sequencer toggles a slice's phase bit, and every toggle moves a charge of Cs (VIN - 2 VOUT) into VOUT.

.. list-table::
   :header-rows: 1

   * - Switch
     - Device
     - Connects
     - On in
     - Width
   * - S1
     - pfet_01v8_hvt
     - top plate to VIN
     - phase 1
     - 6 um
   * - S2
     - nfet_01v8
     - bottom plate to VOUT
     - phase 1
     - 8 um
   * - S3
     - nfet_01v8
     - top plate to VOUT
     - phase 2
     - 8 um
   * - S4
     - nfet_01v8
     - bottom plate to VSS
     - phase 2
     - 4 um

All four are at L 0.15 um. The met3 plate of the capacitor carries the substrate parasitic, so it is the bottom plate, which swings by VOUT, and the top plate swings from VOUT to VIN. S2 and S3 have their source on VOUT and their body on VSS, so they see about 1.0 V of gate drive with body effect, and they set the widths.

Slice cell
----------

``monocap::slice slice -rows 4 -cols 5 -w1 6.0 -w2 8.0 -w3 8.0 -w4 4.0`` builds the slice of the release. It builds its parts first, each a cell of its own that signoff checks alone: one-segment switch banks slice_s1 to slice_s4, the flying capacitor slice_cfly (``monocap::mim_array -unit 50 -dummies 1``) and the phase driver slice_pdrv (doc/phase_driver.rst).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Range
     - Layer
   * - PHASE
     - input
     - VIN
     - 0 or 1.8 V, high for phase 1
     - metal3 at the left edge, on the trunk of the driver's PHASE pin in the gate channel
   * - VIN
     - supply
     - 1.8 V
     - 1.8 V
     - metal5 bus, 2 um
   * - VOUT
     - inout
     - 0.8 V
     - 0.7 to 0.9 V
     - metal5 bus, 2 um
   * - VSS
     - ground
     -
     - 0 V
     - metal5 bus, 2 um

The driver lies along the bottom, above three metal5 buses (VSS, VOUT, VIN from the bottom). The banks sit in one row over a routing channel that carries the gate nets g1 to g4 from the driver's top edge to the banks' gate stubs. The order is S1, S3, S2, S4, so that the two switches of the top plate sit together, and so do those of the bottom plate. The top plate runs on metal5 from via stacks on the drains of S1 and S3 to the capacitor's metal5 spine, and the bottom plate on metal3 from the drains of S2 and S4 to its metal3 plate. Every rail and body strap of a bank, and each rail of the driver, drops on a metal4 strap to its bus. The nets g1 to g4, top and bot are labelled for the benches. The slice is 403.6 x 300 um (0.121 mm2 in signoff's figures), of which the capacitor takes 355.5 x 300 um.

Switch segments
---------------

A switch segment is built from units swn (nfet_01v8) and swp (pfet_01v8_hvt) of two 1 um fingers on a shared drain, each with its own tap, so a segment of W um is W/2 abutted units. The kit's models are binned by width, and a 1 um finger is far weaker than a wide one where the gate drive is small. Bench ron measures ten 1 um fingers of each switch in its own bias, with 10 mV across it (``signoff sim signoff/sc2to1.toml ron --corner tt,ss_cold,ff_hot --schematic``, tools/ron_table.txt):

.. list-table::
   :header-rows: 1

   * - ohm um
     - tt
     - ss_cold
     - ff_hot
   * - S1, pfet_01v8_hvt, source on VIN
     - 4191
     - 4697
     - 3667
   * - S2 and S3, nfet_01v8, source on VOUT
     - 4875
     - 9674
     - 3598
   * - S4, nfet_01v8, source on VSS
     - 821
     - 740
     - 939

At ss_cold one 10 um nfet as S2 measures 486.5 ohm in the same bias (the first version of bench ron, on an earlier state of this change that is not in the history), which agrees with the plan's 486 ohm, while ten 1 um fingers measure 967 ohm. The plan's 4 um switches would therefore miss the path limit with this unit: a 4 um S2 alone is 2419 ohm. In hand runs on an extracted 6 um segment at ss_cold, fingers of 2 um gave 1118 ohm against 1612 ohm for 1 um fingers, so a unit of wider fingers would cut S2 and S3 by about a third. It is not drawn.

Sizing
------

``tclsh tools/sizing.tcl`` reads that table and the plan's figures (VIN 1.8 V, VOUT 0.8 V, decisions at 2 MHz, M = 16, k1 = 2, Cs = 180 pF). At full load each slice switches at k1 f_dec / (2 M) = 125 kHz, so a phase lasts 4 us, and settling within a quarter of it allows 5.6 kohm. The path limit of 2400 ohm at ss_cold is therefore what sets the widths. The script splits each phase between its two switches and rounds up to the 2 um unit, which gives S1 4 um, S2 and S3 8 um and S4 2 um, with phase 1 at 2384 ohm at ss_cold. That leaves no room, so the slice takes S1 6 um and S4 4 um (``-w1 6 -w2 8 -w3 8 -w4 4``), which puts phase 1 at 1992 ohm. The bank's capacity is k1 f_dec Cs (VIN - 2 VOUT) = 144 uA at 180 pF and 128 uA at cap low.

The output impedance of one slice switched at a rate f, with ideal switches of resistance R1 to R4, is 1/(4 Cs f) when it settles in each phase (slow switching) and (R1 + R2 + R3 + R4)/2 when it does not (fast switching). The script prints these, their root sum of squares, the bank's figures, and the impedance of ideal resistive switches, SSL (1 - e^-(x1 + x2)) / ((1 - e^-x1)(1 - e^-x2)) with x = T / (2 R_path Cs) for each phase. With ``-values build/signoff/sc2to1/spec/values.csv`` it prints the extracted slice's figures beside its own.

The extracted slice, from ``signoff run signoff/sc2to1.toml`` in .ci/run on a clean clone of commit befb87a (eight cores of this machine, 2026-12-25; its spec table is doc/sc2to1_spec_table.md), benches slice and openloop, read from its values.csv and run logs; CI runs of earlier states of this change that are not in the history gave the same figures (2026-12-24 and 25). Bench slice holds each phase and reads the path resistance as the real part of the impedance seen from VOUT at 1 MHz, and Cs from its imaginary part. It then toggles PHASE into phase 1 and back, and times every gate at VIN/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold
     - ff_hot
   * - rpath_p1_ohm, S1 and S2
     - at most 2400 ohm
     - 1271
     - 1896
     - 1038
   * - sizing.tcl, phase 1
     -
     - 1308
     - 1992
     - 1061
   * - rpath_p2_ohm, S3 and S4
     - at most 2400 ohm
     - 791
     - 1316
     - 672
   * - sizing.tcl, phase 2
     -
     - 815
     - 1394
     - 684
   * - cs_p1_pf
     -
     - 184.0
     - 163.8
     - 205.3
   * - dead_min_ns, dead_max_ns
     - 2 to 5 ns
     - 3.30, 3.63
     - 3.71, 4.10
     - 2.95, 3.23
   * - settle_ns, 1% of the plate step
     - at most 4000 ns
     - 1140
     - 1688
     - 1019
   * - leak_vin_na, worse phase
     - at most 100 nA
     - 0.064
     - 0.061
     - 5.05
   * - zout_250k_ohm
     -
     - 5529
     - 6249
     - 4948
   * - zout_1m_ohm
     -
     - 1697
     - 2816
     - 1436
   * - zout_4m_ohm
     -
     - 1324
     - 2868
     - 1022

Every slice row is met. The sizing script reads the path 3 to 5% high against the extracted slice; its table is of the devices alone, with 10 mV across them, while bench slice also sees the driver's full gate swing. Cs follows the kit's cap corners (cap low at ss_cold, cap high at ff_hot). The dead time is set by the driver's delay elements and stays within 2.95 to 4.10 ns. The VIN leakage at ff_hot is mostly the driver's (4.7 nA alone, doc/phase_driver.rst). The openloop figures sit beside the script's in its ``-values`` output.

The openloop bench holds VOUT at 0.8 V with a source and reads the mean current over whole periods, after 5 us in which the flying capacitor's mean voltage settles. The slow- and fast-switching figures assume such a stiff output. With a current load into a bench capacitor of a few hundred pF, the output moves at each toggle and the figure no longer is the slice's impedance.

The script's output for the widths of the slice, with the extracted figures of that run of commit befb87a (``tclsh tools/sizing.tcl -w1 6 -w2 8 -w3 8 -w4 4 -values build/signoff/sc2to1/spec/values.csv``). Its impedances use the nominal 180 pF at every corner, while the simulated slice has the extracted Cs of each corner:

.. code-block:: text

   VIN 1.8 V, VOUT 0.8 V, f_dec 2 MHz, M 16, k1 2, Cs 180 pF, R_path at most 2400 ohm, settling in 0.25 of a phase, width step 2 um
   on-resistance from tools/ron_table.txt
     Written by tools/ron_table.tcl from the run logs of bench ron: signoff sim signoff/sc2to1.toml ron --corner tt,ss_cold,ff_hot --schematic, run 2026-12-25 02:02 UTC at commit befb87a.

   FULL LOAD
   slice switching rate     125 kHz (phase 4 us)
   capacity of the bank     144.0 uA at Cs 180 pF, 128.2 uA at cap low (160.2 pF)
   path limit               2400 ohm from R_path max (R_path max 2400 ohm, settling allows 5556 ohm)

   SWITCH WIDTHS
   switch  device          connects                   needs  computed     used  set by
   S1      pfet_01v8_hvt   top plate to VIN         3.94 um      4 um     6 um  phase 1 R_path max at ss_cold
   S2      nfet_01v8       bottom plate to VOUT     6.84 um      8 um     8 um  phase 1 R_path max at ss_cold
   S3      nfet_01v8       top plate to VOUT        6.84 um      8 um     8 um  phase 1 R_path max at ss_cold
   S4      nfet_01v8       bottom plate to VSS      0.62 um      2 um     4 um  phase 2 R_path max at ss_cold, at the smallest step

   AT FULL LOAD                                tt    ss_cold     ff_hot
   R of S1                        ohm       698.5      782.9      611.1
   R of S2                        ohm       609.4     1209.3      449.7
   R of S3                        ohm       609.4     1209.3      449.7
   R of S4                        ohm       205.2      185.1      234.6
   path, phase 1                  ohm      1307.9     1992.2     1060.8
     simulated, layout            ohm      1271.0     1896.0     1037.6
   path, phase 2                  ohm       814.6     1394.4      684.4
     simulated, layout            ohm       791.2     1315.8      672.2
   R_path Cs, phase 1             us        0.235      0.359      0.191
   R_path Cs, phase 2             us        0.147      0.251      0.123
   slow switching, one slice      ohm     11111.1    11111.1    11111.1
   fast switching, one slice      ohm      1061.2     1693.3      872.6
   combined, one slice            ohm     11161.7    11239.4    11145.3
   slow switching, bank           ohm       694.4      694.4      694.4
   fast switching, bank           ohm        66.3      105.8       54.5
   combined, bank                 ohm       697.6      702.5      696.6

   OPEN LOOP, ONE SLICE                        tt    ss_cold     ff_hot
   at 250 kHz                     ohm      5656.0     5807.9     5623.7
     simulated, layout            ohm      5528.5     6249.2     4948.2
     resistive switches           ohm      5556.7     5578.6     5555.7
   at 1 MHz                       ohm      1747.9     2190.0     1640.3
     simulated, layout            ohm      1697.3     2816.4     1436.2
     resistive switches           ohm      1625.0     2066.3     1522.5
   at 4 MHz                       ohm      1116.6     1728.5      939.1
     simulated, layout            ohm      1323.7     2867.5     1022.2
     resistive switches           ohm      1100.9     1717.7      920.3

Checks of the figures
---------------------

- Slow switching. At 250 kHz the measured impedance is 5529, 6249 and 4948 ohm, against 1/(4 Cs f) = 5434, 6105 and 4870 ohm with the Cs that bench slice extracts at each corner: 1.7, 2.4 and 1.6% high, the small part the finite path resistance adds (the resistive-switch figure of the next item is 5435, 6116 and 4870 ohm).
- Fast switching. At 4 MHz the fast-switching limit (R1 + R2 + R3 + R4)/2, that is twice the on-resistance for equal switches, is 1031, 1606 and 855 ohm from the extracted path resistances, and the figure of ideal resistive switches of those values with the extracted Cs is 1070, 1637 and 892 ohm. The measured 1324, 2868 and 1022 ohm are 24, 75 and 15% higher. A transient run of ideal switches and resistors (1472 and 904 ohm paths, 180 pF) gave 1224 and 1704 ohm at 4 and 1 MHz, the resistive-switch formula within 0.1%, so the excess is the transistors'. One 1 um finger as S2 at ss_cold, swept by hand in DC (gate 1.8 V, source 0.8 V), has 9.36 kohm um at 5 mV across it, 12.9 at 50 mV and 18.7 at 100 mV, and at tt 4.79, 5.68 and 7.03 kohm um. A phase starts with up to about 0.15 V across the path at 4 MHz, most of it across S2 or S3, whose gate drive is only 1 V, so their resistance while charge moves is well above the small-signal figure. This stands in signoff/pending (monocap:study:openloop_fast) until the converter benches show what it costs.
- Dead time. A hand reading of the gate waveforms of a tt run of bench slice (``signoff sim signoff/sc2to1.toml slice --corner tt``, 2026-12-24, on the slice of an earlier state of this change that is not in the history) at the edge into phase 1 (samples around VIN/2, interpolated): G3 crosses at 100.464 ns and G4 at 100.453 ns, G1 at 103.877 ns and G2 at 104.100 ns, so S1 waits 3.413 ns and S2 3.636 ns after the later of S3 and S4, against 3.412 and 3.635 ns from the bench in that run (3.414 and 3.636 ns in the run of 2f285ee above).
- Flying capacitance. The kit's MiM figure times the drawn plates (20 units of cap_mim_m3_1 and cap_mim_m3_2, 46 x 48 um each, with the models signoff simulates: 2.0 fF/um2 on widths 0.15 um longer at tt, 1.78 fF/um2 on widths 0.055 um longer at cap low) gives 177.8 pF at tt and 157.6 pF at cap low. Bench slice reads 184.0 pF at tt and 163.8 pF at ss_cold; extraction adds about 5.8 pF of metal3 to metal4 overlap between TOP and BOT inside the capacitors' own area, which Magic counts beside the devices.

Not run
-------

- The slice has no planted fault yet; the quarter-width faults of the plan wait for the converter benches (signoff/pending).
- The openloop bench holds VOUT with a source; a run into a current load with the converter's 100 pF output capacitor, and any run of 16 slices together, wait for the converter top.
- The mismatch of the slice, and the corners sf_cold and fs_hot, were not run.
