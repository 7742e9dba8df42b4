* vnand2: two-input NAND of the VIN domain, layout in leaves/vnand2.mag
.subckt vnand2 A B Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
.ends vnand2
