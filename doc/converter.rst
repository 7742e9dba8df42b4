Converter
=========

sc2to1 is sixteen power slices, the comparator, the sequencer that turns the comparator's decisions into slice toggles, and the 100 pF output capacitor, laid out as one cell by ``monocap::build sc2to1``. The command takes only the design's name. It rebuilds its parts under the names that the benches use (slice, comparator and sequencer, with the release sizes) and draws the output capacitor sc2to1_cout, 4 x 6 mim_out_50 units in a ring of mim_out_dummy_50, 106.7 pF at tt by the kit's figure of 4.45 pF a unit.

Floorplan
---------

The cell is 1031.8 um wide and 2813.9 um tall (2.903 mm2), from the bottom:

- The sequencer (x 50 to 895.9 um, 17.8 um tall) and, at its right, the comparator (x 905.8 to 1033.6 um, 52.5 um tall).
- One routing channel over both (y 54.0 to 67.8 um) with the phase bits, the decisions, the comparator's supplies and the inputs CLK, VREF and EN, on met2 drops and met3 trunks like the tilers' own channels.
- Three met5 buses for VSS, VOUT and VIN (4 um tall, 2 um apart) that join the straps of both columns.
- Two columns of eight slices from y 89.8 um, the rows 302 um apart. A slice's flying-capacitor ring carries its own bottom-plate net on met3, so the rows and the columns keep a gap (2 and 8 um) rather than abutting.
- The output capacitor over the left column, with a 10 um gap for the same reason.

Each column has a 48 um channel on its left. Slice k's phase line leaves the slice on met3 at its left edge and turns down the channel on met2, at 2 um plus one micron for each row, to the routing channel. The VSS, VOUT and VIN straps are met4, 8 um wide at 12, 22 and 32 um into the channel, and every slice's met5 buses reach them through a via4. The left column's straps run down to the sequencer's rails and up to the output capacitor, whose TOP spine takes a met5 stub from VOUT and whose BOT plate a met3 stub from VSS.

