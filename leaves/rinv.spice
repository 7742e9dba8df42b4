* rinv: inverter of the VREF domain, layout in leaves/rinv.mag
.subckt rinv A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
.ends rinv
