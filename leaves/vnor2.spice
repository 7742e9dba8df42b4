* vnor2: two-input NOR of the VIN domain, layout in leaves/vnor2.mag
.subckt vnor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 p1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XP2 Y B p1 VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
.ends vnor2