``signoff run signoff/sc2to1.toml`` in .ci/run on a clean clone of commit befb87a (2026-12-25) passed drc and pex for all 45 cells and lvs for all but the three guard-ring pieces of the tool rows in signoff/pending, and printed the area of the stretch row as 2.903 mm2 against 0.06 mm2 (2.905 mm2 in a CI run of an earlier state of this change that is not in the history, before the counter's NAND became an inverter and the sequencer 0.46 um narrower).

The comparator sits under the far end of the right column's flying capacitors. The switch banks and phase drivers of every slice lie within 45 um of the slice's left edge, so the delay-line pair is more than 250 um from the nearest of them (slice 8, at x 507.6 to 553 um), and only the routing channel and the capacitor array lie between them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Range
     - Pin
   * - VIN
     - supply
     - 1.8 V
     - 1.8 V, at which the rows are stated. At 1.62 V and ss_cold with 100 uA, VOUT falls below row 1's window.
     - met4 strap, x 32 to 40 um at the bottom edge
   * - VREF
     - input
     - 0.8 V
     - reference, powers the reference line and the race flip-flops. It needs a low-impedance source (a buffer, or decoupling at the pin), because it draws charge at every race and a source resistance lowers the comparator's threshold and mean VOUT with it. Every figure in these notes was taken with VREF from an ideal source, at 0.8 V unless a run says otherwise.
     - met2, x 43.9 to 44.1 um at y 67.8 um
   * - CLK
     - input
     - VIN
     - 0 to VIN, 1 MHz, 50% duty
     - met2, x 41.9 to 42.1 um at y 67.8 um
   * - EN
     - input
     - VIN
     - 0 to VIN, low clears the sequencer and holds every slice in phase 2
     - met2, x 45.9 to 46.1 um at y 67.8 um
   * - VOUT
     - output
     - 0.8 V
     - the regulated output, also the supply of the output line
     - met4 strap, x 22 to 30 um at the bottom edge
   * - VSS
     - ground
     - 0 V
     - common ground and substrate
     - met4 strap, x 12 to 20 um at the bottom edge

CLK, VREF and EN are labelled where the channel ends under the left column, inside the cell, and not on its edge. The LEF view that will need them on the edge is pending.

The comparator's RESCUE output is left open: VOP1 and VOP2 already carry it.

Sequencer
---------

The sequencer runs at VIN and is clocked by the comparator's STROBE, one decision for each CLK edge. It holds a 4-bit pointer, a phase bit for each slice and a 3-bit start-up counter, all in flip-flops with an asynchronous clear. Each phase bit is the PHASE input of its slice's phase driver, high for phase 1.

.. list-table::
   :header-rows: 1

   * - At a rising edge of STROBE
     - Slices toggled
     - Pointer
     - Counter
   * - EN low (at any time, not only at an edge)
     - every phase bit cleared to phase 2
     - cleared to 0
     - cleared to 0
   * - counter 0 to 3
     - three, from the pointer on, whatever VOP1 and VOP2 say
     - plus 3
     - plus 1
   * - VOP1 alone
     - two, from the pointer on
     - plus 2
     - held
   * - VOP2, alone or with VOP1
     - three, from the pointer on
     - plus 3
     - held
   * - neither
     - none
     - held
     - held

The pointer counts modulo 16, so a toggle from slice 15 goes on at slice 0. After EN rises the counter forces four decisions, then stops at 4. The plan's count was six (design review R14 and R17); four keep the start-up peak under row startup_peak (R39 to R42, and Start-up study below). Every one of the 2^23 states is legal: the counter at 4 to 7 forces nothing, and any pointer and any phase bits are a valid start, so no power-up state can lock the sequencer. VOP2 alone does not occur with the comparator as built, whose VOP2 threshold lies at least 30 mV below that of VOP1 (row comp_vop2_margin), but a low output is the safe reading of it, so it asks for three.

Logic
~~~~~

The whole sequencer is one row of VIN leaves under one routing channel (``monocap::sequencer NAME``, no options), 845.9 um wide and 17.8 um tall. The netlist is written from the row in lib/sequencer.tcl. Its parts, in row order:

- Clock and clear. STROBE low sets a latch of two NAND gates (sl), whose other output, through a vinv and a vdrv, is the clk of the 23 flip-flops, so clk falls with STROBE. Once STROBE is high again, a third NAND and two vdly delay elements clear the latch (clr), and clk rises. EN passes a vinv and a vdrv to their clear inputs.
- Start-up counter. force = NOT c2, from a vinv, is high in states 0 to 3. Each counter bit flips through a vmuxi when force and the lower bits are high.
- Request. go3 = VOP2 or force, go = VOP1 or go3, each with a vdrv because they reach every slice.
- Pointer. It adds 3 when go3 is high and 2 when only go is, through the carries c0 = p0 and go3, c1 = go and (p1 or c0), and c2 = p2 and c1.
- Pointer decode. Four NAND gates on the low bits and four on the high bits, and one NOR for each slice, give d_k, high when the pointer is k.
- Slice k. It toggles when go is high and the pointer is k or k-1, or when go3 is high and the pointer is k-2. A vmuxi then feeds the flip-flop with its own QB or Q, and a vinv and a vdrv drive the phase bit up to 2.4 mm across the converter.

The delay on the clock is what lets the request settle. VOP1 reaches a flip-flop input through seven gates, two of them driving the 846 um row. With one delay element, the extracted sequencer at tt clocked 0.7 ns before gob had turned, and took a wrong toggle. With two, a hand run of the bench's first 460 ns at tt (ngspice on signoff's deck, the extracted sequencer of an earlier state of this change that is not in the history) saw gob settle 1.7 ns after VOP1 started to fall and clk rise 5.9 ns after STROBE. The delay elements then took STROBE itself, and they swallowed the comparator's STROBE after a rising race, which is low for only 4.2 ns at tt (6.2 ns after a falling race), so the converter took only every other decision (Bench startup, below). The latch in front of them keeps clk low from STROBE falling until two delay elements after it rises, however short the low pulse. A hand run of the first 460 ns of the seq deck at tt (ngspice on signoff's deck, the extracted sequencer with the latched clock, of an earlier state of this change that is not in the history, whose counter still forced six decisions) saw clk fall 0.9 ns after STROBE fell and rise 7.75 ns after it rose, 1.85 ns later than before, which the edge-to-gate budget of row comp_latency will carry. The bench holds VOP1 and VOP2 only 1 ns ahead of STROBE, the minimum of row comp_strobe, while the comparator as built gives 3.15 to 3.73 ns (doc/comparator.rst).

