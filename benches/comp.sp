comp: threshold of VOP1 against VREF for each edge sense, bracketed to 0.5 mV

* SUPPLIES
Vin vin 0 {vdd}
Vref vref 0 0.8
* VOUT for the rising race until 150 ns, then for the falling race
Vout vout 0 PULSE(0.8 0.8 150n 1n 1n 10u 20u)

* CLOCK
* rising edge at 10 ns, falling edge at 160 ns (race_gap below)
Vclk clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 150n 10u)

Xdut clk vref vout vin 0 vop1 vop2 rescue strobe comparator

* sequencer pins
Cvop1 vop1 0 5f
Cvop2 vop2 0 5f
Cstrobe strobe 0 5f

* KLU solves this netlist about a fifth faster than the default solver.
.option klu

.control
set out = vop1
set ref_rise = xdut.pref_r1
set out_rise = xdut.pout_r1
set ref_fall = xdut.pref_f1
set out_fall = xdut.pout_f1
* A decision at ss_cold is latched near 125 ns after its edge, so 150 ns
* between the edges leaves both races room and halves the time simulated.
let race_gap = 150e-9
let start = 0
let spread = 4
let runs = 24
.include search.ctl

* RESULTS
* A sense whose bracket did not close prints no figure.
let comp_runs = search_runs
print comp_runs
if rise_ok
  let threshold_rise_mv = threshold_rise
  let gain_rise_ps_per_mv = gain_rise
  print threshold_rise_mv gain_rise_ps_per_mv
end
if fall_ok
  let threshold_fall_mv = threshold_fall
  let gain_fall_ps_per_mv = gain_fall
  print threshold_fall_mv gain_fall_ps_per_mv
end
if rise_ok & fall_ok
  let threshold_mv = threshold_rise
  if abs(threshold_fall) > abs(threshold_rise)
    let threshold_mv = threshold_fall
  end
  print threshold_mv
end
.endc
.end
