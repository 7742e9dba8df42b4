Delay line
==========

The comparator races one clock edge through two delay lines, one powered from VREF and one from VOUT, and the supply difference shows up as a difference in arrival time. The line is dl32, 32 abutted stages of the stacked inverter sinv with a tap after stage 24.

Stacked inverter
----------------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
   * - two in series, OUT to VSS
     - nfet_01v8_lvt
     - 0.42
     - 0.15
   * - two in series, OUT to VDD
     - pfet_01v8_lvt
     - 0.84
     - 0.35

All four gates are on IN. The lvt devices keep the line fast at ss and -40 C, and the stack keeps the leakage of the off half of the line low. The pull-up stays at 0.84 um with the minimum lvt length of 0.35 um because of the leakage at ff and 125 C (design review R9).

The cell is 1.80 um by 3.20 um, with VSS on met1 along the bottom, VDD on met1 along the top and the n-well running edge to edge. It carries its own n-tap and p-tap, so it is clean alone. The n-well is tied to this cell's VDD only, because the two lines of a pair run from different supplies. IN reaches the left edge and OUT the right edge on met1 at the same height, so stages join by abutment. The p-implant over the p-tap extends 0.075 um below the cell, so the cell is meant for rows that abut left to right.

Tiler
-----

``monocap::delay_line NAME -stages N -stack S -tap T`` places N stages (2 to 256) and brings out IN, OUT, TAP, VDD and VSS. TAP is the output of stage T, taken from the met1 joint after that stage through a via to a met2 pin at the top edge. T runs from 1 to N-1. Stage N drives OUT, and LVS cannot match two ports on one net unless the netlist joins them with an ideal element. Only a stack of 2 is drawn.

Bench
-----

The dline bench races two extracted dl32 lines from the same edge, one at 0.800 V and one at 0.790 V. The edge rises at 20 ns and falls at 520 ns, half a 1 MHz period later, with 0.1 ns transitions and a swing of 0.8 V. Each output and each tap carries 2 fF to stand for a flip-flop pin. The bench prints:

- race_rise_ns and race_fall_ns, from the input crossing 0.4 V to the 0.8 V line's output crossing 0.4 V, for each edge sense,
- ps_per_mv_rise and ps_per_mv_fall, the arrival time of the 0.79 V line less that of the 0.80 V line, divided by 10 mV,
- leak_ua twice, the mean supply current of the 0.8 V line with its input held high (420 to 515 ns) and held low (620 to 700 ns).

The tests run the bench on a stand-in line, an RC of 10 ns charged to its own supply and sensed at 0.4 V, whose race times, gains and leakage follow by hand. They catch a swapped edge, a swapped line or a lost factor, and they also check that a line which never switches prints no race figures.

The transient runs at reltol=1e-4 with a 50 ps maximum step. In direct ngspice runs of the bench on the schematic line at tt, a 500 ps maximum step moved the race by 0.12 ns and a 100 ps step by 10 ps, both against a 20 ps step.

Results
-------

The extracted figures come from ``signoff run signoff/sc2to1.toml`` on the layout of commit 373f4dc (build/signoff/sc2to1/spec/values.csv). The schematic figures come from ``signoff sim signoff/sc2to1.toml dline --schematic`` on the same sources.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - race_rise_ns, extracted
     - 30.4
     - 90.2
     - 20.1
     - at most 100
   * - race_fall_ns, extracted
     - 30.5
     - 88.2
     - 20.5
     - at most 100
   * - ps_per_mv_rise, extracted
     - 178
     - 1284
     - 66
     - at least 40 (stretch)
   * - ps_per_mv_fall, extracted
     - 186
     - 1326
     - 71
     - at least 40 (stretch)
   * - leak_ua, extracted, worse of the two
     - 0.007
     - 0.0003
     - 2.43
     - at most 2.5
   * - race_rise_ns, schematic
     - 24.2
     - 65.1
     - 17.1
     -
   * - ps_per_mv_rise, schematic
     - 136
     - 889
     - 55
     -

Every binding row passes at every corner. The margin is thin in two places. The race at ss_cold takes 90 ns of the 100 ns allowed, and the leakage at ff_hot is 2.43 uA against 2.5 uA.

Comparison with the plan
------------------------

The plan's figures for 32 lvt stages at tt are a race of 23 to 26 ns and 95 to 130 ps/mV. The schematic line matches the race (24.2 ns) and is a little more sensitive (136 to 143 ps/mV). The extracted line is 26% slower at tt and 39% slower at ss_cold, and its sensitivity grows with it (178 to 186 ps/mV at tt). At ss_cold the race fell to 73.7 ns with the extracted wiring capacitors removed and to 81.7 ns with the junction areas removed, against 90.2 ns with both. The wiring left is mostly the edge capacitance of the gate poly and the short met1 of IN and OUT, which the device sizes fix. The plan's 44 to 55 ns at ss_cold was a schematic figure and does not hold after extraction.

The leakage at ff_hot agrees with a hand calculation. With the input held, 16 stages have their pull-up stack off, and the plan's 166 nA/um for a stacked lvt pfet pair at 0.8 V, ff and 125 C gives 16 x 0.84 um x 166 nA/um = 2.23 uA. The 16 off nfet stacks add the rest of the 2.43 uA measured. Both held states leak the same to within 0.1%, as expected from the even split of the stages.

Consequences for the comparator
-------------------------------

The edge-to-gate latency at ss_cold must stay within 150 ns (design review R2). The reference line alone now takes 90 ns of it, which leaves about 60 ns for the race flip-flop, the level shifter, the sequencer, the non-overlap generator and the gate driver.

The large-error margin of the tap moves as well. VOP2 asserts when stage 24 of the output line arrives after stage 32 of the reference line, so to first order the margin is the delay of 8 stages divided by the sensitivity of 24, which is the race time over three times ps_per_mv. From the extracted figures that gives about 56 mV at tt, 23 mV at ss_cold and 100 mV at ff_hot. The ss_cold estimate is under the 30 mV that design review R1 asks, so the tap is likely to move below 24. This is a linear estimate only, and the margin is measured on the comparator's own bench (pending rows comp_latency and monocap:study:margins).
