* startup_study: the devices of the start-up counter's NAND in an extracted sc2to1
.subckt sc2to1 VIN VREF CLK EN VOUT VSS
X307 xseq_xf1_n1 xseq_cq1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1342 xseq_force xseq_cq2 xseq_xf1_n1 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X1435 xseq_force xseq_cq1 VIN VIN sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.12 as=0.2226 ps=2.21 w=0.84 l=0.15
X2538 VIN xseq_cq2 xseq_force VIN sky130_fd_pr__pfet_01v8_hvt ad=0.2226 pd=2.21 as=0.1176 ps=1.12 w=0.84 l=0.15
.ends sc2to1
