* vmuxi: inverting two-way multiplexer of the VIN domain, Y = !(S ? B : A), layout in leaves/vmuxi.mag
.subckt vmuxi A B S Y VDD VSS
XN1 sb S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 sb S VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN2 A sb x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 A S x VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN3 B S x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 B sb x VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN4 Y x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP4 Y x VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
.ends vmuxi
