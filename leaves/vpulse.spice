* vpulse: pulse generator of the VIN domain, layout in leaves/vpulse.mag
* P is high and PB low from two long stages after each edge of A for six more
.subckt vpulse A P PB VDD VSS
XN1 d1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP1 d1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP2 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN3 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP3 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN4 d4 d3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP4 d4 d3 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN5 d5 d4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP5 d5 d4 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN6 d6 d5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP6 d6 d5 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN7 d7 d6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP7 d7 d6 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN8 d8 d7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP8 d8 d7 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN9 PB d2 n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN10 n1 d7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN11 PB d1 n2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN12 n2 d8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP9 PB d2 p1 VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP10 p1 d8 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP11 PB d1 p2 VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP12 p2 d7 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN13 P PB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP13 P PB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP14 P PB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
.ends vpulse
