* vlatch: latch of the VIN domain, transparent while G is high, GB its complement, layout in leaves/vlatch.mag
.subckt vlatch D G GB Q VDD VSS
XN1 D G x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 D GB x VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN2 xb x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 xb x VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN3 x xb fn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 fn GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 x xb fp VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP4 fp G VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN5 Q xb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP5 Q xb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP6 Q xb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
.ends vlatch
