# Monocap

Monocap is a Magic Tcl library of hand-drawn SKY130 leaf cells and the tilers that place them. Its first release is sc2to1, a PFM-regulated 2:1 switched-capacitor converter from 1.8 V to 0.8 V with a delay-line digital comparator, and an 8x8 6T SRAM array that runs from its output. The control follows Multi-Layer Adaptive Power Management Architecture for TSV 3DIC Applications, section III.

Every leaf is one hand-drawn .mag file in leaves/ with a hand-written SPICE subcircuit beside it. Tilers in lib/ only abut leaves and wire them on the routing layers, and write each netlist from their own arguments, so a drawing fault shows up in LVS.

## Commands

Set up the machine and run the main job (build every layout and netlist, then the whole sign-off):

    bash tools/setup.sh && make signoff

Run the tests:

    make test

Only the last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. The release is cut only when that list is empty.

Other targets: `make gds` builds into build/ (never committed), `make lvs` and `make pex` run those checks alone, `make check-rings` checks the guard ring of every delay-line pair in the built GDS, `make mc RUNS=200` runs the comparator threshold over that many fixed-seed mismatch samples and prints its statistics, and `make ladder-fine` runs the comparator's alias ladder in 2 mV steps from 0.4 to 0.78 V at the three corners (both outside CI). The benches arrival and path split the comparator's decision time and time its leaves alone; they are run by hand, as `signoff sim signoff/sc2to1.toml arrival --corner tt` (doc/comparator.rst), and so is bench ramp, which ramps VOUT into a held level and counts the races without a request (design review R40). The bench phase times the dead times and VIN leakage of the phase driver pdrv alone, also by hand (doc/phase_driver.rst). The benches slice and openloop judge the extracted slice in every signoff run (doc/power_stage.rst), bench seq the extracted sequencer against the model in tools/seq_model.tcl, which also writes benches/seq.sp, and bench startup the extracted converter from EN low (doc/converter.rst). Each startup run leaves startup_wave.txt in its run folder, and `tclsh tools/wave_plot.tcl WAVE.TXT OUT.SVG -analog 'v(vout)' -digital 'v(xdut.strobe) v(xdut.vop1) v(xdut.vop2)' -lines '0.85 0.8' -run TEXT` draws it as the plot in the notes. Bench cost is run by hand, `signoff sim signoff/sc2to1.toml cost --corner tt`, for doc/time_budget.rst. `tclsh tools/startup_study.tcl RUN_FOLDER STUDY_FOLDER LOAD_UA STOP_US ?-vref V? ?-vout-start V? ?-en-off US -en-on US?` writes a study deck from a run folder of bench startup, with a load from EN rise, a run of at least 2 us, and optionally VREF moved from 0.8 V (as a comparator offset of the same size would move the level where it stops asking), VOUT held at a level before the run, and EN pulled low from one time to another, which is run by hand with `ngspice -b run.sp` in STUDY_FOLDER (the .spiceinit written beside it holds ngspice to one thread) (doc/converter.rst, Start-up study).

The switch widths of the power stage come from the on-resistance of the switch devices, measured by bench ron (run by hand, `signoff sim signoff/sc2to1.toml ron --corner tt,ss_cold,ff_hot --schematic`). `tclsh tools/ron_table.tcl` writes tools/ron_table.txt from the logs of that run, and `tclsh tools/sizing.tcl` prints the widths of S1 to S4, the slow- and fast-switching impedance of a slice and of the bank, and the capacity of the bank at each corner. Its options hold the plan's values (`-vin 1.8 -vout 0.8 -fdec 2e6 -m 16 -k1 2 -cs 180e-12 -rpath_max 2400 -settle_fraction 0.25 -step 2.0`). `-w1` to `-w4` set the widths for the impedance figures, and `-values build/signoff/sc2to1/spec/values.csv` prints the simulated slice figures beside the estimates. The script exits non-zero when the widths in effect miss a limit.

## Using the library

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % source monocap.tcl
    % monocap::delay_line dl32 -stages 32 -stack 2 -tap 24
    % monocap::mim_array cfly_demo -rows 6 -cols 6 -unit 10 -dummies 1
    % monocap::mim_array cfly -rows 4 -cols 5 -unit 50 -dummies 1
    % monocap::pair dlpair -style interdigitated -guard pring
    % monocap::comparator comparator
    % monocap::switch_bank sw_top -segments 4 -w 4.0 -l 0.15 -type nfet_01v8
    % monocap::phase_driver pdrv
    % monocap::slice slice -rows 4 -cols 5 -w1 6.0 -w2 8.0 -w3 8.0 -w4 4.0
    % monocap::sequencer sequencer
    % monocap::mim_array cout -rows 4 -cols 6 -unit out50 -dummies 1
    % monocap::build sc2to1

Each command writes NAME.mag and NAME.spice in the current directory. A refused argument stops with a message that names it and its allowed range, and leaves no cell behind.

