* swp: pfet_01v8_hvt switch segment unit in its own n-well, two 1 um fingers on a shared drain, layout in leaves/swp.mag
.subckt swp D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XM2 D G S B sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
.ends swp
