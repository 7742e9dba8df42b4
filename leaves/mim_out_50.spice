* mim_out_50: 50 um cap_mim_m3_1 of the output capacitor, layout in leaves/mim_out_50.mag
.subckt mim_out_50 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=46 L=48
.ends mim_out_50
