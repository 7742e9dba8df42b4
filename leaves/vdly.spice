* vdly: delay element of the VIN domain, two long-channel inverters, layout in leaves/vdly.mag
* Gate capacitance and drive both scale with L, so the delay follows the long
* devices, whose current moves little between ss at -40 C and ff at 125 C.
.subckt vdly A Y VDD VSS
XN1 m A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.8
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.8
XN2 Y m VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.2
XP2 Y m VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.2
.ends vdly
