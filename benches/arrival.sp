arrival: arrival differences and the split of the decision time, a second look at comp and decide

* SUPPLIES
Vin vin 0 {vdd}
Vref vref 0 0.8
Vout vout 0 PULSE(0.8 0.8 290n 1n 1n 10u 20u)

* CLOCK
Vclk clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 290n 10u)

Xdut clk vref vout vin 0 vop1 vop2 rescue strobe comparator

Cvop1 vop1 0 5f
Cvop2 vop2 0 5f
Cstrobe strobe 0 5f

.option trtol=1

.control
let supply = 0
let rise_lines = 0
let fall_lines = 0
let rise_pins = 0
let fall_pins = 0

* ARRIVALS AT VOUT = VREF
* Stage 32 rises in the rising race and stage 31 in the falling one; the
* pins of both fall. Positive differences mean the output line is later.
tran 0.1n 600n 0 5n
meas tran vin_now find v(vin) at=5n
let supply = vin_now
meas tran ref_line when v(xdut.xpair_r_end)=0.4 rise=1 from=10n
meas tran out_line when v(xdut.xpair_o_end)=0.4 rise=1 from=10n
meas tran ref_pin when v(xdut.pref_r1)=0.4 fall=1 from=10n
meas tran out_pin when v(xdut.pout_r1)=0.4 fall=1 from=10n
let rise_lines = (out_line - ref_line) * 1e12
let rise_pins = (out_pin - ref_pin) * 1e12
meas tran ref_line_fall when v(xdut.xpair_r_end_fall)=0.4 rise=1 from=300n
meas tran out_line_fall when v(xdut.xpair_o_end_fall)=0.4 rise=1 from=300n
meas tran ref_pin_fall when v(xdut.pref_f1)=0.4 fall=1 from=300n
meas tran out_pin_fall when v(xdut.pout_f1)=0.4 fall=1 from=300n
let fall_lines = (out_line_fall - ref_line_fall) * 1e12
let fall_pins = (out_pin_fall - ref_pin_fall) * 1e12
let arrival_lines_rise_ps = rise_lines
let arrival_pins_rise_ps = rise_pins
let arrival_lines_fall_ps = fall_lines
let arrival_pins_fall_ps = fall_pins
print arrival_lines_rise_ps arrival_pins_rise_ps arrival_lines_fall_ps arrival_pins_fall_ps

* GAIN AT THE LINE ENDS AND AT THE PINS
* The same races 4 mV above VREF. The output line arrives earlier there, and
* its lead per mV at the line ends is the dline bench's ps_per_mv; at the
* pin outputs, which the arbiters compare, it can be less.
alter @vout[pulse] = [ 0.804 0.804 290n 1n 1n 10u 20u ]
tran 0.1n 600n 0 5n
meas tran ref_line_up when v(xdut.xpair_r_end)=0.4 rise=1 from=10n
meas tran out_line_up when v(xdut.xpair_o_end)=0.4 rise=1 from=10n
meas tran ref_pin_up when v(xdut.pref_r1)=0.4 fall=1 from=10n
meas tran out_pin_up when v(xdut.pout_r1)=0.4 fall=1 from=10n
meas tran ref_line_fall_up when v(xdut.xpair_r_end_fall)=0.4 rise=1 from=300n
meas tran out_line_fall_up when v(xdut.xpair_o_end_fall)=0.4 rise=1 from=300n
meas tran ref_pin_fall_up when v(xdut.pref_f1)=0.4 fall=1 from=300n
meas tran out_pin_fall_up when v(xdut.pout_f1)=0.4 fall=1 from=300n
let gain_lines_rise_ps_per_mv = (rise_lines - (out_line_up - ref_line_up) * 1e12) / 4
let gain_pins_rise_ps_per_mv = (rise_pins - (out_pin_up - ref_pin_up) * 1e12) / 4
let gain_lines_fall_ps_per_mv = (fall_lines - (out_line_fall_up - ref_line_fall_up) * 1e12) / 4
let gain_pins_fall_ps_per_mv = (fall_pins - (out_pin_fall_up - ref_pin_fall_up) * 1e12) / 4
print gain_lines_rise_ps_per_mv gain_pins_rise_ps_per_mv gain_lines_fall_ps_per_mv gain_pins_fall_ps_per_mv

* SPLIT OF THE DECISION TIME
* A falling race 20 mV above VREF that does not ask, then a rising race
* 5 mV below it that does; every time runs from the rising clock edge. The
* arbiters of the rising race left reset already asking, so the request
* reaches VOP1 when sel turns to them and the latches open.
alter @vout[pulse] = [ 0.82 0.795 290n 1n 1n 10u 20u ]
alter @vclk[pulse] = [ $&supply 0 10n 0.1n 0.1n 290n 10u ]
tran 0.1n 600n 0 5n
let high = 0.9 * supply
let half = 0.5 * supply
meas tran launched when v(xdut.launch)=$&half rise=1 from=300n
meas tran raced when v(xdut.xpair_r_end)=0.4 rise=1 from=300n
meas tran pinned when v(xdut.done_r)=0.4 fall=1 from=300n
meas tran shifted when v(xdut.sel)=$&half rise=1 from=300n
meas tran opened when v(xdut.open)=$&half rise=1 from=300n
meas tran asked when v(vop1)=$&high rise=1 from=300n
let split_buffer_ns = (launched - 300.15e-9) * 1e9
let split_race_ns = (raced - launched) * 1e9
let split_pin_ns = (pinned - raced) * 1e9
let split_shifter_ns = (shifted - pinned) * 1e9
let split_window_ns = (opened - shifted) * 1e9
let split_latch_ns = (asked - opened) * 1e9
let split_total_ns = (asked - 300.15e-9) * 1e9
print split_buffer_ns split_race_ns split_pin_ns split_shifter_ns split_window_ns split_latch_ns split_total_ns
.endc
.end
