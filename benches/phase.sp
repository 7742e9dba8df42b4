phase: dead times and VIN leakage of the phase driver pdrv, each gate loaded by its 12 um switch

* SUPPLIES
* The switch loads sit on supplies of their own, so that i(Vin) is the
* driver's current alone.
Vin vin 0 {vdd}
Vtop top 0 {vdd}
Vout vout 0 0.8

* PHASE
* phase 2 from the operating point, phase 1 from 20 ns and 220 ns
Vphase phase 0 PWL(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 220n 0 220.1n {vdd} 320n {vdd} 320.1n 0)

* DRIVER
Xdut phase g1 g2 g3 g4 vin 0 pdrv

* SWITCH GATES
* drains tied to their sources: S1 from VIN, S2 and S3 at VOUT, S4 at VSS
Xs1 top g1 top top sky130_fd_pr__pfet_01v8_hvt W=12 L=0.15
Xs2 vout g2 vout 0 sky130_fd_pr__nfet_01v8 W=12 L=0.15
Xs3 vout g3 vout 0 sky130_fd_pr__nfet_01v8 W=12 L=0.15
Xs4 0 g4 0 0 sky130_fd_pr__nfet_01v8 W=12 L=0.15

.control
tran 10p 420n 0 20p
meas tran vin_now find v(vin) at=1n
let half = 0.5 * vin_now

* DEAD TIMES
* Entry k into phase 1 is PHASE rising for the k-th time, and into phase 2
* its k-th fall. Each gate is timed from the later of the other phase's
* two gates crossing VIN/2 towards off to its own crossing towards on.
* A failed measure keeps the value it was given before, so every crossing
* starts at -1 and an entry with a missing one prints nothing, nor does
* the minimum or maximum.
let dead_min_ns = 1e3
let dead_max_ns = 0
let missing = 0
let entry = 1
while entry le 2
  let off1 = -1
  let off2 = -1
  let off3 = -1
  let off4 = -1
  let on1 = -1
  let on2 = -1
  let on3 = -1
  let on4 = -1
  meas tran off1 when v(g1)=$&half rise=$&entry
  meas tran off2 when v(g2)=$&half fall=$&entry
  meas tran off3 when v(g3)=$&half fall=$&entry
  meas tran off4 when v(g4)=$&half fall=$&entry
  meas tran on1 when v(g1)=$&half fall=$&entry
  meas tran on2 when v(g2)=$&half rise=$&entry
  meas tran on3 when v(g3)=$&half rise=$&entry
  meas tran on4 when v(g4)=$&half rise=$&entry
  let crossings = vector(8)
  let crossings[0] = off1
  let crossings[1] = off2
  let crossings[2] = off3
  let crossings[3] = off4
  let crossings[4] = on1
  let crossings[5] = on2
  let crossings[6] = on3
  let crossings[7] = on4
  if vecmin(crossings) lt 0
    echo "phase: a gate did not cross VIN/2 on entry $&entry into a phase"
    let missing = missing + 1
  else
    let phase2_off = (off3 gt off4) * off3 + (off3 le off4) * off4
    let phase1_off = (off1 gt off2) * off1 + (off1 le off2) * off2
    let dead_s1_ns = (on1 - phase2_off) * 1e9
    let dead_s2_ns = (on2 - phase2_off) * 1e9
    let dead_s3_ns = (on3 - phase1_off) * 1e9
    let dead_s4_ns = (on4 - phase1_off) * 1e9
    print dead_s1_ns dead_s2_ns dead_s3_ns dead_s4_ns
    let dead_entry = vector(4)
    let dead_entry[0] = dead_s1_ns
    let dead_entry[1] = dead_s2_ns
    let dead_entry[2] = dead_s3_ns
    let dead_entry[3] = dead_s4_ns
    let dead_min_ns = (vecmin(dead_entry) lt dead_min_ns) * vecmin(dead_entry) + (vecmin(dead_entry) ge dead_min_ns) * dead_min_ns
    let dead_max_ns = (vecmax(dead_entry) gt dead_max_ns) * vecmax(dead_entry) + (vecmax(dead_entry) le dead_max_ns) * dead_max_ns
  end
  let entry = entry + 1
end

* EDGES
* 10 to 90 % of VIN on the second entry into each phase, for the report
let low = 0.1 * vin_now
let high = 0.9 * vin_now
meas tran g1_fall trig v(g1) val=$&high fall=2 targ v(g1) val=$&low fall=2
meas tran g1_rise trig v(g1) val=$&low rise=2 targ v(g1) val=$&high rise=2
meas tran g2_rise trig v(g2) val=$&low rise=2 targ v(g2) val=$&high rise=2
meas tran g2_fall trig v(g2) val=$&high fall=2 targ v(g2) val=$&low fall=2
meas tran g4_rise trig v(g4) val=$&low rise=2 targ v(g4) val=$&high rise=2
meas tran g4_fall trig v(g4) val=$&high fall=2 targ v(g4) val=$&low fall=2
let g1_fall_ns = g1_fall * 1e9
let g1_rise_ns = g1_rise * 1e9
let g2_rise_ns = g2_rise * 1e9
let g2_fall_ns = g2_fall * 1e9
let g4_rise_ns = g4_rise * 1e9
let g4_fall_ns = g4_fall * 1e9

* LEAKAGE
* windows open 40 ns after an edge, long after the delay elements settle
meas tran iin_high avg i(Vin) from=260n to=318n
meas tran iin_low avg i(Vin) from=360n to=418n
let vin_leak_hi_na = -iin_high * 1e9
let vin_leak_lo_na = -iin_low * 1e9

if missing eq 0
  print dead_min_ns dead_max_ns
end
print g1_fall_ns g1_rise_ns g2_rise_ns g2_fall_ns g4_rise_ns g4_fall_ns
print vin_leak_hi_na vin_leak_lo_na
.endc
.end
