* swn: nfet_01v8 switch segment unit, two 1 um fingers on a shared drain, layout in leaves/swn.mag
.subckt swn D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends swn
