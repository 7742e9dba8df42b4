* mim_dummy_10: shorted 10 um cap_mim_m3_1, layout in leaves/mim_dummy_10.mag
.subckt mim_dummy_10 BOT
XC1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends mim_dummy_10