| Command | Builds |
|---|---|
| monocap::delay_line NAME -stages N -stack S -tap T | N abutted sinv stages (2 to 256, stack 2), ports IN OUT TAP VDD VSS, TAP at the output of stage T (1 to N-1, since stage N drives OUT) |
| monocap::mim_array NAME -rows R -cols C -unit U -dummies D | R x C MiM units of U um (1 to 64 each way, U = 10, 50 or out50) with a ring of D dummy units (0 to 4), ports TOP BOT. The 50 um unit is a cap_mim_m3_1 with a cap_mim_m3_2 stacked above, 8.89 pF at tt, and its array has TOP on a 4 um metal5 spine and BOT on a 5.5 um metal3 plate, both along the left edge. The out50 unit is a cap_mim_m3_1 alone, 4.45 pF at tt, for the output capacitor, wired the same way |
| monocap::pair NAME -style interdigitated -guard pring ?-stages N? ?-rescue R? ?-rescue2 R2? ?-tap T? ?-loads none\|pins? | two lines of N sinv stages (4 to 256, default 32), the reference line on VREF above the output line on VOUT, stage i of each side by side, in one closed p+ guard ring; taps at stages R - 1 and R (R even, default 8) and T (default 20). With -loads pins the comparator's pin inverters sit on every tap in equal number on both lines, T must be at least R + 2, and ?-rescue2 R2? adds second rescue taps at stages R2 - 1 and R2 (R2 even, at most R - 4, default 4) |
| monocap::switch_bank NAME -segments N -w W -l L -type DEVICE | N separately gated segments (1 to 16) of W um each (2.0 to 32.0 in steps of 2.0, L 0.15 only), abutted swn (nfet_01v8) or swp (pfet_01v8_hvt) units of 2 um. Ports RAIL and BODY (metal2, left edge, full length), G0 to GN-1 (metal3, bottom edge) and D0 to DN-1 (metal3, top edge), each over the middle of its segment |
| monocap::comparator NAME ?-stages N? ?-rescue R? ?-rescue2 R2? ?-tap T? | the delay-line comparator with its pair NAME_pair, ports CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE, second rescue taps at stages R2 and R2 - 1 (default 4; doc/comparator.rst) |
| monocap::phase_driver NAME | the non-overlapping phase driver of one slice, two NORs cross-coupled through the delay elements vdly and one vdrv on each switch gate, ports PHASE G1 G2 G3 G4 VIN VSS (doc/phase_driver.rst) |
| monocap::sequencer NAME | the sequencer of the power stage: a 4-bit pointer, 16 phase bits and the start-up counter in vdffr flip-flops clocked by STROBE, ports VOP1 VOP2 STROBE EN PH0 to PH15 VIN VSS (doc/converter.rst) |
| monocap::build sc2to1 | the whole converter as one cell: 16 slices, the comparator, the sequencer and the output capacitor sc2to1_cout, ports VIN VREF CLK EN VOUT VSS. It rebuilds slice, comparator and sequencer under those names with the release sizes; any other design name is refused (doc/converter.rst) |
| monocap::slice NAME ?-rows R? ?-cols C? ?-w1 W? ?-w2 W? ?-w3 W? ?-w4 W? | one 2:1 series-parallel slice: switch banks NAME_s1 (pfet_01v8_hvt, top plate to VIN) and NAME_s2 to NAME_s4 (nfet_01v8: bottom plate to VOUT, top plate to VOUT, bottom plate to VSS) of one segment each, W in um as switch_bank takes it (defaults 6, 8, 8, 4), the flying capacitor NAME_cfly of R x C mim_stack_50 units (1 to 16 each way, default 4 x 5) with a ring of dummies, and the phase driver NAME_pdrv; ports PHASE VIN VOUT VSS (doc/power_stage.rst) |

## Tools

| Tool | Version found | Use |
|---|---|---|
| signoff | 1.6c | the project's sign-off: DRC, LVS, extraction, benches and the lock |
| Magic | 8.3.629 | layout, tilers, extraction |
| netgen | 1.5.321 | LVS (through signoff) |
| ngspice | 45 | benches |
| KLayout | 0.30.8 | DRC (through signoff) |
| tclsh | 8.6.16, with tcllib | tests, the alias ladder and the Monte Carlo statistics |
| Python with klayout | $PYTHON_EXE, klayout 0.30.12 | the guard-ring check |
| sky130A | in $PDK_ROOT | the process |

tools/setup.sh installs the Debian packages that are used (make, tcl8.6, coreutils) and stops if a tool that ships with the machine is missing, or if $PYTHON_EXE cannot import klayout. `make setup` runs the same script once make is installed.

## Layout of the repository

| Path | Contents |
|---|---|
| monocap.tcl | loads the library |
| lib/ | tilers and helpers |
| leaves/ | hand-drawn .mag leaves and their .spice subcircuits |
| signoff/ | configuration, locked limits, pending list |
| benches/ | ngspice decks |
| models/ | Verilog-A model (not written yet) |
| views/ | xschem symbols and LEF (not drawn yet) |
| tools/ | build and set-up scripts, the guard-ring check, the alias ladder, the Monte Carlo statistics, the behavioural bank study behind design review R10 and R13, the switch on-resistance table, the sizing script, the sequencer model that writes bench seq, the figure of bench cost, and the start-up study deck |
| tests/ | tclsh test runner; test inputs in cases/, files from elsewhere in fixtures/, planted faults in faults/ |
| doc/ | design notes (delay line, comparator, phase driver, power stage) and the design review |
