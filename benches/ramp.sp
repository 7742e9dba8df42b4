ramp: VOUT ramped from 0.45 V to a held level over 2 us, with every race read (design review R40)

* At ss_cold a loaded start hands over from the forced decisions near
* 0.70 V while the output line still carries edges launched at 0.42 to
* 0.62 V. Each run starts static at 0.45 V, ramps VOUT to its level from
* 0.1 to 2.1 us and holds it to 12.1 us, and every race is read 50 ns
* before the next edge, as the ladder reads its judged period.
* Run by hand: signoff sim signoff/sc2to1.toml ramp --corner tt,ss_cold,ff_hot

* SUPPLIES
Vin vin 0 {vdd}
Vref vref 0 0.8
.param vend=0.72
Vout vout 0 PWL(0 0.45 100n 0.45 2.1u {vend})

* CLOCK
* rising edges at 0.1 us + k us, falling edges 0.5 us later
Vclk clk 0 PULSE(0 {vdd} 100n 0.1n 0.1n 499.9n 1u)

Xdut clk vref vout vin 0 vop1 vop2 rescue strobe comparator

* sequencer pins
Cvop1 vop1 0 5f
Cvop2 vop2 0 5f
Cstrobe strobe 0 5f

.option klu

.control
* twelve periods, two races each
let periods = 12
foreach tag 68 70 72
  alterparam vend = 0.$tag
  reset
  tran 0.1n 12.1u 0 10n
  meas tran vin_now find v(vin) at=5n
  let half = vin_now / 2
  let quiet_periods = 0
  let quiet_races = 0
  let vop1_quiet_races = 0
  let k = 0
  while k lt periods
    let rise_at = 550e-9 + k * 1e-6
    let fall_at = 1050e-9 + k * 1e-6
    meas tran r1 find v(vop1) at=$&rise_at
    meas tran r2 find v(vop2) at=$&rise_at
    meas tran f1 find v(vop1) at=$&fall_at
    meas tran f2 find v(vop2) at=$&fall_at
    meas tran vout_rise find v(vout) at=$&rise_at
    * the sequencer toggles on VOP1 or VOP2
    let ask_rise = (r1 gt half) | (r2 gt half)
    let ask_fall = (f1 gt half) | (f2 gt half)
    if ask_rise = 0
      let quiet_races = quiet_races + 1
    end
    if ask_fall = 0
      let quiet_races = quiet_races + 1
    end
    if r1 le half
      let vop1_quiet_races = vop1_quiet_races + 1
    end
    if f1 le half
      let vop1_quiet_races = vop1_quiet_races + 1
    end
    if (ask_rise = 0) & (ask_fall = 0)
      let quiet_periods = quiet_periods + 1
    end
    echo "# $tag period $&k vout $&vout_rise rise vop1 $&r1 vop2 $&r2 fall vop1 $&f1 vop2 $&f2"
    let k = k + 1
  end
  echo "ramp_quiet_periods_$tag = $&quiet_periods"
  echo "ramp_quiet_races_$tag = $&quiet_races"
  echo "ramp_vop1_quiet_races_$tag = $&vop1_quiet_races"
  destroy all
end
.endc
.end
