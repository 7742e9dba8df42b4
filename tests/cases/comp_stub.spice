* comparator stand-in for the comp and decide benches: thresholds, arrival
* gains and decision times that can be read off by hand
.param rise1=0 fall1=0 rise2=-40 fall2=-40 rise3=-150 fall3=-150 gain=2000 pins=1
.param delay1=30 delay2=30 delay3=30 strobe=3
* a smooth step through 1/2 at time t; each output is taken through 0.1 ns of
* RC, whose capacitor makes the time step follow the edge
.func rise(t) {0.5 * (1 + tanh((time - t) / 0.5n))}
.subckt comparator CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE
* VOUT - VREF in mV; the second race starts at 290 ns
Bdiff diff VSS V = (V(VOUT) - V(VREF)) * 1000
Bsecond second VSS V = time > 290n ? 1 : 0
* each output asks below its threshold, from the clock edge plus its delay
Bvop1 VOP1_soft VSS V = V(VIN) * (V(second) < 0.5 ? (V(diff) < rise1) * rise(10n + delay1 * 1n) : (V(diff) < fall1) * rise(300.15n + delay1 * 1n))
Rvop1 VOP1_soft VOP1 100
Cvop1 VOP1 VSS 1p
Bvop2 VOP2_soft VSS V = V(VIN) * (V(second) < 0.5 ? (V(diff) < rise2) * rise(10n + delay2 * 1n) : (V(diff) < fall2) * rise(300.15n + delay2 * 1n))
Rvop2 VOP2_soft VOP2 100
Cvop2 VOP2 VSS 1p
Bres RESCUE_soft VSS V = V(VIN) * (V(second) < 0.5 ? (V(diff) < rise3) * rise(10n + delay3 * 1n) : (V(diff) < fall3) * rise(300.15n + delay3 * 1n))
Rres RESCUE_soft RESCUE 100
Cres RESCUE VSS 1p
Bstrobe STROBE_soft VSS V = V(VIN) * rise(300.15n + (max(max(delay1, delay2), delay3) + strobe) * 1n)
Rstrobe STROBE_soft STROBE 100
Cstrobe STROBE VSS 1p
* arbiter inputs fall smoothly on arrival; the output line arrives gain ps
* per mV later below the threshold, and at the reference time when pins is 0
Bpr1 pref_r1_soft VSS V = 0.4 * (1 - tanh((time - (40n)) / 0.5n))
Rpr1 pref_r1_soft pref_r1 100
Cpr1 pref_r1 VSS 1p
Bpo1 pout_r1_soft VSS V = 0.4 * (1 - tanh((time - (40n + pins * gain * (rise1 - V(diff)) * 1p)) / 0.5n))
Rpo1 pout_r1_soft pout_r1 100
Cpo1 pout_r1 VSS 1p
Bpf1 pref_f1_soft VSS V = 0.4 * (1 - tanh((time - (340n)) / 0.5n))
Rpf1 pref_f1_soft pref_f1 100
Cpf1 pref_f1 VSS 1p
Bpg1 pout_f1_soft VSS V = 0.4 * (1 - tanh((time - (340n + pins * gain * (fall1 - V(diff)) * 1p)) / 0.5n))
Rpg1 pout_f1_soft pout_f1 100
Cpg1 pout_f1 VSS 1p
Bpr2 pref_r2_soft VSS V = 0.4 * (1 - tanh((time - (40n)) / 0.5n))
Rpr2 pref_r2_soft pref_r2 100
Cpr2 pref_r2 VSS 1p
Bpo2 pout_r2_soft VSS V = 0.4 * (1 - tanh((time - (40n + pins * gain * (rise2 - V(diff)) * 1p)) / 0.5n))
Rpo2 pout_r2_soft pout_r2 100
Cpo2 pout_r2 VSS 1p
Bpf2 pref_f2_soft VSS V = 0.4 * (1 - tanh((time - (340n)) / 0.5n))
Rpf2 pref_f2_soft pref_f2 100
Cpf2 pref_f2 VSS 1p
Bpg2 pout_f2_soft VSS V = 0.4 * (1 - tanh((time - (340n + pins * gain * (fall2 - V(diff)) * 1p)) / 0.5n))
Rpg2 pout_f2_soft pout_f2 100
Cpg2 pout_f2 VSS 1p
Bpr3 pref_r3_soft VSS V = 0.4 * (1 - tanh((time - (40n)) / 0.5n))
Rpr3 pref_r3_soft pref_r3 100
Cpr3 pref_r3 VSS 1p
Bpo3 pout_r3_soft VSS V = 0.4 * (1 - tanh((time - (40n + pins * gain * (rise3 - V(diff)) * 1p)) / 0.5n))
Rpo3 pout_r3_soft pout_r3 100
Cpo3 pout_r3 VSS 1p
Bpf3 pref_f3_soft VSS V = 0.4 * (1 - tanh((time - (340n)) / 0.5n))
Rpf3 pref_f3_soft pref_f3 100
Cpf3 pref_f3 VSS 1p
Bpg3 pout_f3_soft VSS V = 0.4 * (1 - tanh((time - (340n + pins * gain * (fall3 - V(diff)) * 1p)) / 0.5n))
Rpg3 pout_f3_soft pout_f3 100
Cpg3 pout_f3 VSS 1p
Rclk CLK VSS 1meg
.ends comparator
