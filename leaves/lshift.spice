* lshift: level shifter from the VREF domain to VIN, layout in leaves/lshift.mag
* A high pulls Y high and AB high pulls Y low, at VIN levels; with both low Y holds
.subckt lshift A AB Y VDD VSS
XN1 yb A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XN2 yb A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XN3 ya AB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XN4 ya AB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XP1 yb ya VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XP2 ya yb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1
XN5 Y yb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 Y yb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
* keepers, hold yb and ya while A and AB are both low
XN6 yb ya VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XN7 ya yb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ends lshift
