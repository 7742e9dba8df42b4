decide: thresholds of VOP1, VOP2 and RESCUE, and the time each takes to assert

* SUPPLIES
Vin vin 0 {vdd}
Vref vref 0 0.8
* VOUT for the first race until 150 ns, then for the second race
Vout vout 0 PULSE(0.8 0.8 150n 1n 1n 10u 20u)

* CLOCK
* the searches race a rising edge at 10 ns and a falling edge at 160 ns
* (race_gap below)
Vclk clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 150n 10u)

Xdut clk vref vout vin 0 vop1 vop2 rescue strobe comparator

* sequencer pins
Cvop1 vop1 0 5f
Cvop2 vop2 0 5f
Crescue rescue 0 5f
Cstrobe strobe 0 5f

* KLU solves this netlist about a fifth faster than the default solver.
.option klu

.control
* RESULTS, kept outside the plots of the runs
let ok = 1
let threshold_rise_1 = 0
let threshold_fall_1 = 0
let threshold_rise_2 = 0
let threshold_fall_2 = 0
let threshold_rise_3 = 0
let threshold_fall_3 = 0
let time_1 = 0
let time_2 = 0
let time_3 = 0
let threshold_rise = 0
let threshold_fall = 0
let slowest = 0
let edge = 0
let strobe_margin = 1000
let supply = 0
let vin_idle = 0
let vref_idle = 0
let runs = 24
let race_gap = 150e-9
let high = 0
let low = 0
let before = 0
let moved = 0
let strobed = 0
let first = 0
let second = 0

* VOP1
set out = vop1
set ref_rise = xdut.pref_r1
set out_rise = xdut.pout_r1
set ref_fall = xdut.pref_f1
set out_fall = xdut.pout_f1
let start = 0
let spread = 4
.include search.ctl
let ok = ok & rise_ok & fall_ok
let threshold_rise_1 = threshold_rise
let threshold_fall_1 = threshold_fall
meas tran vin_now find v(vin) at=5n
let supply = vin_now

* SUPPLY CURRENTS BETWEEN RACES
* A level shifter holds its operating-point state until the first race of
* its sense, so the windows follow a falling race at 300 ns (after the
* rising one at 10 ns) and a second rising race at 590 ns, at VOUT = VREF.
* Each window is the last 85 ns before the next edge, and the larger mean
* counts.
alter @vout[pulse] = [ 0.8 0.8 290n 1n 1n 10u 20u ]
alter @vclk[pulse] = [ 0 $&supply 10n 0.1n 0.1n 290n 580n ]
tran 0.1n 880n 0 5n
meas tran vin_after_fall avg i(vin) from=500n to=585n
meas tran vin_after_rise avg i(vin) from=790n to=875n
meas tran vref_after_fall avg i(vref) from=500n to=585n
meas tran vref_after_rise avg i(vref) from=790n to=875n
let vin_idle = -1e6 * ((vin_after_rise lt vin_after_fall) * vin_after_rise + (vin_after_rise ge vin_after_fall) * vin_after_fall)
let vref_idle = -1e6 * ((vref_after_rise lt vref_after_fall) * vref_after_rise + (vref_after_rise ge vref_after_fall) * vref_after_fall)

* VOP2
* At ss_cold the search's first levels put stage 20 of the output line near
* 140 ns, so its races are 290 ns apart.
let race_gap = 290e-9
alter @vclk[pulse] = [ 0 $&supply 10n 0.1n 0.1n $&race_gap 10u ]
set out = vop2
set ref_rise = xdut.pref_r2
set out_rise = xdut.pout_r2
set ref_fall = xdut.pref_f2
set out_fall = xdut.pout_f2
let start = -60
let spread = 8
.include search.ctl
let ok = ok & rise_ok & fall_ok
let threshold_rise_2 = threshold_rise
let threshold_fall_2 = threshold_fall

