* comparator stand-in for the comp and decide benches: thresholds, arrival
* gains and decision times that can be read off by hand
.param rise1=0 fall1=0 rise2=-40 fall2=-40 rise3=-150 fall3=-150 gain=2000 pins=1
.param delay1=30 delay2=30 delay3=30 strobe=3
.subckt comparator CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE
* VOUT - VREF in mV; the second race starts at 290 ns
Bdiff diff VSS V = (V(VOUT) - V(VREF)) * 1000
Bsecond second VSS V = time > 290n ? 1 : 0
* each output asks below its threshold, from the clock edge plus its delay
Bvop1 VOP1 VSS V = V(VIN) * (V(second) < 0.5 ? (V(diff) < rise1 && time > 10n + delay1 * 1n) : (V(diff) < fall1 && time > 300.15n + delay1 * 1n))
Bvop2 VOP2 VSS V = V(VIN) * (V(second) < 0.5 ? (V(diff) < rise2 && time > 10n + delay2 * 1n) : (V(diff) < fall2 && time > 300.15n + delay2 * 1n))
Bres RESCUE VSS V = V(VIN) * (V(second) < 0.5 ? (V(diff) < rise3 && time > 10n + delay3 * 1n) : (V(diff) < fall3 && time > 300.15n + delay3 * 1n))
Bstrobe STROBE VSS V = V(VIN) * (time > 300.15n + (max(max(delay1, delay2), delay3) + strobe) * 1n)
* arbiter inputs fall on arrival, through 1 ns of RC so that the time step
* resolves each edge; the output line arrives gain ps per mV later below the
* threshold, and at the reference time when pins is 0
Bpr1 pref_r1_step VSS V = time > 40n ? 0 : 0.8
Rpr1 pref_r1_step pref_r1 1k
Cpr1 pref_r1 VSS 1p
Bpo1 pout_r1_step VSS V = time > 40n + pins * gain * (rise1 - V(diff)) * 1p ? 0 : 0.8
Rpo1 pout_r1_step pout_r1 1k
Cpo1 pout_r1 VSS 1p
Bpf1 pref_f1_step VSS V = time > 340n ? 0 : 0.8
Rpf1 pref_f1_step pref_f1 1k
Cpf1 pref_f1 VSS 1p
Bpg1 pout_f1_step VSS V = time > 340n + pins * gain * (fall1 - V(diff)) * 1p ? 0 : 0.8
Rpg1 pout_f1_step pout_f1 1k
Cpg1 pout_f1 VSS 1p
Bpr2 pref_r2_step VSS V = time > 40n ? 0 : 0.8
Rpr2 pref_r2_step pref_r2 1k
Cpr2 pref_r2 VSS 1p
Bpo2 pout_r2_step VSS V = time > 40n + pins * gain * (rise2 - V(diff)) * 1p ? 0 : 0.8
Rpo2 pout_r2_step pout_r2 1k
Cpo2 pout_r2 VSS 1p
Bpf2 pref_f2_step VSS V = time > 340n ? 0 : 0.8
Rpf2 pref_f2_step pref_f2 1k
Cpf2 pref_f2 VSS 1p
Bpg2 pout_f2_step VSS V = time > 340n + pins * gain * (fall2 - V(diff)) * 1p ? 0 : 0.8
Rpg2 pout_f2_step pout_f2 1k
Cpg2 pout_f2 VSS 1p
Bpr3 pref_r3_step VSS V = time > 40n ? 0 : 0.8
Rpr3 pref_r3_step pref_r3 1k
Cpr3 pref_r3 VSS 1p
Bpo3 pout_r3_step VSS V = time > 40n + pins * gain * (rise3 - V(diff)) * 1p ? 0 : 0.8
Rpo3 pout_r3_step pout_r3 1k
Cpo3 pout_r3 VSS 1p
Bpf3 pref_f3_step VSS V = time > 340n ? 0 : 0.8
Rpf3 pref_f3_step pref_f3 1k
Cpf3 pref_f3 VSS 1p
Bpg3 pout_f3_step VSS V = time > 340n + pins * gain * (fall3 - V(diff)) * 1p ? 0 : 0.8
Rpg3 pout_f3_step pout_f3 1k
Cpg3 pout_f3 VSS 1p
Rclk CLK VSS 1meg
.ends comparator
