* vdffr: D flip-flop of the VIN domain with asynchronous clear, layout in leaves/vdffr.mag
* Q takes D at the rising edge of CK; RB low clears Q at once, whatever CK does.
* The master latch is open while CK is low and the slave while CK is high;
* each holds its node with a clocked inverter and clears through a NAND
* with RB.
.subckt vdffr D CK RB Q QB VDD VSS
XN1 ckb CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 ckb CK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN2 nm RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 mb RB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN3 mb m nm VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 mb m VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN4 fm CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP4 m CK D VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN5 m mb fm VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP5 m mb gm VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN6 m ckb D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP6 gm ckb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN7 mq mb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP7 mq mb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN8 ns RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP8 sb RB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN9 sb s ns VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP9 sb s VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN10 fs ckb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP10 s ckb mq VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN11 s sb fs VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP11 s sb gs VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN12 s CK mq VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP12 gs CK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN13 Q sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP13 Q sb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN14 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP14 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
.ends vdffr
