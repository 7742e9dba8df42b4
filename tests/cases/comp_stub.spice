* comparator stand-in for the comp and decide benches: thresholds, arrival
* gains and decision times that can be read off by hand
.param rise1=0 fall1=0 rise2=-40 fall2=-40 rise3=-150 fall3=-150 gain=2000 pins=1
.param delay1=30 delay2=30 delay3=30 strobe=3 release=0 wobble=0 sense=1
* tight truncation, so that the time step follows the tanh edges
.option trtol=1
* a smooth step through 1/2 at te ns after the last clock edge; each output
* is taken through 0.1 ns of RC, whose capacitor makes the time step follow
* the edge
.func after(te, t) {0.5 * (1 + tanh((te - t) / 0.5))}
* asks below its threshold t, and also from t to t + wobble; with sense -1
* it asks above t instead
.func asks(d, t) {(sense > 0) * ((d < t - wobble) + (d > t) * (d < t + wobble)) + (sense < 0) * (d > t)}
.subckt comparator CLK VREF VOUT VIN VSS VOP1 VOP2 RESCUE STROBE
* VOUT - VREF in mV
Bdiff diff VSS V = (V(VOUT) - V(VREF)) * 1000

* RACES
* first is set by the first clock edge and second by the next one back to
* the starting level; each latches the time of its edge in ns, so te is the
* time since the last edge and the stand-in follows whatever spacing the
* bench gives its races
Bstart VSS start I = (time < 1n) * (V(CLK) - V(start)) * 1m
Cstart start VSS 1p
Rstart start VSS 1e12
Bfirst VSS first I = (abs(V(CLK) - V(start)) > V(VIN) / 2) * (1 - V(first))
Cfirst first VSS 1p
Rfirst first VSS 1e12
Bsecond VSS second I = (V(first) > 0.5) * (abs(V(CLK) - V(start)) < V(VIN) / 2) * (1 - V(second))
Csecond second VSS 1p
Rsecond second VSS 1e12
Bt1 VSS t1 I = (V(first) < 0.5) * (time * 1e9 - V(t1))
Ct1 t1 VSS 1p
Rt1 t1 VSS 1e12
Bt2 VSS t2 I = (V(second) < 0.5) * (time * 1e9 - V(t2))
Ct2 t2 VSS 1p
Rt2 t2 VSS 1e12
Bcount count VSS V = V(first) + V(second)
Bte te VSS V = time * 1e9 - (V(second) > 0.5 ? V(t2) : V(t1))
* the threshold of the race under way: a rising race while CLK is high
Bth1 th1 VSS V = V(CLK) > V(VIN) / 2 ? rise1 : fall1
Bth2 th2 VSS V = V(CLK) > V(VIN) / 2 ? rise2 : fall2
Bth3 th3 VSS V = V(CLK) > V(VIN) / 2 ? rise3 : fall3

* output 1: asks from delay1 ns after the edge; a race after the first
* starts from the first race's decision, held 100 ns after its edge, and
* releasing a request takes release ns more
Bheld1 VSS held1 I = (V(count) < 1.5) * (V(te) < 100) * (asks(V(diff), V(th1)) - V(held1)) * 1m
Cheld1 held1 VSS 1p
Rheld1 held1 VSS 1e12
Bvop1 VOP1_soft VSS V = V(VIN) * (V(count) < 0.5 ? 0 : V(count) < 1.5 ? asks(V(diff), V(th1)) * after(V(te), delay1) : V(held1) + (asks(V(diff), V(th1)) - V(held1)) * after(V(te), delay1 + release * (V(held1) > 0.5)))
Rvop1 VOP1_soft VOP1 100
Cvop1 VOP1 VSS 1p

* output 2: asks from delay2 ns after the edge; a race after the first
* starts from the first race's decision, held 100 ns after its edge, and
* releasing a request takes release ns more
Bheld2 VSS held2 I = (V(count) < 1.5) * (V(te) < 100) * (asks(V(diff), V(th2)) - V(held2)) * 1m
Cheld2 held2 VSS 1p
Rheld2 held2 VSS 1e12
Bvop2 VOP2_soft VSS V = V(VIN) * (V(count) < 0.5 ? 0 : V(count) < 1.5 ? asks(V(diff), V(th2)) * after(V(te), delay2) : V(held2) + (asks(V(diff), V(th2)) - V(held2)) * after(V(te), delay2 + release * (V(held2) > 0.5)))
Rvop2 VOP2_soft VOP2 100
Cvop2 VOP2 VSS 1p