* RESCUE
* Stage 8 of a line below 0.70 V at ss_cold takes over 100 ns and reaches
* 394 ns at 0.65 V, and a later race must not start before the earlier edge
* has passed stage 7, so these races are half a clock period apart. The
* search starts at 2.25 times the mean VOP2 threshold. On the extracted
* comparator that start lay 3 to 6 mV from the rescue thresholds at ss_cold,
* 1 to 10 mV at tt and 21 to 27 mV at ff_hot (signoff run of 2026-12-23,
* doc/comparator.rst); a start further off costs runs, not accuracy.
let race_gap = 500e-9
alter @vclk[pulse] = [ 0 $&supply 10n 0.1n 0.1n $&race_gap 10u ]
set out = rescue
set ref_rise = xdut.pref_r3
set out_rise = xdut.pout_r3
set ref_fall = xdut.pref_f3
set out_fall = xdut.pout_f3
let start = 2.25 * (threshold_rise_2 + threshold_fall_2) / 2
let spread = 10
.include search.ctl
let ok = ok & rise_ok & fall_ok
let threshold_rise_3 = threshold_rise
let threshold_fall_3 = threshold_fall

* DECISION TIMES
* Each output is timed both ways, on a race that follows one that decided
* the other way: asserting at its own threshold less 5 mV after a race
* 20 mV above the threshold, and releasing at the threshold plus 5 mV
* after a race 20 mV below it. The time runs from the clock edge of the
* second race to the output crossing 90% (asserting) or 10% (releasing)
* of VIN, and STROBE must rise after that. A measurement that fails leaves
* its value at one that fails the row: a second for the time, no margin.
* the timing runs follow each edge with the tighter truncation tolerance
option trtol=1
let high = 0.9 * supply
let low = 0.1 * supply
if ok
  foreach decision 1 2 3
    if $decision eq 1
      set out = vop1
      let race_gap = 150e-9
      let threshold_rise = threshold_rise_1
      let threshold_fall = threshold_fall_1
    end
    if $decision eq 2
      set out = vop2
      let race_gap = 290e-9
      let threshold_rise = threshold_rise_2
      let threshold_fall = threshold_fall_2
    end
    if $decision eq 3
      set out = rescue
      let race_gap = 500e-9
      let threshold_rise = threshold_rise_3
      let threshold_fall = threshold_fall_3
    end
    let slowest = 0
    let vout_step = race_gap
    let first_read = race_gap - 5e-9
    let second_edge = race_gap + 10e-9
    let stop_at = 2 * race_gap + 10e-9
    let edge = second_edge + 0.15e-9

    * falling race asserts, after a rising race that did not ask
    let first = 0.8 + (threshold_rise + 20) / 1000
    let second = 0.8 + (threshold_fall - 5) / 1000
    alter @vout[pulse] = [ $&first $&second $&vout_step 1n 1n 10u 20u ]
    alter @vclk[pulse] = [ 0 $&supply 10n 0.1n 0.1n $&race_gap 10u ]
    tran 0.1n $&stop_at 0 5n
    let before = supply
    let moved = 1
    let strobed = 0
    meas tran before find v($out) at=$&first_read
    meas tran moved when v($out)=$&high rise=1 from=$&second_edge
    meas tran strobed when v(strobe)=$&high rise=1 from=$&second_edge
    let ok = ok & (before lt low)
    let slowest = ((moved - edge) * 1e9 gt slowest) * (moved - edge) * 1e9 + ((moved - edge) * 1e9 le slowest) * slowest
    let strobe_margin = (strobe_margin lt (strobed - moved) * 1e9) * strobe_margin + (strobe_margin ge (strobed - moved) * 1e9) * (strobed - moved) * 1e9

    * rising race asserts, after a falling race that did not ask
    let first = 0.8 + (threshold_fall + 20) / 1000
    let second = 0.8 + (threshold_rise - 5) / 1000
    alter @vout[pulse] = [ $&first $&second $&vout_step 1n 1n 10u 20u ]
    alter @vclk[pulse] = [ $&supply 0 10n 0.1n 0.1n $&race_gap 10u ]
    tran 0.1n $&stop_at 0 5n
    let before = supply
    let moved = 1
    let strobed = 0
    meas tran before find v($out) at=$&first_read
    meas tran moved when v($out)=$&high rise=1 from=$&second_edge
    meas tran strobed when v(strobe)=$&high rise=1 from=$&second_edge
    let ok = ok & (before lt low)
    let slowest = ((moved - edge) * 1e9 gt slowest) * (moved - edge) * 1e9 + ((moved - edge) * 1e9 le slowest) * slowest
    let strobe_margin = (strobe_margin lt (strobed - moved) * 1e9) * strobe_margin + (strobe_margin ge (strobed - moved) * 1e9) * (strobed - moved) * 1e9

    * falling race releases, after a rising race that asked
    let first = 0.8 + (threshold_rise - 20) / 1000
    let second = 0.8 + (threshold_fall + 5) / 1000
    alter @vout[pulse] = [ $&first $&second $&vout_step 1n 1n 10u 20u ]
    alter @vclk[pulse] = [ 0 $&supply 10n 0.1n 0.1n $&race_gap 10u ]
    tran 0.1n $&stop_at 0 5n
    let before = 0
    let moved = 1
    let strobed = 0
    meas tran before find v($out) at=$&first_read
    meas tran moved when v($out)=$&low fall=1 from=$&second_edge
    meas tran strobed when v(strobe)=$&high rise=1 from=$&second_edge
    let ok = ok & (before gt high)
    let slowest = ((moved - edge) * 1e9 gt slowest) * (moved - edge) * 1e9 + ((moved - edge) * 1e9 le slowest) * slowest
    let strobe_margin = (strobe_margin lt (strobed - moved) * 1e9) * strobe_margin + (strobe_margin ge (strobed - moved) * 1e9) * (strobed - moved) * 1e9

    * rising race releases, after a falling race that asked
    let first = 0.8 + (threshold_fall - 20) / 1000
    let second = 0.8 + (threshold_rise + 5) / 1000
    alter @vout[pulse] = [ $&first $&second $&vout_step 1n 1n 10u 20u ]
    alter @vclk[pulse] = [ $&supply 0 10n 0.1n 0.1n $&race_gap 10u ]
    tran 0.1n $&stop_at 0 5n
    let before = 0
    let moved = 1
    let strobed = 0
    meas tran before find v($out) at=$&first_read
    meas tran moved when v($out)=$&low fall=1 from=$&second_edge
    meas tran strobed when v(strobe)=$&high rise=1 from=$&second_edge
    let ok = ok & (before gt high)
    let slowest = ((moved - edge) * 1e9 gt slowest) * (moved - edge) * 1e9 + ((moved - edge) * 1e9 le slowest) * slowest
    let strobe_margin = (strobe_margin lt (strobed - moved) * 1e9) * strobe_margin + (strobe_margin ge (strobed - moved) * 1e9) * (strobed - moved) * 1e9

    if $decision eq 1
      let time_1 = slowest
    end
    if $decision eq 2
      let time_2 = slowest
    end
    if $decision eq 3
      let time_3 = slowest
    end
  end
