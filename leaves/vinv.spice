* vinv: inverter of the VIN domain, layout in leaves/vinv.mag
.subckt vinv A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
.ends vinv
