* vdrv: gate driver of the VIN domain, two fingers, sized for a 12 um switch gate, layout in leaves/vdrv.mag
.subckt vdrv A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
.ends vdrv
