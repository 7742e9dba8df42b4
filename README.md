# Monocap

Monocap is a Magic Tcl library of hand-drawn SKY130 leaf cells and the tilers that place them. Its first release is sc2to1, a PFM-regulated 2:1 switched-capacitor converter from 1.8 V to 0.8 V with a delay-line digital comparator, and an 8x8 6T SRAM array that runs from its output. The control follows Multi-Layer Adaptive Power Management Architecture for TSV 3DIC Applications, section III.

Every leaf is one hand-drawn .mag file in leaves/ with a hand-written SPICE subcircuit beside it. Tilers in lib/ only abut leaves and wire them on the routing layers, and write each netlist from their own arguments, so a drawing fault shows up in LVS.

## Commands

Set up the machine and run the main job (build every layout and netlist, then the whole sign-off):

    bash tools/setup.sh && make signoff

Run the tests:

    make test

Only the last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. The release is cut only when that list is empty.

Other targets: `make gds` builds into build/ (never committed), `make lvs` and `make pex` run those checks alone, `make check-rings` checks the guard ring of every delay-line pair in the built GDS, `make mc RUNS=200` runs the comparator threshold over that many fixed-seed mismatch samples and prints its statistics, and `make ladder-fine` runs the comparator's alias ladder in 2 mV steps from 0.4 to 0.78 V at the three corners (both outside CI). The benches arrival and path split the comparator's decision time and time its leaves alone; they are run by hand, as `signoff sim signoff/sc2to1.toml arrival --corner tt` (doc/comparator.rst).

## Using the library

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % source monocap.tcl
    % monocap::delay_line dl32 -stages 32 -stack 2 -tap 24
    % monocap::mim_array cfly_demo -rows 6 -cols 6 -unit 10 -dummies 1
    % monocap::pair dlpair -style interdigitated -guard pring
    % monocap::comparator comparator

Each command writes NAME.mag and NAME.spice in the current directory. A refused argument stops with a message that names it and its allowed range, and leaves no cell behind.

| Command | Builds |
|---|---|
| monocap::delay_line NAME -stages N -stack S -tap T | N abutted sinv stages (2 to 256, stack 2), ports IN OUT TAP VDD VSS, TAP at the output of stage T (1 to N-1, since stage N drives OUT) |
| monocap::mim_array NAME -rows R -cols C -unit U -dummies D | R x C MiM units of U um (1 to 64 each way, U = 10) with a ring of D dummy units (0 to 4), ports TOP BOT |
| monocap::pair NAME -style interdigitated -guard pring ?-stages N? ?-rescue R? ?-rescue2 R2? ?-tap T? ?-loads none\|pins? | two lines of N sinv stages (4 to 256, default 32), the reference line on VREF above the output line on VOUT, stage i of each side by side, in one closed p+ guard ring; taps at stages R - 1 and R (R even, default 8) and T (default 20). With -loads pins the comparator's pin inverters sit on every tap in equal number on both lines, T must be at least R + 2, and ?-rescue2 R2? adds second rescue taps at stages R2 - 1 and R2 (R2 even, at most R - 4, default 4) |
| monocap::comparator NAME ?-stages N? ?-rescue R? ?-rescue2 R2? ?-tap T? | the delay-line comparator with its pair NAME_pair, ports CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE, second rescue taps at stages R2 and R2 - 1 (default 4; doc/comparator.rst) |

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
| tools/ | build and set-up scripts, the guard-ring check, the alias ladder, the Monte Carlo statistics and the behavioural bank study behind design review R10 and R13 |
| tests/ | tclsh test runner; test inputs in cases/, files from elsewhere in fixtures/, planted faults in faults/ |
| doc/ | design notes (delay line, comparator) and the design review |
