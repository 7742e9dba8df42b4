Time budget
===========

The plan budgeted the converter benches at about 4 CPU seconds for each simulated microsecond of the extracted converter (architecture, Time budget). With sc2to1 laid out and extracted, that figure was measured, and the budget is redone from it here with 15% margin (design review R7).

Cost of the extracted converter
-------------------------------

Bench cost runs the extracted sc2to1 at tt for 10 us with 100 uA drawn from VOUT and VOUT started at 0.8 V by .ic, with the start-up counter set past its forced decisions. Its post script tools/cost_figure.tcl reads ngspice's rusage from the log. The run below is ``signoff sim signoff/sc2to1.toml cost --corner tt`` on a clean clone of commit befb87a, after ``make gds``, on one core of this machine while .ci/run of the same commit held the others (2026-12-25).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cpu_s_per_us (transient analysis)
     - 213.7 s
   * - transient analysis, 10 us
     - 2133 s, 16,701 accepted and 3,497 rejected time points
   * - set-up (parsing and expansion) in that run
     - 7.7 s
   * - mean VOUT over 2 to 10 us at 100 uA
     - 0.8056 V (min 0.7804, max 0.8457 V)

The extracted netlist of that run has 3,033 transistors, 1,392 MiM devices (728 of them the shorted dummies of the capacitor rings) and 10,029 wiring capacitors. The same bench on the sequencer of an earlier state of this change that is not in the history, whose clock followed only every other decision (doc/converter.rst, Bench startup), gave 195.9 s for each us, and the same bench on an earlier state with the counter of six forced decisions and the present clock 263 s (2026-12-24, beside another CI run; mean VOUT 0.8141 V). The three runs differ in the sequencer's decisions and in what shared the machine, and no run was repeated to split the two. Hand runs of that earlier deck, cut to 1 and 2 us, took 154 s and 268 s of analysis, so the first microsecond, with the operating point, costs more than the following ones (114 s). In those hand runs the expansion of the kit's models took 210 to 224 s of set-up, against 5.9 s in signoff's run of the same deck; the cause was not looked into. The time step is held to 1 ns by the tran step of the decks. A hand run of that first microsecond with a 20 ns largest step took 101 s against 154 s, with the mean VOUT the same within 0.02 mV. The ripple that the cost run shows (0.7804 to 0.8457 V) is not judged here; rows ripple_100u and vout_100u belong to the heavy bench, which is not built.

The figure is 53 times the plan's 4 s. The plan's figure came from two delay lines alone. The converter adds 16 slices whose phase drivers and switches move at every toggle, the sequencer, whose bench alone took about 5 s of CPU for each decision (doc/converter.rst), and the MiM arrays.

Benches of the converter
------------------------

The simulated length of each bench at each corner follows the plan's figure definitions and design review R13 (windows of whole decisions from alternating slice phases, after at least 10 us of hold). The CPU time is 213.7 s for each simulated us, plus 15%.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated at each corner
     - CPU at three corners, with 15% margin
   * - light (10 and 30 uA)
     - 2 runs of 10 us hold and 10 us of whole decisions: 40 us
     - 8.2 h
   * - heavy
     - 30 us
     - 6.1 h
   * - step
     - 10 us before the step and 10 us after it: 20 us
     - 4.1 h
   * - idle
     - 10 us of settling and at least 40 us of window: 50 us
     - 10.2 h
   * - sram
     - start-up from EN low at 100 uA and the 16-cycle pattern: about 25 us
     - 5.1 h
   * - startup (built, in CI)
     - 6 us
     - 1.2 h (measured: 51.1 minutes of summed run time in the CI run of befb87a on eight shared cores; 63.1 to 73.7 minutes in runs of earlier states of this change that are not in the history)
   * - all
     - 171 us
     - 34.9 h