Leaf vdffr
~~~~~~~~~~

The flip-flop is one hand-drawn 4 um row leaf, 17.94 um wide, with 28 devices (nfet_01v8 0.42 / 0.15 um, pfet_01v8_hvt 0.84 / 0.15 um). A master latch, open while CK is low, and a slave latch, open while CK is high, each hold their node with a clocked inverter and feed back through a NAND with RB, so RB low forces Q low at once. A clock inverter, a buffer on the master's output and inverters for Q and QB complete it. The gates sit 0.92 um apart on the column grid. The diffusion is shared wherever a Euler path allows it, which leaves four breaks. Inside the leaf the clock, its complement and RB run on met3 and the other nets on met2, below the pins, so the channel's met2 drops from the pins pass nothing.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Range
   * - D
     - input
     - VIN
     - 0 to VIN
   * - CK
     - input
     - VIN
     - 0 to VIN, Q takes D at its rising edge
   * - RB
     - input
     - VIN
     - 0 to VIN, low clears Q asynchronously
   * - Q, QB
     - output
     - VIN
     - 0 to VIN
   * - VDD, VSS
     - supply
     - VIN, 0 V
     - 1.8 V

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Range and use
   * - VOP1, VOP2
     - input
     - VIN
     - 0 to VIN, the comparator's decisions, stable from 1 ns before STROBE rises to the next race
   * - STROBE
     - input
     - VIN
     - 0 to VIN, one rising edge for each decision, after a low pulse as short as 1.0 ns (the seq bench's)
   * - EN
     - input
     - VIN
     - 0 to VIN, low clears the sequencer
   * - PH0 to PH15
     - output
     - VIN
     - 0 to VIN, the phase bit of each slice, high for phase 1
   * - VIN, VSS
     - supply
     - 1.8 V, 0 V
     - the row's met1 rails

Every signal port leaves the top edge of the channel on met2, in the column of its first pin.

Bench seq
~~~~~~~~~

The seq bench runs the extracted sequencer alone through a fixed list of decisions, one STROBE edge each 100 ns, with each phase bit loaded by 300 fF for up to 2.4 mm of met2 to its slice. The flip-flops start from a power-up state that no clear made (pointer 13, counter 7, phase 1 in slices 1, 2, 5, 7, 11, 12 and 13), set by .ic on their slave latches. The 17 decisions then give two and three toggles, VOP2 alone, no request, EN low, two forced decisions, EN low again during the forcing, four forced decisions, and the hand-over to the comparator: three decisions with no request, VOP1, and both, which wraps past slice 15. Every phase bit is read 40 ns after each edge and after the power-up state, and seq_errors counts the bits that differ from the model. STROBE is low from the start to the first edge, and after that for only 1.0 ns (1.5 ns at half VIN, with its edges) before each edge, shorter than any STROBE pulse of the comparator in bench startup (3.85 to 7.4 ns, and 1.86 ns at the first decision after EN at ff_hot, where STROBE falls only to 0.29 V). With STROBE high for 20 ns of each 100 ns, as the bench first had it, the sequencer passed while the converter missed half its decisions.

tools/seq_model.tcl holds the model and the decision list, and writes both benches/seq.sp and the stand-in sequencer of its tests (tests/cases/seq_stub.spice). Its tests check hand-worked decisions, the forcing, the clear, inputs just past each limit, that the committed files are its current output, and that the bench counts exactly one error when the stand-in turns one bit the wrong way.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - seq_errors
     - 0
     - 0
     - 0
     - seq_errors, at most 0: met

The figures come from ``signoff sim signoff/sc2to1.toml seq --corner tt,ss_cold,ff_hot``, after ``make gds``, on a working tree with the cells and benches of commit befb87a, run before they were committed (2026-12-24), and from .ci/run on a clean clone of befb87a, which gave the same (2026-12-25; table in doc/sc2to1_spec_table.md), in 3.7 to 4.5 minutes a corner from deck to log. A CI run of an earlier state of this change that is not in the history gave the same on the counter of six forced decisions and its decision list; there the bench's three corners ran side by side in 4.1 to 4.8 minutes each, from deck to log, while eight other runs shared the eight cores (a run of the same deck with fewer beside it took 11.3 CPU minutes in all). The same deck on the sequencer before its clock was latched, whose delay elements took STROBE directly, counted 118 wrong bits at tt (``signoff sim ... seq --corner tt`` on an earlier state of this change that is not in the history, with the new tools/seq_model.tcl and benches/seq.sp). In the hand run of the first 460 ns above, 30 s went to expanding the kit's models over the sequencer's 1,276 devices, and the transient took about 5 s for each decision.

Bench startup
-------------

The startup bench runs the extracted sc2to1 from EN low, with no load, VREF at 0.8 V and CLK at 1 MHz with edges from 0.25 us. In the operating point with EN low every slice is in phase 2, and VOUT is not at 0 V but where the leakage of the off switches leaves it: 0.163 V at tt, 0.349 V at ss_cold and 0.180 V at ff_hot. EN rises at 0.2 us, so the decisions of the first four edges (0.25 to 1.75 us) are forced and those of the eight edges from 2.25 to 5.75 us are the comparator's, and the run ends at 6 us. The bench prints:

- peak_v, the highest VOUT after EN rises (row startup_peak, at most 0.85 V),
- forced_end_v, VOUT when the fifth STROBE edge rises,
- idle_decisions and requests, the decisions after the forced ones in which neither VOP1 nor VOP2 is high as STROBE rises, and those in which one is (row startup_handover, at least one idle decision),
- strobe_rises and lost_clocks, the rises of STROBE over the run and how many of them the sequencer's clock did not follow,
- final_v, VOUT at 5.99 us.

The counts of decisions are printed only when all twelve STROBE edges were found. The tests run the bench on stand-in converters of PWL sources (tests/cases/startup_stub.spice, whose sequencer clock the test sets, and tests/cases/startup_stub_short.spice), with one idle decision (in either order with a request), none and all eight, requests of VOP1 and of VOP2 alone, a STROBE that stops after five edges, and a sequencer clock that follows only every other STROBE rise. Each run also leaves startup_wave.txt in its folder, which tools/wave_plot.tcl draws.

The figures come from ``signoff sim signoff/sc2to1.toml startup --corner tt,ss_cold,ff_hot``, after ``make gds``, on a working tree with the cells and benches of commit befb87a, whose counter forces four decisions, run before they were committed (2026-12-24). The three corners ran side by side in 33 to 34 minutes each, from deck to log, on eight cores shared with five study runs and bench seq. ``signoff run signoff/sc2to1.toml`` in .ci/run on a clean clone of befb87a gave the same figures to every digit of its table (2026-12-25; doc/sc2to1_spec_table.md), in 16.5 to 17.5 minutes a corner from deck to log.

The bench runs with KLU (doc/time_budget.rst, CI time). Hand runs with it at the three corners (2026-12-26) kept the VOUT figures within 10 uV of the CI run of commit 8d0b402, the STROBE times within 0.5 ns, and every count. The CI run of commit 0682cd4 ran it with a largest step of 20 ns as well; at ss_cold VOP1, VOP2 and STROBE then fell together for about 5 ns at 0.876 us, so STROBE rose twice and lost_clocks read 1, while the 1 ns run shows VOP1 and VOP2 dipping only to 1.60 V there. The step stays at 1 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - peak_v
     - 0.809 V
     - 0.812 V
     - 0.811 V
     - startup_peak, at most 0.85 V: met
   * - forced_end_v
     - 0.779 V
     - 0.805 V
     - 0.783 V
     -
   * - idle_decisions / requests
     - 7 / 1
     - 8 / 0
     - 7 / 1
     - startup_handover, at least 1: met
   * - strobe_rises / lost_clocks
     - 12 / 0
     - 12 / 0
     - 12 / 0
     -
   * - final_v
     - 0.809 V
     - 0.811 V
     - 0.809 V
     -

.. figure:: startup_tt.svg

   VOUT, STROBE and the comparator's VOP1 and VOP2 at tt, with four forced decisions, from the signoff sim above (drawn by tools/wave_plot.tcl). The dashed lines are the 0.85 V limit of startup_peak and VREF.

.. figure:: startup_ss_cold.svg

   The same at ss_cold.

Four forced decisions of three slices each carry VOUT to 0.78 V at tt and ff_hot and to 0.81 V at ss_cold, where VOUT starts 0.19 V higher. At tt and ff_hot the comparator then asks for one pair of slices and for nothing after it, and at ss_cold for nothing. The peak is 0.809 to 0.812 V, inside row 1's window of 0.776 to 0.824 V.

With the plan's six forced decisions (.ci/run on a clean clone of an earlier state of this change that is not in the history, 2026-12-24) the peak was 0.854 V at tt, 0.875 V at ss_cold and 0.855 V at ff_hot, over row startup_peak at every corner. Each forced decision raised VOUT by 0.26, 0.18, 0.11, 0.07, 0.04 and 0.03 V at tt, each step settling within about 0.4 us. The comparator would have asked for two slices at the fifth decision at tt and ff_hot (VOUT 0.78 V) and for none at the sixth (0.82 V), and for none from the fifth at ss_cold (0.81 V), but the counter forced three slices at both, and at ss_cold, whose slices settle slowest (row slice_settle, 1.69 us), VOUT crept on to 0.875 V after the last toggle. With no load nothing took the excess away. The change to four forced decisions had a design review before it was built (R39 to R42) and the study below on the extracted converter.

Before the sequencer's clock was latched, its delay elements swallowed the STROBE pulse that follows each rising race (4.2 ns at tt), so the converter took only the decisions of falling CLK edges, one a microsecond. That run (a clean clone of an earlier state of this change that is not in the history) gave peak_v 0.852, 0.869 and 0.853 V, forced_end_v 0.70 to 0.75 V and three or four idle decisions, and the notes blamed slow slices for what was the lost half of the decisions. A hand run at tt that saved the sequencer's clock, its pointer and its phase bits (ngspice on signoff's deck of that state, to 3.6 us) showed the clock rise only after the STROBE edges at 0.80, 1.80 and 2.80 us, and the forcing still on at 3.5 us.

Start-up study
--------------

The study ran the extracted converter with four forced decisions before the counter was changed, and then runs that the benches do not make. ``tclsh tools/startup_study.tcl`` takes signoff's startup deck of a corner and writes a copy that can draw a load from EN rise, run longer, set VREF away from 0.8 V (which moves the level where the comparator stops asking as a comparator offset of the same size would) and hold VOUT at a level in the operating point, and it prints VOUT, VOP1, VOP2 and the forcing at every STROBE rise. Each deck was run by hand with ``ngspice -b run.sp`` beside other runs. The runs of 2026-12-24 used ngspice's default of two OpenMP threads; the script now writes a .spiceinit that holds a study run to one thread, and the runs of 2026-12-25 below used it.

The runs on the counter of six forced decisions took their decks from signoff of that cell (a CI run, and for the offset and 0 V runs a ``signoff sim``, of earlier states of this change that are not in the history and hold the same cell). The script then also took FORCED, and with FORCED 4 tied the cq1 inputs of the NAND that made the forcing to VIN, so that the counter forced in states 0 to 3 only, as the cell now does by itself. The first two ss_cold runs below used a first version of the script, whose deck differs from the later one only in the names of the measured variables; the offset and 0 V runs used the script with -vref and -vout-start, which then also took FORCED. The runs with EN pulsed low took their decks from the signoff sim of the cell with four forced decisions (Bench startup, above).

.. list-table::
   :header-rows: 1

   * - Case
     - VOUT at the first free decision
     - First free decisions
     - Peak
     - VOUT at the end
   * - tt, no load, 6 us
     - 0.779 V
     - VOP1 alone, then none at every later edge
     - 0.809 V
     - 0.809 V
   * - ss_cold, no load, 8 us
     - 0.806 V
     - none at every edge
     - 0.811 V
     - 0.811 V
   * - ff_hot, no load, 6 us
     - 0.785 V
     - VOP1 alone, then none at every later edge
     - 0.812 V
     - 0.810 V
   * - tt, no load, VREF 0.82 V, 6 us
     - 0.779 V
     - VOP1 alone twice, then none at every later edge
     - 0.831 V
     - 0.831 V
   * - ss_cold, no load, VREF 0.82 V, 8 us
     - 0.806 V
     - VOP1 alone, then none at every later edge
     - 0.835 V
     - 0.835 V
   * - ss_cold, 100 uA from EN rise, 10 us
     - 0.759 V
     - VOP1 and VOP2, then VOP1 alone twice, then regulation
     - 0.808 V
     - 0.795 V
   * - ss_cold, 120 uA from EN rise, VOUT from 0 V, 10 us
     - 0.697 V
     - VOP1 and VOP2 twice, then VOP1 alone five times, then regulation
     - 0.806 V
     - 0.805 V
   * - ss_cold, 120 uA from EN rise, VOUT from 0 V, VREF 0.78 V, 10 us
     - 0.697 V
     - VOP1 and VOP2 twice, then regulation
     - 0.787 V
     - 0.779 V
   * - ss_cold, 100 uA from EN rise, 10 us, six forced (the counter before the change)
     - 0.808 V
     - none, then regulation
     - 0.809 V
     - 0.805 V
   * - tt, no load, EN low from 2.0 to 3.0 us, 6 us (the cell with four forced decisions)
     - 0.914 V at the first edge after EN fell
     - none, then four forced decisions from 3.3 us and none after them
     - 0.939 V
     - 0.899 V
   * - ss_cold, no load, EN low from 2.0 to 3.0 us, 6 us (the cell with four forced decisions)
     - 0.867 V at the first edge after EN fell
     - none, then four forced decisions from 3.4 us and none after them
     - 0.901 V
     - 0.884 V
   * - tt, 100 uA from EN rise, EN low from 6.0 to 7.0 us, 10 us
     - 0.871 V at the first edge after EN fell (0.798 V at the edge before)
     - none while EN was low, then four forced decisions from 7.3 us and none after them
     - 0.872 V
     - 0.825 V
   * - ss_cold, 100 uA from EN rise, EN low from 6.0 to 7.0 us, 10 us
     - 0.844 V at the first edge after EN fell (0.784 V at the edge before)
     - none while EN was low, then four forced decisions from 7.4 us and none after them
     - 0.848 V
     - 0.824 V
   * - tt, no load, EN low from 2.0 to 22.0 us, 28 us (the cell with four forced decisions)
     - 0.711 V at the STROBE of the fourth forced decision, 0.940 V at 4.25 us
     - none while EN was low, then four forced decisions from 22.3 us and none after them
     - 0.940 V
     - 0.900 V

With no load, four forced decisions leave VOUT at 0.78 to 0.81 V at every corner. The comparator asks for at most one more pair of slices, and the peak stays at or below 0.812 V, against 0.854 to 0.875 V with six. The review had put the ss_cold peak at 0.829 to 0.848 V (R39), because its model lands charge late at ss_cold. The measured creep after the last toggle is about 6 mV.

VREF at 0.82 V stands for a comparator whose threshold lies 20 mV above VREF, the most that row 4 allows at three sigma (it also moves the supply of the race arbiters by 20 mV). The comparator then asks for one pair at ss_cold and for two at tt, and the peak is 0.835 V at ss_cold and 0.831 V at tt, under the 0.85 V of startup_peak by 15 and 19 mV. The review's figure for this case was 0.848 V, or 0.857 V with a stale stage-32 reading as well (R39); no stale reading was seen. The worst of the 30 comp samples, as a netlist in place of the VREF shift, was not run.

With 100 uA from EN rise at ss_cold, starting from the operating point with EN low (VOUT 0.341 V at the first edge), the forcing hands over at 0.759 V. That is above the rescue threshold and every alias band of the plan's table. The comparator then asks at every decision until VOUT reaches 0.80 V. From 3.9 us to 10 us VOUT at the STROBE rises stays between 0.784 and 0.804 V, and about one decision in three or four is idle. The same start with six forced decisions hands over at 0.808 V and peaks at 0.809 V. From 3.9 us VOUT at the STROBE rises stays between 0.783 and 0.804 V, so at 100 uA both counts settle into the same regulation.

R40's worse start, 120 uA from EN rise at ss_cold with VOUT held at 0 V in the operating point, hands over at 0.697 V, inside the range of 0.660 to 0.702 V that the review gave and near the first alias band of VOP1 in the plan's table (0.674 to 0.698 V). Both VOP1 and VOP2 asked at the first two free decisions (0.697 and 0.745 V), so neither the rescue nor the race missed a decision, and VOP1 asked at every decision until VOUT reached 0.799 V at 5.9 us, where it asked for nothing. From 6.4 us VOUT at the STROBE rises stays between 0.781 and 0.796 V. With VREF at 0.78 V as well, standing for a threshold 20 mV below VREF, the same start hands over at 0.697 V, VOP1 and VOP2 both ask at the first two free decisions, and from 3.4 us VOUT at the STROBE rises stays between 0.756 and 0.782 V, about the lower VREF. These are single runs of the nominal comparator. Bench ramp, on the comparator alone, ramps VOUT from 0.45 V to 0.68, 0.70 and 0.72 V over 2 us and holds it, and no race went without a request at any corner (doc/comparator.rst, Ramp into a hold). The sram bench's start-up was not run (signoff/pending).

EN pulsed low for 1 us just after the fourth forced decision at tt, when the pointer has passed twelve slices and every one of them is in phase 1, puts all twelve into phase 2 at once. VOUT jumps from 0.71 V to 0.914 V within 0.3 us and reaches 0.939 V; when EN rises again the counter forces four more decisions, which bring VOUT down to 0.90 V, and the comparator asks for nothing at the one decision left in the run. At ss_cold the same pulse lifts VOUT from 0.756 V to 0.901 V. This is the fault of R41, which holds for any forced count: with no load the charge above 0.824 V decays only through the leakage of VOUT. The review's figures, 0.953 V at tt and 0.935 V at ss_cold, were for twelve slices settled in phase 1 at 0.783 V; here EN falls 0.2 us (tt) and 0.1 us (ss_cold) after the STROBE of the fourth forced decision, with VOUT still rising. It stands in signoff/pending.

The same pulse in regulation, from 6.0 to 7.0 us with 100 uA drawn from EN rise (decks of the CI run of commit befb87a, written by ``tclsh tools/startup_study.tcl RUN STUDY 100 10 -en-off 6 -en-on 7``, run by hand with one thread each, 2026-12-25), found 8 slices in phase 1 at tt and 7 at ss_cold, counted from the requests before EN fell (24 and 25 toggles from all slices in phase 2). Their dump lifted VOUT from 0.798 to 0.872 V at tt and from 0.784 to 0.848 V at ss_cold. When EN rose, the counter forced four more decisions although VOUT stood 40 to 60 mV above VREF, and they held VOUT near 0.84 to 0.85 V against the 100 uA until 9.3 us; at 10 us VOUT was 0.825 and 0.824 V, at the top of row 1's window, 3 us after EN rose. So in regulation the pulse costs both the dump and the forced decisions; the review's second fix, a counter that drops its forced decisions after the first race in which stage 32 and both rescue taps read "arrived", would remove the second part and not the first. Neither fix is built. A pulse of 20 us at tt with no load, EN low from 2.0 to 22.0 us and a stop at 28 us (``tclsh tools/startup_study.tcl RUN STUDY 0 28 -en-off 2 -en-on 22`` on the same decks, one thread, run by hand 2026-12-25), lifted VOUT from 0.711 V to 0.940 V at 4.25 us. It still stood at 0.9386 V 18 us later, a decay of about 0.08 mV per us through the leakage of VOUT, so a long pulse keeps the dump and does not bleed it off. The four forced decisions from 22.3 us brought VOUT down to 0.900 V, and no decision asked for charge up to 28 us.

Cost of the extracted converter
-------------------------------

Bench cost, run by hand at tt, holds the extracted converter at 100 uA for 10 us from an .ic near its operating point and prints the CPU time of the transient for each simulated us: 213.7 s on a clean clone of commit befb87a (2026-12-25), 53 times the plan's estimate (263 s and 195.9 s on earlier states of this change that are not in the history, the second on the sequencer that took every other decision). doc/time_budget.rst gives the run and redoes the budget of the converter benches from it.
