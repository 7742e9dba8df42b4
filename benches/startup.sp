startup: the extracted converter from EN low with no load, through the four forced decisions and the hand-over to the comparator

* SUPPLIES
* CLK edges at 0.25 us and every 0.5 us after it. EN rises at 0.2 us,
* before the first edge, so the decisions of the first four edges are
* forced and those of the eight edges from 2.25 to 5.75 us are the
* comparator's.
Vin vin 0 {vdd}
Vref vref 0 0.8
Vclk clk 0 PULSE(0 {vdd} 250n 0.2n 0.2n 499.8n 1u)
Ven en 0 PWL(0 0 200n 0 201n {vdd})

Xdut vin vref clk en vout 0 sc2to1

* KLU: at the three corners the VOUT figures stayed within 10 uV and the
* STROBE times within 0.5 ns of the runs without it, every count the same,
* in about two thirds of the time (doc/time_budget.rst, CI time). The time
* step stays at the 1 ns of the tran step: with a largest step of 20 ns
* STROBE rose twice near 0.88 us at ss_cold.
.option klu

.control
save vin vout xdut.strobe xdut.vop1 xdut.vop2 xdut.xseq_clk
tran 1n 6u
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vout) v(xdut.strobe) v(xdut.vop1) v(xdut.vop2)
meas tran vin_now find v(vin) at=10n
let half = 0.5 * vin_now
meas tran vout_peak max v(vout) from=0.2u to=6u
let peak_v = vout_peak
print peak_v

* DECISIONS
* Twelve CLK edges fall between EN rising and the end, each followed by
* a STROBE edge. A decision after the fourth is idle when neither VOP1 nor
* VOP2 is high as STROBE rises. A failed measure keeps its old value, so
* each edge starts at -1, and a missing edge leaves the counts unprinted.
let idle_decisions = 0
let requests = 0
let missing = 0
let k = 1
while k le 12
  let strobe_at = -1
  meas tran strobe_at when v(xdut.strobe)=$&half rise=$&k from=0.201u
  if strobe_at lt 0
    echo "startup: no STROBE edge $&k"
    let missing = missing + 1
  else
    meas tran vop1_at find v(xdut.vop1) at=$&strobe_at
    meas tran vop2_at find v(xdut.vop2) at=$&strobe_at
    if k eq 5
      meas tran vout_handover find v(vout) at=$&strobe_at
      let forced_end_v = vout_handover
      print forced_end_v
    end
    if k gt 4
      let asked = (vop1_at gt half) + (vop2_at gt half)
      let idle_decisions = idle_decisions + (asked eq 0)
      let requests = requests + (asked gt 0)
    end
  end
  let k = k + 1
end

* SEQUENCER CLOCKS
* Each STROBE pulse must clock the sequencer once. lost_clocks counts the
* STROBE rises that the sequencer's clock did not follow over the run.
let strobe_high = v(xdut.strobe) gt half
let clock_high = v(xdut.xseq_clk) gt half
let points = length(strobe_high)
let strobe_rises = floor(mean((strobe_high[1,points-1] - strobe_high[0,points-2]) gt 0.5) * (points - 1) + 0.5)
let clock_rises = floor(mean((clock_high[1,points-1] - clock_high[0,points-2]) gt 0.5) * (points - 1) + 0.5)
let lost_clocks = strobe_rises - clock_rises
print strobe_rises lost_clocks

meas tran vout_end find v(vout) at=5.99u
let final_v = vout_end
print final_v
if missing eq 0
  print idle_decisions requests
end
.endc
.end