CI on two cores for 60 minutes gives 120 CPU minutes. .ci/run on a clean clone of commit befb87a, which holds the comparator, the slice, the sequencer and the converter with benches seq and startup, took 187.1 CPU minutes (11,110 s user and 113 s system, by /usr/bin/time -v), 56.3 minutes on the eight cores of this machine while hand runs held two to four more processes (2026-12-25). Two runs of earlier states of this change that are not in the history, with the same benches and more runs beside them, took 255.7 and 280.7 CPU minutes (2026-12-24 and 25); the CPU time of the same work grows when the machine is crowded, and no run on two idle cores was made. The same CI on clean clones of later commits, with the same cells: commit 8bae806 took 221.6 CPU minutes (13,180 s user and 114 s system) and 73.9 minutes, with 60 hand runs of bench ramp and a fine ladder at lower priority beside it; commit f6c39ce, which adds one ladder level at ss_cold, took 182.5 CPU minutes (10,849 s user and 102 s system) and 52.2 minutes, with two one-thread hand runs at the lowest priority beside it for its first 14 minutes (2026-12-25). Even 182.5 CPU minutes is at least 91 minutes on two cores, before any converter bench of the table above. The converter benches alone need 17 times the whole CI budget, and the idle bench alone needs 5.1 times it, because its row asks for at least 40 us of window at three corners.

The budget does not close, and no row or window is eased to make it. What can be shortened, and how:

- The largest step of the converter decks was to be raised from 1 ns to 20 ns, about 35% less CPU in the hand run above, once a comparison of every figure on one bench at both settings showed no change. Bench startup with KLU and a 20 ns largest step (CI run of commit 0682cd4, below) gave the VOUT figures at tt and ff_hot within 10 uV, the STROBE times within 0.1 ns and every count the same as the CI run of 8d0b402, but at ss_cold VOP1, VOP2 and STROBE fell together for about 5 ns at 0.876 us, where the 1 ns run shows VOP1 and VOP2 dipping to 1.60 V, so STROBE rose twice, lost_clocks read 1 and the later STROBE edges were counted one off. The decks keep the 1 ns step.
- light, heavy and step start from an .ic at their operating point with alternating phases (R13), so their hold before the window can shrink from 10 us to the settling that the .ic leaves, which a run outside CI has to show first.
- The idle window cannot be shortened below the row's 40 us, so idle, and with it the other converter benches, runs outside CI (make spec on more cores, where a three-corner run of all of them takes about 35 CPU hours) unless the cost per simulated us falls by an order of magnitude. Each of its rows then stays in signoff/pending with the figure of its last run.

Converter parts in CI
---------------------

The steps of the run of befb87a, in wall time on eight shared cores: setup 1 s, gds 2 s, tests 70 s (357 passed, one listed miss), rings 1 s, and signoff 3303 s, of it drc 202 s, lvs 55 s, pex 55 s, spec 1584 s and faults 1719 s. Within spec, the converter's bench seq ran its three corners side by side in 3.7 to 4.5 minutes each and bench startup in 16.5 to 17.5 minutes each, from deck to log, while the comparator benches comp, decide and ladder ran beside them. In the runs of earlier states named above, spec took 2131 and 2317 s, faults 2178 and 1781 s, and startup 22.8 to 25.8 minutes a corner. The run of f6c39ce: setup 0 s, gds 3 s, tests 117 s (377 passed, one listed miss), rings 1 s, and signoff 3008 s, of it drc 178 s, lvs 65 s, pex 65 s, spec 1391 s and faults 1617 s; seq took 2.9 to 3.2 minutes a corner and startup 15.1 to 15.8 minutes a corner, from deck to log. Of the faults, stage_missized then re-ran the 30-sample comp bench at tt (bench decide at three corners in commits 0682cd4 and 6dc85f7, and bench comp without mismatch at three corners since commit fb0eab3; CI time below), and rescue_cut and rescue2_cut re-run the ladder at three corners. Most of the CI time goes to the comparator's benches and faults and to the converter's start-up bench; the row monocap:ci:budget in signoff/pending stands until CI fits in 60 minutes on two cores.