end

* FIGURES
* Nothing is printed unless every search closed and every first race
* decided the other way.
if ok
  let vop1_rise_mv = threshold_rise_1
  let vop1_fall_mv = threshold_fall_1
  let vop1_threshold_mv = vop1_rise_mv
  if abs(vop1_fall_mv) > abs(vop1_rise_mv)
    let vop1_threshold_mv = vop1_fall_mv
  end
  let vop2_margin_rise_mv = -threshold_rise_2
  let vop2_margin_fall_mv = -threshold_fall_2
  let vop2_margin_mv = (vop2_margin_rise_mv lt vop2_margin_fall_mv) * vop2_margin_rise_mv + (vop2_margin_rise_mv ge vop2_margin_fall_mv) * vop2_margin_fall_mv
  let rescue_rise_mv = -threshold_rise_3
  let rescue_fall_mv = -threshold_fall_3
  print vop1_rise_mv vop1_fall_mv vop1_threshold_mv
  print vop2_margin_rise_mv vop2_margin_fall_mv vop2_margin_mv
  print rescue_rise_mv rescue_fall_mv
  let decision_vop1_ns = time_1
  let decision_vop2_ns = time_2
  let decision_rescue_ns = time_3
  print decision_vop1_ns decision_vop2_ns decision_rescue_ns
  let decision_ns = (time_1 gt time_2) * time_1 + (time_1 le time_2) * time_2
  let decision_ns = (decision_ns gt time_3) * decision_ns + (decision_ns le time_3) * time_3
  let strobe_margin_ns = strobe_margin
  print decision_ns strobe_margin_ns
  let comp_vin_idle_ua = vin_idle
  let comp_vref_idle_ua = vref_idle
  print comp_vin_idle_ua comp_vref_idle_ua
end
.endc
.end
