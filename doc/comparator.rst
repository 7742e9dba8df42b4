Comparator
==========

The comparator decides VOUT against VREF twice per clock period, once on each CLK edge, with no amplifier. Each edge is launched from one node into two delay lines of 32 sinv stages, the reference line on VREF and the output line on VOUT. A line on a lower supply is slower, so the order in which the taps of the two lines arrive says which supply is higher. Three arbiters per edge sense compare stage 32 of the reference line with stages 32, 20 and 8 of the output line, and their decisions become VOP1, VOP2 and the rescue flag at VIN levels.

Design
------

Lines and pins
~~~~~~~~~~~~~~

The two lines are the pair ``comparator_pair``, built by ``monocap::pair`` with ``-loads pins``. Stage i of both lines sits side by side in one closed p+ guard ring, in separate n-wells. Every arbiter input comes from a pin, an rinv on the tap, powered from VREF. The rising race is decided on even taps (32, 20, 8) and the falling race on the odd stage before each (31, 19, 7), so that every pin output falls when its tap arrives. Each tap carries as many pins on one line as the same tap on the other, and dummy pins (dpin) fill the difference.

.. list-table::
   :header-rows: 1

   * - Tap (rising race / falling race)
     - Reference line
     - Output line
   * - stage 32 / 31
     - pins of VOP1, VOP2 and rescue, and one race-done pin
     - pin of VOP1 and three dummies
   * - stage 20 / 19
     - one dummy
     - pin of VOP2
   * - stage 8 / 7
     - one dummy
     - pin of the rescue

A line that never moves (VOUT near 0, or a dead line) never moves its pins, so the reference pin falls first at every arbiter and charge is requested.

Arbiters instead of race flip-flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each decision is taken by an arbiter (rarbn), two cross-coupled NOR gates that keep whichever input fell first. A D flip-flop clocked by the reference line has a setup time that becomes an offset. In a schematic study with a static transmission-gate flip-flop (lvt, 0.8 V) the threshold sat at +3 to +8 mV over tt, ss_cold and ff_hot, and at 0 to -4 mV with the flip-flop's input inverter removed. An arbiter is symmetric, and the same study put its threshold within 0.25 to 0.75 mV of zero at all three corners. All six arbiters are NOR arbiters, reset while both pins are high, which is after a race of the other sense.

Level shifters take the arbiter outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The level shifter (lshift) of each decision takes YA (reference first, a request) on A and YB (output first) on AB. In reset both arbiter outputs are low, both input nfets of the shifter are off, and the shifter's cross-coupled pfets hold the last decision of that arbiter. A shifter draws no static current in either state.

An earlier version buffered each arbiter output with an rinv and fed the shifter from the requesting side through two rinv in series. At ss_cold that path was too slow: with VOUT 3 mV above VREF the output pin led by 4 ns, yet the shifted decision arrived 4.3 ns after the latch had closed, so VOP1 kept the request that a reset arbiter shows and asked for charge up to about +8 mV. The direct drive removes two rinv delays, and the arbiter's pfets grew from 0.42/0.5 to 0.84/0.5 (0.84/0.35 leaked 852 nA per arbiter in reset at ff_hot, design review R28). Two cross-coupled keeper nfets (nfet_01v8 0.42/1) hold the shifter's low node while both inputs are low (R27). A race that an arbiter has not resolved when the latch closes now repeats that arbiter's previous decision, one period old, instead of a request. The change had its own review (doc/design_review.rst, R26 to R31).

Decision logic at VIN
~~~~~~~~~~~~~~~~~~~~~

- The race-done pins on reference stages 32 (DONE_R) and 31 (DONE_F) drive the A and AB inputs of the sel level shifter directly, so sel goes high after a rising race and low after a falling one. An earlier chain of two rinv after DONE_R cost about 10 ns at ss_cold (R29).
- Three inverting multiplexers (vmuxi) pick the rising-race or falling-race decisions by sel.
- NAND gates form VOP1 = request 1 or rescue and VOP2 = request 2 or rescue. RESCUE itself is an output too.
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
     - 0.8 V, reference line, pins and arbiters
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
     - rises when the decision of a race is settled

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

``monocap::comparator NAME ?-stages N? ?-rescue R? ?-tap T?`` builds the pair NAME_pair and places it at the bottom, with two rows of leaves above it, the VREF row (the six arbiters) and the VIN row (CLK buffer, seven level shifters and the decision logic). Nets run on met2 drops and met3 trunks in three channels: over the pair, between the rows and over the rows. A pair net of the VIN row alone (the launch node and the race-done pins) rises on one met2 drop past the end of the VREF row. The netlist is written from the arguments, never from the drawing.