CI time
-------

CI stops a run at 7200 s. The CI run on record for commit aad83a1 did not end within it: its log shows tests 235 s, drc 523 s, lvs 184 s, pex 184 s and spec 3780 s, and no line of the faults check. On this machine, .ci/run on a clean clone of commit 8d0b402, the same design, took 9118 s of signoff, of it faults 5197 s (2026-12-25). A fault's check runs on the cores of the whole run divided by the number of faults, one core each for five faults on eight cores, so a fault runs the corners and samples of its row one after another, and the longest fault sets the length of the check. From the file times of that run's folders:

- stage_missized, aimed at row 4, re-ran the 30 comp samples for about 86 minutes; the searches on the faulted comparator took 9 to 14 levels a sample, against 7 to 9 without the fault.
- rescue2_cut ran the ladder at tt (about 26 minutes), at ss_cold through its 40 main levels and the overshoot levels to its band points, where 0.644 V failed (about 24 minutes), and at ff_hot (about 14 minutes).
- rescue_cut took about 34 minutes, stopping at 0.540 V at tt and at its fifth level at ss_cold.

Commit 0682cd4 and the one after it change four things. No row or limit changes, and the five faults stay:

- stage_missized names comp_offset_corners, the nominal VOP1 threshold at every corner, which bench decide gave at three corners in these two commits (doc/comparator.rst, Planted faults).
- The ladder runs the stall levels of a corner first and stops there when one asks in neither race, so rescue2_cut at ss_cold costs one level and the three overshoot levels. By hand on the faulted copy at ss_cold that took about 6 minutes, with three other one-thread runs beside it.
- Bench startup runs with KLU. Hand runs on clean clones of aad83a1 with the bench edited (``signoff sim signoff/sc2to1.toml startup``, 2026-12-26, three to five one-thread runs on the machine): at tt 20.1 minutes from deck to log with KLU, where the bench as it was had not ended after 28 minutes, when it was stopped; at ss_cold and ff_hot 18.0 and 17.1 minutes with KLU, beside the CI run of 0682cd4. Against the CI run of 8d0b402, without KLU, the VOUT figures (peak_v, forced_end_v, final_v) stayed within 10 uV, the STROBE times within 0.5 ns and every count the same at each corner. KLU with a largest step of 20 ns took 12.7 minutes, and commit 0682cd4 ran the bench so; it changed the figures at ss_cold (Benches of the converter above), so the step went back to 1 ns after that CI run.
- The converter's rows come first among the rows of signoff/sc2to1.toml. signoff starts the runs of the rows in their order, those of the locked file first, so bench startup starts right after the 30 comp samples of row 4 instead of last.

.ci/run on a clean clone of commit 0682cd4 (this machine, HOME empty, /usr/bin/time -v, 2026-12-26) ended green, SIGNOFF OPEN, in 90.5 minutes and 397.9 CPU minutes (23,723 s user and 152 s system), with two one-thread hand runs of bench startup beside it for 18 of its minutes: setup 1 s, gds 6 s, tests 182 s (383 passed, one listed miss), rings 0 s and signoff 5239 s. Within signoff, pex and lvs took 198 s and drc 428 s beside spec, spec 2795 s and faults 2442 s. Bench startup took 15 to 17 minutes a corner, from deck to log, and the ladder at ss_cold, started after it, was the last run of spec. Of the faults, rescue2_cut took about 41 minutes (ss_cold 5, tt 25, ff_hot 11) and stage_missized about 40 (decide at ss_cold 15 minutes, tt 9, ff_hot 16), one corner after another. That run had the 20 ns largest step in bench startup; the commit after it runs the bench with KLU alone.

