Design review of sc2to1
=======================

The plan was worked through at its worst corners before design work began, in three passes: normal operation, limits and mode changes, and budgets. A later reading of the plan against the specification added four cases (R10 to R13). A second round after the extracted delay line redid the comparator and start-up sections (R14 to R18), the change of the race flip-flops to arbiters had a review of its own (R19 to R25), and so did the level shifters that take the arbiter outputs directly (R26 to R31). A proposed larger delay-line stage, with the VOP2 tap at stage 24, had a review before any design work (R32 to R38); it is not built, so its findings name the runs that the change would need. So did a proposed start-up counter of four forced decisions in place of six, against the missed row startup_peak (R39 to R42); after a study on the extracted converter it is built. Each finding below keeps its failing case, the change made to the plan and the test or run that covers it. Where that test belongs to a block that is not built yet, its row stands in signoff/pending until the block exists.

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
     - heavy.ripple_100u at every corner (pending: bench heavy). The VOP2 margin is the project row comp_vop2_margin on bench decide, with tap 20 (R14); doc/comparator.rst gives it per corner.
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
     - Three fault entries on eff_100u, vout_100u and droop (pending: monocap:fault:eff_quarter_width, vout_quarter_width and droop_quarter_width).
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
     - The fault entry stage_missized: caught by comp_threshold in the run of commit cd20d5c (abs(mean) + 3 sigma 30.9 mV against 19.2 mV without it). In CI it is aimed at comp_offset_corners, which bench comp without mismatch on the faulted copy puts at 15.86 mV at tt and 28.70 mV at ff_hot against 12 (doc/comparator.rst, Planted faults).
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
   * - R14
     - With the extracted line, tap 24 gives a VOP2 margin of about 19 mV at ss_cold, under the 30 mV that R1 needs. The rescue at stage 4 fires only below about 0.666 V at ss_cold, so the first alias band of VOP1 (0.674 to 0.698 V) has no rescue, and four forced start-up decisions end at or inside that band.
     - high
     - VOP2 at stage 20, rescue at stage 8 for the rising race and 7 for the falling race, and a budget of 120 ns from the CLK edge to the level-shifted outputs.
     - The project rows comp_vop2_margin (at least 30 mV at every corner), comp_alias and comp_decision (at most 120 ns), benches decide and ladder.
   * - R15
     - The rescue tap aliases too, at four times lower line speed. By extrapolation its bands meet VOP1 bands near 0.613 to 0.626 V at ss_cold and 0.45 V at tt, where neither decision asks for charge, so an overload that drags VOUT there can leave the converter stalled.
     - medium
     - Points in the middle of each predicted band of stage 32 and of the rescue tap join the CI ladder, and a ladder in 2 mV steps from 0.4 to 0.78 V runs outside CI. A band that remains is listed with its range; a second rescue tap is the answer held in reserve.
     - The band points of bench ladder, and make ladder-fine (run of 2026-12-23 on commit e75631f, doc/comparator.rst, Rescue and alias ladder): no stall at tt or ff_hot; at ss_cold 0.632 V asked in neither race. Second rescue taps at stages 4 and 3 (stage 2 arrives 3 ns after the edge there and never fires) made it ask in hand edits of the extracted netlist and are built; the CI ladder judges 0.632 V at ss_cold and fault rescue2_cut cuts the second taps. The fine ladder on a copy with that fault found 0.644 V at ss_cold asking in neither race, a level where the comparator as built asks in both, and the CI ladder judges it as well (run by hand on commit 8bae806, 2026-12-25); signoff's faults check caught rescue2_cut at that level in the CI run of commit f6c39ce. On the comparator as built (clean clones of be7262d, 2026-12-24) the fine ladder ran whole at the three corners and no level failed; levels beyond the 10 us hold, 0.616 to 0.452 V at ss_cold among them, are judged by neither ladder (pending: monocap:study:ladder_fine).
   * - R16
     - At ss_cold and 0.68 V with the rescue removed, the first race of each sense starts from a static line and reads "not arrived", so a level held long enough showed a request although later periods stall. The 20 mV steps also miss the predicted deep bands.
     - high
     - Each level is judged only after its own stage-32 arrival (from the first edge of the same run) plus two periods, on the next whole period; band points are added; a planted fault cuts the rescue flag.
     - The project row comp_alias (bench ladder) and the fault rescue_cut.
   * - R17
     - Sixteen forced start-up decisions end at 0.898 V with no load, and the charge above 0.824 V takes over 200 us to decay with only the array on VOUT.
     - medium
     - Six forced decisions, which end near 0.81 V with no load and 0.76 V at 100 uA and cap-low, above the rescue threshold.
     - Bench seq (the forced decisions after EN rises, and again after EN falls during them; row seq_errors), bench startup (rows startup_peak and startup_handover at every corner; on an earlier state of this change that is not in the history the sequencer took only every other decision, because its delay elements swallowed the short STROBE after rising races; with the latched clock (a CI run of an earlier state of this change that is not in the history) the six decisions ended at 0.854 to 0.865 V with no load, above the 0.81 V estimated here, and the peak reached 0.854 to 0.875 V, over startup_peak; the counter now forces four decisions, reviewed in R39 to R42, and the peak is 0.809 to 0.812 V (doc/converter.rst, Bench startup)) and the sram bench's start-up at 100 uA (pending: monocap:bench:sram).
   * - R18
     - With VOUT 5 mV below VREF only VOP1 changes, because VOP2 flips 34 to 117 mV lower, so the paths of VOP2 and the rescue were never timed against the budget.
     - medium
     - Each output is timed at its own threshold less 5 mV, after a race that decided the other way, for both edge senses; the largest is reported.
     - The project row comp_decision (bench decide).
   * - R19
     - A cross-coupled NOR arbiter held in reset has both outputs low. With the level shifter fed from both outputs, both of its input nfets are on against the pfet loads for about half of every period, which a schematic check put at 14 to 23 uA from VIN per shifter, far past row 6.
     - high
     - Each level shifter takes the request and its inverse from the requesting side of its arbiter (two rinv in series); the other side drives a dummy pin so that both arbiter outputs see one gate. Replaced by the change reviewed in R26 to R31, where the shifter takes both arbiter outputs directly, so both of its input nfets are off in reset.
     - The project row comp_vin_idle on bench decide, and idle.iin_noload_ua once the converter exists (pending: bench idle).
   * - R20
     - The latch window is timed from sel and not from the arbiters. Near the threshold at ss_cold an arbiter that resolves late can move the latch input after the window closes, and STROBE rose at the same instant, leaving the sequencer no setup time.
     - medium
     - STROBE rises two VIN inverters after the latches close; near-threshold metastability is accepted as the comparator's own, and the setup of STROBE is a measured figure.
     - The project row comp_strobe (bench decide).
   * - R21
     - Read off the plan's table, bands with no request at all lie near 0.6125 to 0.6165 V at ss_cold and 0.4165 to 0.4225 V at tt; the 20 mV ladder lands on the tt band but steps over the ss_cold one.
     - medium
     - The ladder adds points in the middle of every predicted band from the arrival curve it measures, and the fine ladder steps by 2 mV.
     - Bench ladder (band points) and make ladder-fine.
   * - R22
     - The pins, arbiters and race-done chain now draw from VREF; a schematic model put 4.0 uA at ff_hot.
     - low
     - The VREF current of the comparator is printed beside the VIN current by bench decide and counted in both efficiency figures.
     - comp_vref_idle_ua on bench decide; eff_100u and eff_100u_count (pending: bench heavy).
   * - R23
     - The decision time is measured only for outputs that assert; the slower way, a rising race that must decide "no", is not timed.
     - low
     - After the change of R26 to R31 both ways flip the level shifter, so bench decide times every output both ways: asserting at its threshold less 5 mV and releasing at its threshold plus 5 mV, each after a race 20 mV the other side.
     - The project rows comp_decision and comp_strobe (bench decide).
   * - R24
     - The 0.4 ns stage delay of the pulse generator was assumed.
     - low
     - The window's effect is measured as STROBE setup.
     - The project row comp_strobe.
   * - R25
     - The time budget had no entry for the decide and ladder benches.
     - low
     - Their CPU time is measured and reported in doc/comparator.rst.
     - The CI log's per-step times.
   * - R26
     - Row 4 on the figures from before the change: abs(+1.48) + 3 x 6.2 = 20.1 mV against 20 mV, and the change alters the arbiter's sizes and loads without a new run. A sigma from 30 samples carries about 13% standard error.
     - high
     - The threshold is measured again on the extracted comparator over 30 fixed-seed samples, and the contributions to its sigma are split by device group in a schematic study.
     - spec:comp_threshold (bench comp, 30 samples) and make mc RUNS=200.
   * - R27
     - The low internal node of a holding level shifter is held only by leakage. A schematic shifter with 3 fF of coupling from a 1.8 V step moved that node to 0.54 V at ff_hot and then drew 1.4 uA from VIN; started at 0.8 V it drew 20 uA.
     - medium
     - Two cross-coupled keeper nfets (nfet_01v8 0.42/1) make the shifter a static latch while both inputs are low.
     - comp_vin_idle on bench decide, measured after a race of each sense on the extracted comparator, whose wiring carries the coupling. A planted coupling fault was not built.
   * - R28
     - Arbiter pfets of 0.84/0.35 leak 852 nA per arbiter in reset at ff_hot (schematic), against 134 nA before the change, about 2.5 uW more over six arbiters.
     - medium
     - The arbiter pfets are 0.84/0.5. The review's schematic put its resolution at ss_cold with a 4 ns lead at 1.8 ns, against 0.9 ns at 0.35 um and 2.6 ns for the old cell.
     - comp_vref_idle_ua on bench decide; eff_10u and eff_100u (pending: benches light and heavy).
   * - R29
     - Only a schematic study supported the timing fix. A request after a "no" now has to flip the shifter, and regeneration at ss_cold has a time constant near 6 ns, so the band of VOUT that misses the latch grows as exp(added delay / 6 ns).
     - medium
     - The race-done pins of stages 32 and 31 drive the sel shifter directly, without the two rinv of the old chain, and every output is timed both ways on the extracted comparator (R23).
     - comp_decision, and comp_strobe (STROBE at least 1 ns after the slowest output settles), bench decide at every corner.
   * - R30
     - There is no defined DC state. At the operating point the shifters of arbiters in reset settle at balance (both internal nodes near 1.1 to 1.2 V) and stay there through 20 us, drawing up to 18 uA at ff_hot until the first race of their sense.
     - low
     - The benches judge currents only after a race of each sense. In the converter the sequencer forces the first decisions after EN (six by R17, four since R39), so the first random decision is not used.
     - comp_vin_idle on bench decide; bench startup, whose first four decisions after EN are forced (rows startup_peak and startup_handover).
   * - R31
     - By extrapolation of the ss_cold table the rescue aliases from about 0.634 to 0.609 V. Near 0.633 V about 1 mV gives "no" on all three decisions, and about 9 mV gives VOP2 alone, for which the sequencer has no action. The 20 mV ladder steps over both.
     - low
     - The sequencer treats VOP2 alone as a request, and the fine ladder steps by 2 mV.
     - make ladder-fine (outside CI; at ss_cold 0.632 V gave no request in either race on commit e75631f, and with the second rescue taps, on be7262d, every judged level from 0.628 to 0.618 V asked in the falling race, doc/comparator.rst); bench seq, whose third decision is VOP2 alone and toggles three slices (row seq_errors).
   * - R32
     - With the larger stage (stacked nfets W 0.84 L 0.5) the first alias band of VOP1 at ss_cold moves to 0.573 to 0.609 V. At 0.68 V the output race takes about 225 ns, far from the 574 ns at which aliasing starts, and the rescue fires only below 0.647 V, so a cut rescue flag cannot fail the ladder at 0.68 V.
     - medium
     - The rescue_cut fault is expected to fail at the 0.58 and 0.60 V ladder points at ss_cold, and the intact design must pass at both.
     - Not built. The rescue_cut [[fault]] on spec:comp_alias would be run again with the new stage.
   * - R33
     - Row 4 was argued at tt only. With the larger stage the review's schematic lines alone gave a threshold sigma of 2.2 to 2.4 mV at tt but 3.3 to 3.4 mV at ss_cold, where the pfets now carry 88% of the line variance; with the pins, the arbiters and the 2.8 mV that the extracted comparator showed beyond its parts it estimated abs(mean) + 3 sigma near 18 mV at ss_cold. The gate area grows 6.7 times, not four.
     - medium
     - Run the 30-sample comp bench on the schematic at ss_cold and ff_hot before layout; above 17 mV at ss_cold, enlarge the pin devices, whose share grows as the gain falls from 1140 to 476 ps/mV.
     - Not built. Schematic run of 2026-12-23 (a copy of commit e75631f with sinv's nfets at 0.84/0.5 and the comparator at -tap 24; ``signoff sim signoff/sc2to1.toml comp --schematic --corner C --samples 30``): abs(mean) + 3 sigma 9.74 mV at tt and 9.45 mV at ff_hot; 78.9 mV at ss_cold, because in sample 28 the rising race never asked, down to -127.5 mV, where the search gave up, while the other 29 samples lay from -6.8 to +8.3 mV. The same seeds on the schematic of the present stage gave 16.30 mV at tt, against 22.26 mV extracted. Sample 28 at ss_cold is not explained.
   * - R34
     - With taps 8 and 7 only, the larger stage leaves VOUT bands at ss_cold where neither edge sense asks: 0.5115 to 0.5165 V and 0.5235 to 0.5285 V (stage-32 race 2.7 to 4.0 us, holds of 6 to 7 us, so judged in CI), which the 0.52 V ladder point misses, and 0.481 to 0.4855 V (hold about 11 us). With second rescue taps at stages 2 and 3 only about 0.4685 V stays (race 12 us).
     - medium
     - Build the second rescue taps with the larger stage, add ladder points at 0.514 and 0.526 V at ss_cold, list 0.468 V for the ladder outside CI, and add a fault that cuts only the second tap, which must fail at 0.514 V.
     - Not built. Bench ladder with the band points it derives, make ladder-fine, and a second-tap fault.
   * - R35
     - At low VOUT the pin trip point, not the half-supply crossing, decides: stand-in VREF pins trip at 0.44 to 0.51 V at ss_cold, 0.48 to 0.55 V at tt and 0.51 to 0.58 V at ff_hot. At tt the first VOP1 band (0.453 to 0.492 V) and the rescue bands (0.38 to 0.41 V) lie at or below the trip, and a dead line at ff_hot rests at 0.29 to 0.33 V on every stage, not at 0.
     - medium
     - Give the pin trip per corner, time arrivals at the pin outputs, and add ladder points at 0.47 and 0.49 V at tt and 0.38 and 0.39 V at ff_hot.
     - Not built. The ladder already times arrivals at the pin output pout_r1; the extra points would be added to bench ladder.
   * - R36
     - With tap 24 the VOP2 margin reads 41 mV at ss_cold, 58 to 63 mV at tt and 94 mV at ff_hot by log interpolation; the line-pair sigma of VOP2 at ss_cold is about 2.5 mV and four independent pins add to the gap, so 3 sigma leaves 32 to 35 mV. The falling race's VOP2 tap is not named: 25 against reference tap 31 gives about 31 mV, 23 gives 41 mV.
     - low
     - Name the taps (24 rising, 23 falling), judge vop2_margin_mv over 30 samples at ss_cold with a floor of 30 mV, and fall back to tap 23 if it fails.
     - Not built. Schematic run of 2026-12-23 (as R33, bench decide, nominal): 40.3 mV at ss_cold with tap 24; the samples were not run.
   * - R37
     - With the larger stage VOP2 fires 67 to 72 mV (tt) and 106 mV (ff_hot) below the 10 uA mean, past the 60 mV of row 5, so droop rests on VOP1 alone there. The review's estimate at tt was 42 mV of droop (19.8 mV sag, 13.5 mV bank IR drop, 9 mV offset), which passes; VOP1 alone supplies about 159 uA at cap-low and 0.776 V.
     - low
     - Rerun the shared behavioural study with VOP2 margins of 41, 60 and 94 mV and run the step bench at tt and ff_hot.
     - Not built. step.droop_mv (pending: bench step).
   * - R38
     - The larger stage takes the nominal decision at ss_cold to about 114 ns (128.4 ns less 14.6 ns), but mismatch slows the race: the review's 40-sample mean was 76.2 ns with sigma 1.14 ns, so the slowest of 30 samples would decide near 118 ns, close to the 120 ns row.
     - low
     - Time decision_ns over the 30 samples at ss_cold.
     - Not built. Schematic run of 2026-12-23 (as R33, bench decide, nominal): 71.95 ns at ss_cold, against 76.03 ns for the schematic of the present stage, which decides in 128.4 ns extracted, so the schematic does not support the estimate of 114 ns; its strobe margin was 0.87 ns, under the 1 ns of comp_strobe. The samples were not run.
   * - R39
     - With four forced decisions and no load at ss_cold, the fifth decision sees about 0.809 V while some 20 mV of charge is still landing; an offset of +9 mV or more (row 4 allows 20 mV), or a stale stage-32 reading, makes it ask for two slices, and the peak becomes 0.848 V, or 0.857 V if VOP2 also reads stale, over the 0.85 V of startup_peak. VOUT then ends near 0.83 V, not the 0.81 V that the changed plan gives, above the 0.824 V of row 1's window.
     - medium
     - State the end level as 0.83 V, give startup_handover an end window, let the first decision after the forcing ask for VOP1 at most, and shorten the slice settling at ss_cold (the review's per-slice model: a path of 1 kohm in place of 2.4 kohm takes the peak from 0.845 to 0.813 V).
     - Built: the counter forces four decisions. Study on the extracted converter (doc/converter.rst, Start-up study): with no load the peak was 0.809, 0.811 and 0.812 V at tt, ss_cold and ff_hot and VOUT ended near 0.81 V, inside row 1's window; the creep at ss_cold after the last toggle was about 6 mV, not the review's 20 mV. With VREF at 0.82 V, standing for a +20 mV offset, the peak was 0.835 V at ss_cold and 0.831 V at tt. Bench startup on the built cell: row startup_peak, 0.809 to 0.812 V (doc/converter.rst, Bench startup). The worst of the 30 comp samples as a netlist was not run (pending: monocap:study:startup_cases).
   * - R40
     - With four forced decisions and 100 uA drawn from EN rise at ss_cold and cap-low, from 0 V, the hand-over comes at 0.669 to 0.710 V (0.660 to 0.702 V at 120 uA), at the rescue threshold and the first VOP1 alias band, while the output line still carries edges launched at 0.42 to 0.62 V, the range that no ladder judged. The static ladder asked at every level from 0.650 to 0.780 V, but each missed decision costs about 19 mV, and three misses reach the levels where the rising race did not ask (0.646 to 0.616 V). Six forced decisions cross these levels without the comparator. At tt the hand-over is at 0.713 V or more, clear of every band.
     - high
     - Cannot be settled by hand. If a loaded start misses a decision, no fixed count meets both startup_peak and the loaded start, and the lever is the slice settling at ss_cold: by the review's model, with it near 0.5 us five forced decisions peak at 0.841 to 0.845 V and hand over above 0.73 V.
     - Built with R39. Study on the extracted converter with four forced decisions at ss_cold (doc/converter.rst, Start-up study): with 100 uA from EN rise from the EN-low operating point the hand-over came at 0.759 V; with 120 uA and VOUT held at 0 V at 0.697 V, where VOP1 and VOP2 both asked at the first two free decisions and no decision was missed, and VOUT regulated from 6.4 us; with VREF at 0.78 V as well, standing for a -20 mV offset, the hand-over and the first two requests were the same and VOUT regulated about 0.78 V from 3.4 us. Bench ramp on the extracted comparator, with VOUT ramped from 0.45 V to 0.68, 0.70 and 0.72 V over 2 us and held to 12.1 us: VOP1 asked in every race at tt, ss_cold and ff_hot; over 30 mismatch samples at ss_cold every period held a request, four races launched during the ramp near 0.52 V had none, and in four samples VOP1 of one edge sense stopped asking in the hold at 0.70 or 0.72 V while VOP2 asked; over 30 samples at tt and at ff_hot VOP1 asked in every race (doc/comparator.rst, Ramp into a hold; run by hand on the comparator of commit befb87a with the deck of commit 6661280, and at tt and ff_hot on commit 8bae806, 2026-12-25). The sram bench's start-up (pending: monocap:bench:sram) was not run.
   * - R41
     - EN low puts every slice of phase 1 into phase 2 at once, which is as many toggles at once. At tt with twelve slices in phase 1 at 0.783 V, VOUT jumps to about 0.953 V (0.935 V at ss_cold), and to about 0.966 V after the hand-over; a restart then begins above 0.9 V whatever the forced count. This holds for the plan as built, not only for the change.
     - medium
     - EN low opens the switches of the slices in phase 1 and keeps their phase bits, or the counter drops its remaining forced decisions after the first race in which stage 32 and both rescue taps read "arrived".
     - Not built. Study runs with EN low from 2.0 to 3.0 us, just after the fourth forced decision, on the cell with four forced decisions: VOUT rose from 0.71 V to 0.939 V at tt and from 0.756 V to 0.901 V at ss_cold (doc/converter.rst, Start-up study). The same pulse from 6.0 to 7.0 us in regulation at 100 uA, with 8 and 7 slices in phase 1, lifted VOUT from 0.798 to 0.872 V at tt and from 0.784 to 0.848 V at ss_cold, and the four forced decisions after EN rose held it near 0.84 V until 9.3 us (study runs on the decks of the CI run of commit befb87a, 2026-12-25). EN low for 20 us, from 2.0 to 22.0 us at tt with no load, lifted VOUT to 0.940 V, which decayed by about 0.08 mV per us, and the forced decisions after EN rose left it at 0.900 V (doc/converter.rst, Start-up study). The fix is not built (pending: monocap:study:en_low_dump).
   * - R42
     - sf_cold and fs_hot, where sram_pattern is judged in the five-corner run, have no EN-low VOUT, rescue threshold or alias bands in the plan; fs_hot has cap-low MiM and about 19 mV of sag a decision at 100 uA, so its loaded hand-over may be as close as at ss_cold.
     - low
     - Measure the delay-line table and the EN-low VOUT at both corners.
     - Not built. The comp ladder and the sram bench in make spec (pending: monocap:study:five_corners, monocap:make:spec).

The review of R19 to R25 worked from the specification and the changed plan only. Its copy of the plan lacked the unchanged section on start-up and slow output lines, through an error in cutting the changed text out, so its start-up findings (in R21) rest on the rest of the plan.

The review of R26 to R31 worked from the specification and the changed plan only, with schematic netlists of its own for the arbiter, pin and level shifter (no wiring, no mismatch); the sizes of the shifter's output inverter were its guess. The move of the race-done pins (R29) was made after that review, as its fix, and had no review of its own.

The figures of R10 and R13 are reproduced by ``python3 tools/bank_study.py --study ../shared/studies/pfm_bank.py offset`` and ``... window``, which read the shared behavioural study by hand and are not run in CI.

The review of R32 to R38 worked from the specification and the changed plan only. Its line was a schematic of 32 stages with the wiring of one extracted stage, in signoff's corner models, which gave 74.4 ns at ss_cold and 0.80 V against the changed plan's 74.7 ns; its pins and arbiters were stand-ins with sizes of its own. It also found that at fs_hot (make spec) each line leaks 4.7 uA with either stage, not the 2.4 uA that the plan gives for ff_hot; that figure is for the five-corner run, which is not run yet (pending: monocap:study:five_corners). The larger stage was not built in this round, so comp_threshold and comp_decision stand in signoff/pending with the figures of the present stage.

The review of R39 to R42 worked from the specification and the changed plan only, by hand calculation, with no simulation: it fitted the lift of a forced decision to the measured steps of bench startup (a lift of 0.36 of the gap to 0.9 V for each decision of three toggles at tt and ff_hot, and 0.36 to 0.41 at ss_cold, where its model of slow slices lands charge late), and took the alias bands and the rescue threshold from the plan's table of stage arrivals. Its figures for four and five forced decisions are those extrapolations; only the six-decision figures are measured. It compared two other changes at ss_cold with no load: five forced decisions of three slices peak near 0.857 V (0.840 V at its lower bracket) and six whose last two force VOP1 alone near 0.861 V (0.845 V), both over startup_peak, while both hand over a loaded start above 0.73 V. A study on the extracted converter then ran four forced decisions at three corners with no load, with VREF at 0.82 V at tt and ss_cold, and at ss_cold with 100 uA from the EN-low operating point and with 120 uA from 0 V (R39, R40). None of its runs peaked over 0.85 V or missed a decision, so the counter was changed to four forced decisions; the review's fix of R39 that lets the first decision after the forcing ask for VOP1 at most was not needed in these runs and is not built.
