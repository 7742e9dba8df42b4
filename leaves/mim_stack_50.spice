* mim_stack_50: 50 um cap_mim_m3_1 with a cap_mim_m3_2 stacked above it, layout in leaves/mim_stack_50.mag
.subckt mim_stack_50 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=46 L=48
XC2 BOT TOP sky130_fd_pr__cap_mim_m3_2 W=46 L=48
.ends mim_stack_50