.ci/run on a clean clone of commit 6dc85f7 (this machine, HOME empty, /usr/bin/time -v, 2026-12-26) failed: signoff ended SIGNOFF FAIL because two faults did not end within the 60 minutes that signoff gives a fault, and the whole run took 132.2 minutes and 517 CPU minutes (30,832 s user and 193 s system). Its steps: setup 2 s, gds 8 s, tests 250 s (383 passed, one listed miss), rings 1 s and signoff 7673 s; within signoff, pex and lvs 221 s and drc 495 s beside spec, spec 4057 s and faults 3614 s. For its first 75 minutes nothing else ran on the machine; from then on hand runs of the next commit's ladder and comp benches and its tests ran beside the faults check. Within spec, bench startup took 24 to 25 minutes a corner and the ladder 42, 56 and 23 minutes at tt, ss_cold and ff_hot; at ss_cold, where it was the last run of spec, its stall deck took 5 minutes, its main levels 32, its overshoot deck 5 and its band points 14, one after another. In the faults check stage_missized ran decide for 18.3 minutes at tt, 21.4 at ss_cold and had not ended at ff_hot, and rescue2_cut ran the ladder for 7.3 minutes at ss_cold, where it caught 0.644 V, 36.2 at tt and had not ended at ff_hot; rescue_cut ended in 44 minutes. Its spec table held the same lines as that of the run of befb87a (doc/sc2to1_spec_table.md), in another order.

Commit fb0eab3 changes two more things. No row, limit or fault changes:

- Row comp_offset_corners reads threshold_mv of bench comp, run once without mismatch at each corner, the same search of VOP1 as the first one of bench decide. The two benches agreed to the 0.5 mV bracket at each corner on a clean clone of 6dc85f7, and comp on the faulted copy gave 15.86 and 28.70 mV at tt and ff_hot, in 4.1 minutes for the three corners side by side (doc/comparator.rst, Figures and Planted faults). stage_missized now runs three searches of VOP1 in place of three whole runs of decide.
- The ladder deals its stall levels, its main levels and its band points each into three decks that run at once, one ngspice thread each, with the overshoot deck beside the main decks. A hand run at tt and ss_cold gave every level's line to the printed digit of the CI run of 6dc85f7, in 14.1 and 19.6 minutes where that CI run took 42 and 56 (doc/comparator.rst, Rescue and alias ladder).

.ci/run on a clean clone of commit fb0eab3 (this machine, HOME empty, /usr/bin/time -v, 2026-12-26, nothing else running but short status reads) ended green, SIGNOFF OPEN, in 78.0 minutes and 481.7 CPU minutes (28,720 s user and 182 s system): setup 2 s, gds 8 s, tests 285 s (391 passed, one listed miss), rings 1 s and signoff 4382 s. Within signoff, pex and lvs took 249 s and drc 609 s beside spec, spec 2900 s and faults 1480 s. Its spec table held the same lines as that of the run of 6dc85f7, and the ladder's lines matched that run at every corner to the printed digit but for two more static levels a corner (doc/comparator.rst, Rescue and alias ladder). The ladder took about 21, 26 and 14 minutes at tt, ss_cold and ff_hot, from its command to its figures; the last runs of spec were decide at ff_hot and bench seq. Of the faults, stage_missized took about 11 minutes, rescue_cut 22 and rescue2_cut 25 (ss_cold 7, tt 12, ff_hot 7 minutes). The run took 84 more CPU minutes than that of 0682cd4: the two extra static levels of each ladder corner, the three runs of comp without mismatch, and more processes than cores while the ladder's decks ran beside the other benches; the CPU time of each part was not measured apart.

The eight cores of this machine do not give eight times one run. Copies of one comp deck (tt_sample_1 of the run of 8d0b402, seven searched levels), started together with nothing else running (2026-12-26), took 72.5 s alone, 73.6 and 74.3 s two at a time, 103.6 to 106.3 s four at a time and 301.0 to 306.4 s eight at a time. In the run of 8d0b402 the 30 comp samples, eight at a time, took 100 to 183 s each from deck to log, so the crowding changes from hour to hour, and that of the CI host is not known. signoff keeps its default of one run for each core.
