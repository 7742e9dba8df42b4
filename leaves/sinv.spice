* sinv: stacked inverter, layout in leaves/sinv.mag

.subckt sinv IN OUT VDD VSS
XN1 OUT IN nstack VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN2 nstack IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1 OUT IN pstack VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XP2 pstack IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
.ends sinv