* output 3: asks from delay3 ns after the edge; a race after the first
* starts from the first race's decision, held 100 ns after its edge, and
* releasing a request takes release ns more
Bheld3 VSS held3 I = (V(count) < 1.5) * (V(te) < 100) * (asks(V(diff), V(th3)) - V(held3)) * 1m
Cheld3 held3 VSS 1p
Rheld3 held3 VSS 1e12
Bres RESCUE_soft VSS V = V(VIN) * (V(count) < 0.5 ? 0 : V(count) < 1.5 ? asks(V(diff), V(th3)) * after(V(te), delay3) : V(held3) + (asks(V(diff), V(th3)) - V(held3)) * after(V(te), delay3 + release * (V(held3) > 0.5)))
Rres RESCUE_soft RESCUE 100
Cres RESCUE VSS 1p

Bstrobe STROBE_soft VSS V = V(VIN) * (V(count) > 0.5) * after(V(te), max(max(delay1, delay2), delay3) + strobe)
Rstrobe STROBE_soft STROBE 100
Cstrobe STROBE VSS 1p

* PINS
* arbiter inputs fall smoothly 30 ns after the edge of their own race (the
* first rises, the second falls); the output line arrives gain ps per mV
* later below the threshold, and at the reference time when pins is 0

Bpr1 pref_r1_soft VSS V = 0.4 * (1 - (V(count) > 0.5) * tanh((V(te) - 30) / 0.5) + (V(count) <= 0.5))
Rpr1 pref_r1_soft pref_r1 100
Cpr1 pref_r1 VSS 1p
Bpo1 pout_r1_soft VSS V = 0.4 * (1 - (V(count) > 0.5) * tanh((V(te) - 30 - pins * gain * (rise1 - V(diff)) * 1m) / 0.5) + (V(count) <= 0.5))
Rpo1 pout_r1_soft pout_r1 100
Cpo1 pout_r1 VSS 1p
Bpf1 pref_f1_soft VSS V = 0.4 * (1 - (V(count) > 1.5) * tanh((V(te) - 30) / 0.5) + (V(count) <= 1.5))
Rpf1 pref_f1_soft pref_f1 100
Cpf1 pref_f1 VSS 1p
Bpg1 pout_f1_soft VSS V = 0.4 * (1 - (V(count) > 1.5) * tanh((V(te) - 30 - pins * gain * (fall1 - V(diff)) * 1m) / 0.5) + (V(count) <= 1.5))
Rpg1 pout_f1_soft pout_f1 100
Cpg1 pout_f1 VSS 1p

Bpr2 pref_r2_soft VSS V = 0.4 * (1 - (V(count) > 0.5) * tanh((V(te) - 30) / 0.5) + (V(count) <= 0.5))
Rpr2 pref_r2_soft pref_r2 100
Cpr2 pref_r2 VSS 1p
Bpo2 pout_r2_soft VSS V = 0.4 * (1 - (V(count) > 0.5) * tanh((V(te) - 30 - pins * gain * (rise2 - V(diff)) * 1m) / 0.5) + (V(count) <= 0.5))
Rpo2 pout_r2_soft pout_r2 100
Cpo2 pout_r2 VSS 1p
Bpf2 pref_f2_soft VSS V = 0.4 * (1 - (V(count) > 1.5) * tanh((V(te) - 30) / 0.5) + (V(count) <= 1.5))
Rpf2 pref_f2_soft pref_f2 100
Cpf2 pref_f2 VSS 1p
Bpg2 pout_f2_soft VSS V = 0.4 * (1 - (V(count) > 1.5) * tanh((V(te) - 30 - pins * gain * (fall2 - V(diff)) * 1m) / 0.5) + (V(count) <= 1.5))
Rpg2 pout_f2_soft pout_f2 100
Cpg2 pout_f2 VSS 1p

Bpr3 pref_r3_soft VSS V = 0.4 * (1 - (V(count) > 0.5) * tanh((V(te) - 30) / 0.5) + (V(count) <= 0.5))
Rpr3 pref_r3_soft pref_r3 100
Cpr3 pref_r3 VSS 1p
Bpo3 pout_r3_soft VSS V = 0.4 * (1 - (V(count) > 0.5) * tanh((V(te) - 30 - pins * gain * (rise3 - V(diff)) * 1m) / 0.5) + (V(count) <= 0.5))
Rpo3 pout_r3_soft pout_r3 100
Cpo3 pout_r3 VSS 1p
Bpf3 pref_f3_soft VSS V = 0.4 * (1 - (V(count) > 1.5) * tanh((V(te) - 30) / 0.5) + (V(count) <= 1.5))
Rpf3 pref_f3_soft pref_f3 100
Cpf3 pref_f3 VSS 1p
Bpg3 pout_f3_soft VSS V = 0.4 * (1 - (V(count) > 1.5) * tanh((V(te) - 30 - pins * gain * (fall3 - V(diff)) * 1m) / 0.5) + (V(count) <= 1.5))
Rpg3 pout_f3_soft pout_f3 100
Cpg3 pout_f3 VSS 1p

Rclk CLK VSS 1meg
.ends comparator
