path: the decision time of VOP1 in a rising race, from its leaves alone, a check of decide

* Only the lines start from ideal sources, and every leaf is driven by the
* leaf that drives it in the comparator, because a fixed ramp would suit one
* corner only. DONE_F takes 1.3 ns from 10 to 90 % at ff_hot and 3.9 ns at
* ss_cold, and at ss_cold the sel shifter is still waiting for DONE_F when
* DONE_R falls. The nets carry no routing capacitance.

* SUPPLIES
Vin vin 0 {vdd}
Vref vref 0 0.8

* LINES
* Stages 30 to 32 of both lines at 0.8 V. The output line starts 1 ns
* later, so its pin falls 1 ns after the reference pin.
Vref_line ref_in 0 PULSE(0.8 0 5n 2n 2n 100n 200n)
Xr30 ref_in r30 vref 0 sinv
Xr31 r30 r31 vref 0 sinv
Xr32 r31 r32 vref 0 sinv
Vout_line out_in 0 PULSE(0.8 0 6n 2n 2n 100n 200n)
Xo30 out_in o30 vref 0 sinv
Xo31 o30 o31 vref 0 sinv
Xo32 o31 o32 vref 0 sinv

* PINS
* four on each of stages 31 and 32 of both lines, as in comparator_pair
Xpin r32 pref vref 0 rinv
Xpin_r2 r32 vref 0 dpin
Xpin_r3 r32 vref 0 dpin
Xdone_r r32 done_r vref 0 rinv
Xdone_f r31 done_f vref 0 rinv
Xpin_f1 r31 vref 0 dpin
Xpin_f2 r31 vref 0 dpin
Xpin_f3 r31 vref 0 dpin
Xpout o32 pout vref 0 rinv
Xpout_d1 o32 vref 0 dpin
Xpout_d2 o32 vref 0 dpin
Xpout_d3 o32 vref 0 dpin
Xpout_f1 o31 vref 0 dpin
Xpout_f2 o31 vref 0 dpin
Xpout_f3 o31 vref 0 dpin
Xpout_f4 o31 vref 0 dpin

* REQUEST
* XAr1 and XLr1. This branch runs beside the sel shifter and the window
* rather than in series with them, because sel comes from the race-done
* pins directly. It counts only if want1 settles after the latch opens.
Xarb pref pout ya yb vref 0 rarbn
Xrequest ya yb high_r1 vin 0 lshift

* SEL
* XLs and Xsv, with sel on the three multiplexers and the pulse generator
Xshift done_r done_f selb vin 0 lshift
Xsv selb sel vin 0 vinv
Xm1 0 high_r1 sel pick1 vin 0 vmuxi
Xm2 0 0 sel pick2 vin 0 vmuxi
Xm3 0 0 sel pick3 vin 0 vmuxi

* WANT1
* no rescue, so pick3 stays high
Xv1 pick1 pick3 want1 vin 0 vnand2

* WINDOW AND LATCH
Xpg sel open shut vin 0 vpulse
Xk1 want1 open shut vop1 vin 0 vlatch
Xk2 0 open shut vop2 vin 0 vlatch
Xk3 0 open shut rescue vin 0 vlatch
Xs4 shut strobeb vin 0 vinv
Xst strobeb strobe vin 0 vinv
Cvop1 vop1 0 5f

* XLr1 and Xk1 keep whatever state the operating point gives them, so both
* are set as a race that did not ask leaves them.
.ic v(xrequest.yb)={vdd} v(xrequest.ya)=0 v(xk1.x)=0

.control
tran 10p 60n 0 10p
meas tran vin_now find v(vin) at=1n
let half = 0.5 * vin_now
let high = 0.9 * vin_now

* CROSSINGS
meas tran raced when v(r32)=0.4 rise=1
meas tran pinned when v(pref)=0.4 fall=1
meas tran requested when v(ya)=0.4 rise=1
meas tran shifted_request when v(high_r1)=$&half rise=1
meas tran done when v(done_r)=0.4 fall=1
meas tran shifted when v(sel)=$&half rise=1
meas tran opened when v(open)=$&half rise=1
meas tran wanted when v(want1)=$&half rise=1
meas tran asked when v(vop1)=$&high rise=1

* TIMES
* The shifter runs from DONE_R to sel, through Xsv. The latch runs from
* the later of open and want1 to VOP1 at 90 % of VIN, as in decide.
let path_pin_ns = (pinned - raced) * 1e9
let path_arbiter_ns = (requested - pinned) * 1e9
let path_request_ns = (shifted_request - requested) * 1e9
let path_shifter_ns = (shifted - done) * 1e9
let path_window_ns = (opened - shifted) * 1e9
let ready = (opened gt wanted) * opened + (opened le wanted) * wanted
let path_latch_ns = (asked - ready) * 1e9
let path_want_lead_ns = (opened - wanted) * 1e9
let path_after_race_ns = (asked - raced) * 1e9
print path_pin_ns path_arbiter_ns path_request_ns path_shifter_ns path_window_ns path_latch_ns
print path_want_lead_ns path_after_race_ns
.endc
.end
