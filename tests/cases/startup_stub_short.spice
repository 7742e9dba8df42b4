* startup_stub_short: a stand-in converter whose STROBE stops after five edges
.subckt sc2to1 VIN VREF CLK EN VOUT VSS
Vvout VOUT VSS PWL(0 0 0.3u 0 2.9u 0.83 3.0u 0.81 4u 0.81)
Vstrobe strobe VSS PWL(0 0 0.35u 0 0.351u {vdd} 0.4u {vdd} 0.401u 0 0.85u 0 0.851u {vdd} 0.9u {vdd} 0.901u 0 1.35u 0 1.351u {vdd} 1.4u {vdd} 1.401u 0 1.85u 0 1.851u {vdd} 1.9u {vdd} 1.901u 0 2.35u 0 2.351u {vdd} 2.4u {vdd} 2.401u 0)
Vclock xseq_clk VSS 0
Vvop1 vop1 VSS 0
Vvop2 vop2 VSS 0
.ends sc2to1
