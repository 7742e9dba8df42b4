* rarbn: arbiter of two falling edges, cross-coupled NOR, layout in leaves/rarbn.mag
* YA rises when A falls first, YB when B falls first; both high inputs reset it
.subckt rarbn A B YA YB VDD VSS
XN1 YA A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 YA YB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1 YA A pa VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XP2 pa YB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XN3 YB B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN4 YB YA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3 YB B pb VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
XP4 pb YA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5
.ends rarbn
