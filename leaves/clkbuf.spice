* clkbuf: CLK input buffer of the VIN domain that launches both delay lines, layout in leaves/clkbuf.mag
.subckt clkbuf A Y VDD VSS
XN1 yb A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 yb A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN2 Y yb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP2 Y yb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP3 Y yb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
.ends clkbuf
