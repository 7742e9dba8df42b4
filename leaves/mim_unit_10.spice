* mim_unit_10: one 10 um cap_mim_m3_1, layout in leaves/mim_unit_10.mag
.subckt mim_unit_10 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends mim_unit_10
