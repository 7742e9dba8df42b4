slice: path resistance, dead time, settling and leakage of one slice

* SUPPLIES
Vin vin 0 {vdd}
Vout vout 0 DC 0.8 AC 1
* phase 2 until 100 ns, phase 1 for 4 us, then phase 2 again
Vphase phase 0 DC 0 PULSE(0 {vdd} 100n 0.2n 0.2n 4u 20u)

Xdut phase vin vout 0 slice

.control
* Only these two cross from one plot to the next. Every figure is printed
* in the plot that makes it, so a measurement that fails leaves its
* figure unprinted rather than at a stale value.
let supply = 0
let held_vin_p2_na = 0

* PHASE 2 HELD
op
let supply = v(vin)
let leak_vin_p2_na = -i(vin) * 1e9
let held_vin_p2_na = leak_vin_p2_na
let leak_vout_p2_na = -i(vout) * 1e9
print leak_vin_p2_na leak_vout_p2_na

* At 1 MHz the flying capacitor is under 1 kohm of reactance and a
* picofarad of plate parasitic over 100 kohm, so the real part of the
* impedance seen from VOUT is the path resistance of the held phase.
ac lin 1 1meg 1meg
let z = -1 / i(vout)
let rpath_p2_ohm = real(z)
let cs_p2_pf = -1e12 / (2 * pi * 1e6 * imag(z))
print rpath_p2_ohm cs_p2_pf

* PHASE 1 HELD
alter @vphase[dc] = $&supply
op
let leak_vin_p1_na = -i(vin) * 1e9
let leak_vout_p1_na = -i(vout) * 1e9
let leak_vin_na = (leak_vin_p1_na gt held_vin_p2_na) * leak_vin_p1_na + (leak_vin_p1_na le held_vin_p2_na) * held_vin_p2_na
print leak_vin_p1_na leak_vout_p1_na leak_vin_na
ac lin 1 1meg 1meg
let z = -1 / i(vout)
let rpath_p1_ohm = real(z)
let cs_p1_pf = -1e12 / (2 * pi * 1e6 * imag(z))
print rpath_p1_ohm cs_p1_pf
alter @vphase[dc] = 0

* TOGGLES
tran 20p 8.2u 0 2n
let half = supply / 2
meas tran edge_p1 when v(phase)=$&half rise=1
meas tran edge_p2 when v(phase)=$&half fall=1

* gates that turn off at the edge into phase 1, then those that turn on
meas tran off3_p1 when v(xdut.g3)=$&half fall=1
meas tran off4_p1 when v(xdut.g4)=$&half fall=1
meas tran on1_p1 when v(xdut.g1)=$&half fall=1
meas tran on2_p1 when v(xdut.g2)=$&half rise=1

* the same at the edge into phase 2
meas tran off1_p2 when v(xdut.g1)=$&half rise=1
meas tran off2_p2 when v(xdut.g2)=$&half fall=1
meas tran on3_p2 when v(xdut.g3)=$&half rise=1
meas tran on4_p2 when v(xdut.g4)=$&half rise=1

let last_off_p1 = (off3_p1 gt off4_p1) * off3_p1 + (off3_p1 le off4_p1) * off4_p1
let last_off_p2 = (off1_p2 gt off2_p2) * off1_p2 + (off1_p2 le off2_p2) * off2_p2
let dead_s1_ns = (on1_p1 - last_off_p1) * 1e9
let dead_s2_ns = (on2_p1 - last_off_p1) * 1e9
let dead_s3_ns = (on3_p2 - last_off_p2) * 1e9
let dead_s4_ns = (on4_p2 - last_off_p2) * 1e9
let dead_min_ns = dead_s1_ns
let dead_max_ns = dead_s1_ns
foreach name dead_s2_ns dead_s3_ns dead_s4_ns
    let dead_min_ns = (dead_min_ns lt $name) * dead_min_ns + (dead_min_ns ge $name) * $name
    let dead_max_ns = (dead_max_ns gt $name) * dead_max_ns + (dead_max_ns le $name) * $name
end
print dead_s1_ns dead_s2_ns dead_s3_ns dead_s4_ns dead_min_ns dead_max_ns

* SETTLING
* The plates move by VIN - 2 VOUT at each toggle; a toggle has settled
* once the plate voltage is within 1% of that step of its final value.
let band = (supply - 1.6) * 0.01
let final_p1 = supply - 0.8 - band
let final_p2 = 0.8 + band
let plates = v(xdut.top) - v(xdut.bot)
meas tran settled_p1 when plates=$&final_p1 rise=1
meas tran settled_p2 when plates=$&final_p2 fall=1
let settle_p1_ns = (settled_p1 - edge_p1) * 1e9
let settle_p2_ns = (settled_p2 - edge_p2) * 1e9
let settle_ns = (settle_p1_ns gt settle_p2_ns) * settle_p1_ns + (settle_p1_ns le settle_p2_ns) * settle_p2_ns
print settle_p1_ns settle_p2_ns settle_ns
.endc
.end
