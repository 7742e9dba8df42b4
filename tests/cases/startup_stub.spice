* startup_stub: a stand-in converter for the tests of bench startup
* VOUT climbs to pk at 1.9 us and settles to 0.81 V by 2.0 us. STROBE rises
* at 0.35 us and every 0.5 us after it; at its fifth and sixth edges
* (2.35 and 2.85 us) VOP1 reads a5 and a6 and VOP2 b5 and b6, and at the
* six after them VOP1 reads a7. The sequencer's clock rises at clk_start
* and every clk_period after it (8 ns after each STROBE rise when the test
* gives 358n and 500n).
.subckt sc2to1 VIN VREF CLK EN VOUT VSS
Vvout VOUT VSS PWL(0 0 0.3u 0 1.9u {pk} 2.0u 0.81 4u 0.81)
Vstrobe strobe VSS PULSE(0 {vdd} 350n 1n 1n 50n 500n)
Vclock xseq_clk VSS PULSE(0 {vdd} {clk_start} 1n 1n 50n {clk_period})
Vvop1 vop1 VSS PWL(0 0 2.0u 0 2.001u {a5*vdd} 2.6u {a5*vdd} 2.601u {a6*vdd} 3.1u {a6*vdd} 3.101u {a7*vdd})
Vvop2 vop2 VSS PWL(0 0 2.0u 0 2.001u {b5*vdd} 2.6u {b5*vdd} 2.601u {b6*vdd} 3.1u {b6*vdd} 3.101u 0)
.ends sc2to1
