ron: on-resistance of the power-stage switch devices as drawn, ten 1 um fingers at L 0.15 um

* The switches are kit devices in the bias each sees in a slice, with 10 mV
* across drain and source. Each is ten fingers of W 1 um, the finger of
* leaves swn and swp; the models are binned by width, and at ss_cold one
* 10 um nfet as S2 has half the resistance of ten 1 um fingers. Vs1, Vs23 and Vs4 sit in the drain of each, so
* their current is the device current.

* SUPPLIES
Vvout vout 0 0.8
Vvin vin 0 {vdd}

* GATES
* signoff runs a deck only when it instantiates a cell of the library, so
* each gate is held by a vinv, which at DC gives its rail.
Xon_low vin gate_low vin 0 vinv
Xon_high 0 gate vin 0 vinv

* S1: pfet on VIN, gate low, source and body on VIN
Vs1 vin d1 0.01
XS1_0 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_1 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_2 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_3 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_4 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_5 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_6 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_7 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_8 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XS1_9 d1 gate_low vin vin sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15

* S2 and S3: nfet with its source on VOUT, body on VSS
Vs23 d23 vout 0.01
XS23_0 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_1 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_2 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_3 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_4 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_5 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_6 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_7 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_8 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS23_9 d23 gate vout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* S4: nfet with its source on VSS
Vs4 d4 0 0.01
XS4_0 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_1 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_2 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_3 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_4 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_5 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_6 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_7 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_8 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XS4_9 d4 gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

.control
op
let width_um = 10
let ron_s1_ohm_um = 0.01 / abs(i(Vs1)) * width_um
let ron_s23_ohm_um = 0.01 / abs(i(Vs23)) * width_um
let ron_s4_ohm_um = 0.01 / abs(i(Vs4)) * width_um
print ron_s1_ohm_um ron_s23_ohm_um ron_s4_ohm_um
.endc
.end
