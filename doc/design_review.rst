Design review of sc2to1
=======================

The plan was worked through at its worst corners before design work began, in three passes: normal operation, limits and mode changes, and budgets. A later reading of the plan against the specification added four cases (R10 to R13). Each finding below keeps its failing case, the change made to the plan and the test or run that covers it. Where that test belongs to a block that is not built yet, its row stands in signoff/pending until the block exists.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold with cap-low MiM a single toggle per decision supplies only 88 uA. At 100 uA the output sags until VOP2 fires a double toggle of about 50 mV, the next decision toggles nothing, and the pattern repeats. The study put ripple at 47 to 58 mV before switching spikes, against the 50 mV of row 3. More Cs does not help, because a step is about 0.2 V / M whatever Cs is.
     - high
     - Sixteen slices of 180 pF. VOP1 toggles two slices and VOP2 adds a third, half a base step. Capacity is at least 120% of 100 uA plus the internal load at cap-low, and the VOP2 margin is at least 30 mV at ss_cold, which puts the tap near stage 24.
     - heavy.ripple_100u at every corner (pending: bench heavy). The VOP2 margin per corner goes into the design notes (pending: monocap:study:margins).
   * - R2
     - At 10 uA the output is a sawtooth from 0.800 to 0.824 V. A step that lands just after a "no" decision at the bottom costs the mean offset, the IR drop of a 300 ohm bank and the sag up to the next decision, 66 mV in all. A fixed landing point missed the bottom and read 40 mV.
     - high
     - The droop budget counts mean offset, bank IR drop, one missed interval, latency and settling. The bank path is 150 ohm, C_eff is near 3 nF and the edge-to-gate latency stays within 150 ns at ss_cold. The step bench finds the sawtooth-bottom edge and lands the step 10 ns after its decision is latched.
     - step.droop_mv (pending: bench step) and the project row comp_latency (pending: bench comp).
   * - R3
     - Neither delay line is cleared between races. With the output line between 0.5 and 1 us slow, its flip-flop samples the previous edge of the same sense and reads "arrived", so no slice toggles. At ss_cold that happens with VOUT near 0.43 to 0.58 V, and start-up stalled there in three of six modelled cases. A dead line at 0 V also reads "arrived" to the falling-edge flip-flops.
     - high
     - A start-up counter forces VOP1 and VOP2 on the first four decisions after EN rises. A rescue flip-flop for each edge sense samples an early tap whose parity makes a dead or stalled line read "not arrived", and forces charge.
     - The project row comp_alias, a VOUT ladder from 0 to 0.78 V (pending: bench comp), and start-up from EN low in the sram bench at every corner (pending: bench sram).
   * - R4
     - A slice draws charge from VIN only when it enters phase 1. A 10 us window at 100 uA held 8, 10 or 12 such entries and read 74.5% to 110.5%. At no load a 40 us window saw every entry or none.
     - high
     - Windows start and end when slice 0 enters phase 1, span at least two cycles and have the charge stored on C_eff removed. The count figure adds Cs times the plate voltage change over each phase-1 interval plus a per-decision overhead from a no-load run. Both efficiency figures include the VREF energy.
     - heavy.eff_100u, heavy.eff_100u_count and heavy.eff_delta_pct (pending: bench heavy), with one phase-1 entry compared with a hand calculation of Cs times its voltage change.
   * - R5
     - In a 2:1 cell the VIN current is about half the output current whatever the switch resistance, so efficiency is about 2 VOUT / VIN less overhead. With switches at a quarter of their width the study gave 0.77 to 0.80 V at 100 uA and 82 to 89%. Row 2 fails only below about 0.5 V.
     - medium
     - None to the design. The row-2 fault entry stays as a listed miss with this calculation, the row-1 entry is kept and listed if it passes, and a row-5 entry catches the fault (63 to 85 mV of droop in the study).
     - Three fault entries on eff_100u, vout_100u and droop (pending: monocap:fault:*_quarter_width).
   * - R6
     - The array draws under 1 uA, so after start-up VOUT sat at 0.84 to 0.89 V for the whole pattern, and a clean read said nothing about the array at 0.8 V or at the full-load dips.
     - medium
     - The pattern starts once the one-period mean of VOUT is inside 0.776 to 0.824 V, and runs with 100 uA and then 10 uA drawn beside the array. The bench prints the lowest VOUT during any access.
     - sram.read_errors and sram.min_vdd_mv (pending: bench sram).
   * - R7
     - The benches as first defined needed at least 70 us of converter simulation per corner, about 7.8 CPU minutes for three corners at 4 s per simulated us. The fault reruns pushed CI to at least 68 minutes.
     - medium
     - Light, heavy (about 30 us), step and idle benches, each from its own .ic, and 20 minutes for faults. The CPU time per simulated us of the extracted converter is measured once it exists and the budget is redone with 15% margin.
     - Per-step times in the CI log; the budget study is pending (monocap:study:cpu_budget). See R13, which finds the light, step and idle windows still too long.
   * - R8
     - A 30-sample Monte Carlo of the two lines gave a sigma of 2.9 to 3.5 mV. One output-line stage at twice its width moved the threshold by only 2 to 4 mV, so row 4 still passed, and a narrower stage cannot be drawn.
     - medium
     - The planted fault changes one output-line stage away from the tap and the ends to 8x width or L = 1.4 um, a shift of 21 to 28 mV.
     - A fault entry on comp_threshold (pending: monocap:fault:stage_missized).
   * - R9
     - A stacked lvt pfet pair leaks 166 nA/um at 0.8 V, ff and 125 C. Sixteen off stacks of 0.84 um leak about 2.2 uA for each line. That load eats into row 6 and, with VREF left out, most of the 2 points allowed between the efficiency figures.
     - medium
     - Pull-ups at most 0.84 um with L of 0.35 to 0.5 um, VREF energy counted in both efficiency figures, and the line leakage printed by the idle bench.
     - The project row dline_leak (at most 2.5 uA for one dl32 at every corner, bench dline), idle.iin_noload_ua at ff_hot (pending: bench idle).
   * - R10
     - Row 4 accepts 20 mV at 3 sigma, but the row-1 benches see only the nominal offset, so parts could pass every row as measured and regulate outside row 1 over mismatch. A run of the plan's power-stage study with offsets of -20, -12, 0, +12 and +20 mV (plan sizes, 15 to 30 us windows, dt 0.25 ns) put mean VOUT at 10 uA at 0.828 V for +20 mV at every corner, outside row 1. At +12 mV the worst was 0.822 V (ff_hot, 10 uA) and at -12 mV 0.785 V (ss_cold, 100 uA), both inside. The -20 mV side stayed inside (0.778 V at worst), because the light-load mean sits about 10 mV above VREF.
     - high
     - A binding project row holds the comparator threshold within 12 mV at 3 sigma over 30 samples at every corner. Light and heavy also run once with the offset at each end of that range.
     - The project row comp_threshold_row1 (pending: bench comp); the offset runs of light and heavy stand in the same pending row.
   * - R11
     - The pattern writes the same data to word 0 and word 7 and reads each back at once, so a decoder that opens row 0 for every address reads back clean, and LVS passes against the same wrong netlist. Words 1 to 6 are never used.
     - medium
     - Each pattern is written to word 0 and its inverse to word 7 before either is read, still in 16 cycles. A project row writes distinct data to all eight words and then reads all eight.
     - sram.read_errors with the new order (pending: bench sram) and the project row sram_all_words (pending: bench words).
   * - R12
     - Row 1 allows a mean of 0.776 V and row 5 a droop of 60 mV, so the array supply may fall to 0.716 V during an access. The sram bench runs nominal devices at steady loads, and the snm bench covers hold at 0.8 V only, so an array that needs 0.74 V or fails with ordinary mismatch would pass.
     - medium
     - A project row writes and reads sram8x8 at a fixed 0.716 V over 30 fixed-seed mismatch samples at every corner, sf_cold and fs_hot included in the full configuration, with no error allowed.
     - The project row sram_low_vdd (pending: bench lowvdd).
   * - R13
     - A sequencer cycle is 32 toggles of about 36 pC each. The same study run at tt (dt 1 ns, 2 uA internal load) measured 96 us between phase-1 entries of slice 0 at 10 uA, 576 us at no load and 12 us at 100 uA, so windows of two whole cycles need about 200 us and 1.2 ms of the extracted converter, far beyond the time budget. A short window is no answer, because VIN supplies charge only while slices enter phase 1. In that run an alternating start gave every two-slice decision one toggle each way for as long as VOP2 stayed quiet, and a 10 us window with the stored charge removed read the same efficiency ratio as two whole cycles. A three-slice decision breaks the alternation, after which the decision that wraps from slice 15 to slice 0 moves both slices the same way.
     - high
     - Light, step and idle start from alternating slice phases, so that each two-slice decision has one toggle each way, and use windows of whole decisions corrected for stored charge. One window is checked against a full cycle outside CI.
     - The light, step and idle benches (pending: monocap:bench:light, step, idle) and the full-cycle check (pending: monocap:study:window_check). The changed window definition gets its own design review before the benches are written.
