* Stand-in slice of ideal parts for the tests of benches slice and openloop.
* PHASE charges pd through an RC of time constant tau, and each gate
* crosses VIN/2 where pd crosses its own threshold a1 to a4. Switch i
* conducts 1 / rsi, on a flying capacitor of 100 pF. VIN leaks 18 nA, plus
* 1.8 V / lk1 in phase 1 and 1.8 V / lk2 in phase 2; VOUT leaks 10 nA.
* The test sets tau, a1 to a4, rs1 to rs4, lk1 and lk2 with .param lines.
.subckt slice PHASE VIN VOUT VSS
Rd PHASE pd 10k
Cd pd VSS {tau / 10k}
Bg1 g1 VSS V = 1.8 * (1 - tanh((v(pd) - a1) * 10)) / 2
Bg2 g2 VSS V = 1.8 * (1 + tanh((v(pd) - a2) * 10)) / 2
Bg3 g3 VSS V = 1.8 * (1 - tanh((v(pd) - a3) * 10)) / 2
Bg4 g4 VSS V = 1.8 * (1 - tanh((v(pd) - a4) * 10)) / 2
* gate capacitance, which holds the time step short at each gate edge
Cg1 g1 VSS 10f
Cg2 g2 VSS 10f
Cg3 g3 VSS 10f
Cg4 g4 VSS 10f
* Switch i conducts 1 / rsi once its gate is past VIN/2 in its on sense;
* ngspice's own switch model gave no conduction in ac analysis here.
B1 VIN top I = v(VIN, top) * (1 + tanh((0.9 - v(g1)) * 200)) / 2 / rs1
B2 bot VOUT I = v(bot, VOUT) * (1 + tanh((v(g2) - 0.9) * 200)) / 2 / rs2
B3 top VOUT I = v(top, VOUT) * (1 + tanh((v(g3) - 0.9) * 200)) / 2 / rs3
B4 bot VSS I = v(bot, VSS) * (1 + tanh((v(g4) - 0.9) * 200)) / 2 / rs4
Cf top bot 100p
* keeps the plates defined while every switch is off
Rft top VSS 1e12
Rfb bot VSS 1e12
Rleak VIN VSS 100Meg
Bl1 VIN VSS I = v(VIN, VSS) * (1 + tanh((v(g2) - 0.9) * 200)) / 2 / lk1
Bl2 VIN VSS I = v(VIN, VSS) * (1 + tanh((v(g3) - 0.9) * 200)) / 2 / lk2
Rlo VOUT VSS 80Meg
.ends slice
