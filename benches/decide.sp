decide: thresholds of VOP1, VOP2 and RESCUE, and the time each takes to assert

* SUPPLIES
Vin vin 0 {vdd}
Vref vref 0 0.8
* VOUT for the first race until 290 ns, then for the second race
Vout vout 0 PULSE(0.8 0.8 290n 1n 1n 10u 20u)

* CLOCK
* the searches race a rising edge at 10 ns and a falling edge at 300 ns
Vclk clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 290n 10u)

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
let time_rise_1 = 0
let time_fall_1 = 0
let time_rise_2 = 0
let time_fall_2 = 0
let time_rise_3 = 0
let time_fall_3 = 0
let strobe_margin = 1000
let supply = 0
let vin_idle = 0
let vref_idle = 0
let runs = 24
let high = 0
let above_rise = 0
let above_fall = 0
let below_rise = 0
let below_fall = 0
let first = 0
let second = 0
let rise_time = 0
let fall_time = 0
let rise_margin = 0
let fall_margin = 0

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
* After the falling race the rising arbiters sit in reset, and after the
* rising race the falling ones; the larger mean of the two idle windows counts.
meas tran vin_after_rise avg i(vin) from=200n to=285n
meas tran vin_after_fall avg i(vin) from=500n to=595n
meas tran vref_after_rise avg i(vref) from=200n to=285n
meas tran vref_after_fall avg i(vref) from=500n to=595n
let vin_idle = -1e6 * ((vin_after_rise lt vin_after_fall) * vin_after_rise + (vin_after_rise ge vin_after_fall) * vin_after_fall)
let vref_idle = -1e6 * ((vref_after_rise lt vref_after_fall) * vref_after_rise + (vref_after_rise ge vref_after_fall) * vref_after_fall)

* VOP2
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
set out = rescue
set ref_rise = xdut.pref_r3
set out_rise = xdut.pout_r3
set ref_fall = xdut.pref_f3
set out_fall = xdut.pout_f3
let start = -150
let spread = 10
.include search.ctl
let ok = ok & rise_ok & fall_ok
let threshold_rise_3 = threshold_rise
let threshold_fall_3 = threshold_fall

* DECISION TIMES
* Each output is timed at its own threshold less 5 mV, on a race that
* follows one that decided the other way (20 mV above the threshold). The
* time runs from the clock edge of the second race to the output crossing
* 90% of VIN, and STROBE must rise after that.
* the timing runs follow each edge with the tighter truncation tolerance
option trtol=1
let high = 0.9 * supply
if ok
  foreach decision 1 2 3
    if $decision eq 1
      set out = vop1
      let above_rise = threshold_rise_1 + 20
      let above_fall = threshold_fall_1 + 20
      let below_rise = threshold_rise_1 - 5
      let below_fall = threshold_fall_1 - 5
    end
    if $decision eq 2
      set out = vop2
      let above_rise = threshold_rise_2 + 20
      let above_fall = threshold_fall_2 + 20
      let below_rise = threshold_rise_2 - 5
      let below_fall = threshold_fall_2 - 5
    end
    if $decision eq 3
      set out = rescue
      let above_rise = threshold_rise_3 + 20
      let above_fall = threshold_fall_3 + 20
      let below_rise = threshold_rise_3 - 5
      let below_fall = threshold_fall_3 - 5
    end

    * falling sense: a rising race that does not ask, then a falling one that does
    let first = 0.8 + above_rise / 1000
    let second = 0.8 + below_fall / 1000
    alter @vout[pulse] = [ $&first $&second 290n 1n 1n 10u 20u ]
    alter @vclk[pulse] = [ 0 $&supply 10n 0.1n 0.1n 290n 10u ]
    tran 0.1n 600n 0 5n
    meas tran low_before find v($out) at=285n
    meas tran asked when v($out)=$&high rise=1 from=300n
    meas tran strobed when v(strobe)=$&high rise=1 from=300n
    let fall_time = (asked - 300.15e-9) * 1e9
    let fall_margin = (strobed - asked) * 1e9
    let ok = ok & (low_before lt 0.1 * supply)

    * rising sense: a falling race that does not ask, then a rising one that does
    let first = 0.8 + above_fall / 1000
    let second = 0.8 + below_rise / 1000
    alter @vout[pulse] = [ $&first $&second 290n 1n 1n 10u 20u ]
    alter @vclk[pulse] = [ $&supply 0 10n 0.1n 0.1n 290n 10u ]
    tran 0.1n 600n 0 5n
    meas tran low_before find v($out) at=285n
    meas tran asked when v($out)=$&high rise=1 from=300n
    meas tran strobed when v(strobe)=$&high rise=1 from=300n
    let rise_time = (asked - 300.15e-9) * 1e9
    let rise_margin = (strobed - asked) * 1e9
    let ok = ok & (low_before lt 0.1 * supply)

    if $decision eq 1
      let time_rise_1 = rise_time
      let time_fall_1 = fall_time
    end
    if $decision eq 2
      let time_rise_2 = rise_time
      let time_fall_2 = fall_time
    end
    if $decision eq 3
      let time_rise_3 = rise_time
      let time_fall_3 = fall_time
    end
    let strobe_margin = (strobe_margin lt rise_margin) * strobe_margin + (strobe_margin ge rise_margin) * rise_margin
    let strobe_margin = (strobe_margin lt fall_margin) * strobe_margin + (strobe_margin ge fall_margin) * fall_margin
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
  let decision_vop1_rise_ns = time_rise_1
  let decision_vop1_fall_ns = time_fall_1
  let decision_vop2_rise_ns = time_rise_2
  let decision_vop2_fall_ns = time_fall_2
  let decision_rescue_rise_ns = time_rise_3
  let decision_rescue_fall_ns = time_fall_3
  print decision_vop1_rise_ns decision_vop1_fall_ns decision_vop2_rise_ns decision_vop2_fall_ns
  print decision_rescue_rise_ns decision_rescue_fall_ns
  let times = vector(6)
  let times[0] = time_rise_1
  let times[1] = time_fall_1
  let times[2] = time_rise_2
  let times[3] = time_fall_2
  let times[4] = time_rise_3
  let times[5] = time_fall_3
  let decision_ns = vecmax(times)
  let strobe_margin_ns = strobe_margin
  print decision_ns strobe_margin_ns
  let comp_vin_idle_ua = vin_idle
  let comp_vref_idle_ua = vref_idle
  print comp_vin_idle_ua comp_vref_idle_ua
end
.endc
.end
