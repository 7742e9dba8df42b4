* THRESHOLD SEARCH
* Finds, for each edge sense, the VOUT - VREF (mV) at which output $out
* flips. Runs 0 and 1 at start and start + spread give the arrival difference
* at the arbiter inputs ($ref_rise against $out_rise, $ref_fall against
* $out_fall), from which a secant predicts the flip, and the next two runs
* test 0.25 mV either side of it. Where those do not bracket the flip, the
* request and no-request levels found so far are widened, in steps from
* 0.5 mV that double, or bisected until they lie 0.5 mV apart. A level that
* asks for charge raises the request side (low), one that does not lowers
* the other side (high). A search that would take VOUT - VREF beyond reach
* (mV) gives up on that sense.
* times of the two races, from the bench's race_gap: the clock rises at
* 10 ns and falls race_gap later, VOUT steps 10 ns before the falling edge,
* and each decision is read 5 ns before the next event
let vout_step = race_gap
let first_read = race_gap - 5e-9
let second_edge = race_gap + 10e-9
let second_read = 2 * race_gap + 5e-9
let stop_at = 2 * race_gap + 10e-9
let far = 1000
let reach = 600
let rise_low = -far
let rise_high = far
let fall_low = -far
let fall_high = far
let rise_step = 0.5
let fall_step = 0.5
let rise_level = start
let fall_level = start
let rise_delta = 0
let fall_delta = 0
let rise_delta0 = 0
let fall_delta0 = 0
let gain_rise = 0
let gain_fall = 0
let rise_guess = 0
let fall_guess = 0
let rise_lost = 0
let fall_lost = 0
let search_runs = 0
let predicted = 1
let done = 0
while search_runs < runs
  if search_runs = 1
    let rise_level = start + spread
    let fall_level = start + spread
  end
  * A secant is trusted only with a positive gain and a guess within 40 mV
  * of start; an output pin that never crossed within its window, for one,
  * gives neither, and the search then goes on from the decisions alone.
  if search_runs = 2
    let gain_rise = (rise_delta0 - rise_delta) / spread
    let gain_fall = (fall_delta0 - fall_delta) / spread
    let rise_guess = start + rise_delta0 / (gain_rise + (gain_rise eq 0))
    let fall_guess = start + fall_delta0 / (gain_fall + (gain_fall eq 0))
    let predicted = (gain_rise gt 1) & (gain_fall gt 1) & (abs(rise_guess - start) le 40) & (abs(fall_guess - start) le 40)
    let rise_level = rise_guess - 0.25
    let fall_level = fall_guess - 0.25
  end
  if search_runs = 3
    let rise_level = rise_guess + 0.25
    let fall_level = fall_guess + 0.25
  end
  if (search_runs > 3) | ((search_runs > 1) & (predicted = 0))
    let done = 1
    if rise_high - rise_low > 0.5
      let done = 0
      if rise_low <= -far
        let rise_level = rise_high - rise_step
        let rise_step = rise_step * 2
      else
        if rise_high >= far
          let rise_level = rise_low + rise_step
          let rise_step = rise_step * 2
        else
          let rise_level = (rise_low + rise_high) / 2
        end
      end
      if abs(rise_level) > reach
        let rise_high = rise_low
        let rise_lost = 1
      end
    end
    if fall_high - fall_low > 0.5
      let done = 0
      if fall_low <= -far
        let fall_level = fall_high - fall_step
        let fall_step = fall_step * 2
      else
        if fall_high >= far
          let fall_level = fall_low + fall_step
          let fall_step = fall_step * 2
        else
          let fall_level = (fall_low + fall_high) / 2
        end
      end
      if abs(fall_level) > reach
        let fall_high = fall_low
        let fall_lost = 1
      end
    end
    if (rise_high - rise_low le 0.5) & (fall_high - fall_low le 0.5)
      let done = 1
    end
  end
  if done = 1
    break
  end

  let rise_volts = 0.8 + rise_level / 1000
  let fall_volts = 0.8 + fall_level / 1000
  alter @vout[pulse] = [ $&rise_volts $&fall_volts $&vout_step 1n 1n 10u 20u ]
  tran 0.1n $&stop_at 0 5n

  * DECISIONS
  meas tran rise_ask find v($out) at=$&first_read
  meas tran fall_ask find v($out) at=$&second_read
  * A sense whose bracket has closed keeps it; its later runs only
  * accompany the other sense, and near its flip they need not agree.
  * A decision on the wrong side of the other bound discards that bound,
  * and the search widens again from the new one, so it ends on a flip
  * that the later runs agree with.
  if rise_high - rise_low > 0.5
    if rise_ask > 0.9
      if rise_level >= rise_high
        let rise_high = far
        let rise_step = 0.5
      end
      let rise_low = (rise_level gt rise_low) * rise_level + (rise_level le rise_low) * rise_low
    else
      if rise_level <= rise_low
        let rise_low = -far
        let rise_step = 0.5
      end
      let rise_high = (rise_level lt rise_high) * rise_level + (rise_level ge rise_high) * rise_high
    end
  end
  if fall_high - fall_low > 0.5
    if fall_ask > 0.9
      if fall_level >= fall_high
        let fall_high = far
        let fall_step = 0.5
      end
      let fall_low = (fall_level gt fall_low) * fall_level + (fall_level le fall_low) * fall_low
    else
      if fall_level <= fall_low
        let fall_low = -far
        let fall_step = 0.5
      end
      let fall_high = (fall_level lt fall_high) * fall_level + (fall_level ge fall_high) * fall_high
    end
  end

  echo "search run $&search_runs: rise at $&rise_level mV asks $&rise_ask, fall at $&fall_level mV asks $&fall_ask"

  * ARRIVAL DIFFERENCE
  * The pin outputs fall from 0.8 V when their taps arrive, so the area
  * under each one over the race window is 0.8 V times its time before the
  * crossing. Positive means the output line arrived later.
  meas tran rise_ref integ v($ref_rise) from=10n to=$&first_read
  meas tran rise_out integ v($out_rise) from=10n to=$&first_read
  meas tran fall_ref integ v($ref_fall) from=$&second_edge to=$&second_read
  meas tran fall_out integ v($out_fall) from=$&second_edge to=$&second_read
  let rise_delta = (rise_out - rise_ref) / 0.8 * 1e12
  let fall_delta = (fall_out - fall_ref) / 0.8 * 1e12
  if search_runs = 0
    let rise_delta0 = rise_delta
    let fall_delta0 = fall_delta
  end
  let search_runs = search_runs + 1
end

* A bracket that never closed, or gave up beyond reach, is not a threshold.
let rise_ok = (abs(rise_high - rise_low) le 0.5) & (rise_lost = 0)
let fall_ok = (abs(fall_high - fall_low) le 0.5) & (fall_lost = 0)
let threshold_rise = (rise_low + rise_high) / 2
let threshold_fall = (fall_low + fall_high) / 2
