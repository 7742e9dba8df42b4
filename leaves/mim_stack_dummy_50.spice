* mim_stack_dummy_50: shorted 50 um stack of cap_mim_m3_1 and cap_mim_m3_2, layout in leaves/mim_stack_dummy_50.mag
.subckt mim_stack_dummy_50 BOT
XC1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=44 L=44
XC2 BOT BOT sky130_fd_pr__cap_mim_m3_2 W=44 L=44
.ends mim_stack_dummy_50
