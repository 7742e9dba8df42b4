* mim_out_dummy_50: shorted 50 um cap_mim_m3_1, the dummy of the output capacitor, layout in leaves/mim_out_dummy_50.mag
.subckt mim_out_dummy_50 BOT
XC1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=44 L=44
.ends mim_out_dummy_50
