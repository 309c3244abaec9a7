TILSA comparator: threshold, hysteresis, decision time, kickback and current

.include comparator_circuit.sp

* Threshold from below and from above
.control
set directions = ( -1 1 )
.endc
.include comparator_search.sp

.control
let threshold_below_mv = $threshold_below * 1e3
let threshold_mv = ($threshold_below + $threshold_above) / 2 * 1e3
let hysteresis_mv = ($threshold_below - $threshold_above) * 1e3
print threshold_below_mv threshold_mv hysteresis_mv
set threshold_mid = "$&threshold_mv"

* Decision time
* At the threshold plus and minus 1 mV, each after the opposite decision, q must end on its rail.
* The time runs from the rise of phase 2 to the last moment that q is more than a tenth of the
* supply from that rail.
let low_level = 0.1 * $&supply
let high_level = 0.9 * $&supply
set low_level = "$&low_level"
set high_level = "$&high_level"
foreach sign 1 -1
  let test_v = ($threshold_mid + $sign) * 1m
  let prior_v = 0 - $sign * 50m
  let state_v = 0 - $sign
  alterparam state = $&state_v
  alterparam prior = $&prior_v
  alterparam test = $&test_v
  alterparam rdrive = 1
  reset
  tran 1u $&stop 0 20n
  let q_end = v(q)[length(v(q)) - 1]
  meas tran q_peak max v(q) from=$&decide to=$&stop
  meas tran q_dip min v(q) from=$&decide to=$&stop
  let settled = $&decide
  if $sign > 0
    if q_end < $high_level
      echo "error: q ends at $&q_end V with the input 1 mV above the threshold"
      quit 1
    end
    if q_dip < $high_level
      meas tran settled when v(q)=$high_level rise=last from=$&decide to=$&stop
    end
    let up_ns = (settled - $&decide) * 1e9
    set decision_up = "$&up_ns"
    meas tran x_decide find v(xdut.x) at=$&decide
    set decide_x = "$&x_decide"
  else
    if q_end > $low_level
      echo "error: q ends at $&q_end V with the input 1 mV below the threshold"
      quit 1
    end
    if q_peak > $low_level
      meas tran settled when v(q)=$low_level fall=last from=$&decide to=$&stop
    end
    let down_ns = (settled - $&decide) * 1e9
    set decision_down = "$&down_ns"
  end
  destroy all
end
let decision_up_ns = $decision_up
let decision_down_ns = $decision_down
let decision_ns = (decision_up_ns + decision_down_ns + abs(decision_up_ns - decision_down_ns)) / 2
let decide_x_v = $decide_x
print decision_up_ns decision_down_ns decision_ns decide_x_v

* Kickback
* At the same two points, with the input driven through I2's output resistance, the comparator
* must decide as it did the cycle before. The figure is the larger step of the input within
* read_after of the rise of phase 2.
foreach sign 1 -1
  let test_v = ($threshold_mid + $sign) * 1m
  alterparam state = $sign
  alterparam prior = 0
  alterparam test = $&test_v
  alterparam rdrive = $&rout
  reset
  tran 1u $&stop 0 20n
  let q_end = v(q)[length(v(q)) - 1]
  if $sign > 0
    if q_end < $high_level
      echo "error: q ends at $&q_end V in the kickback run 1 mV above the threshold"
      quit 1
    end
  else
    if q_end > $low_level
      echo "error: q ends at $&q_end V in the kickback run 1 mV below the threshold"
      quit 1
    end
  end
  meas tran d_before find v(d) at=$&decide
  meas tran d_high max v(d) from=$&decide to=$&stop
  meas tran d_low min v(d) from=$&decide to=$&stop
  let rise_mv = (d_high - d_before) * 1e3
  let fall_mv = (d_before - d_low) * 1e3
  let step_mv = (rise_mv + fall_mv + abs(rise_mv - fall_mv)) / 2
  if $sign > 0
    set kick_up = "$&step_mv"
  else
    set kick_down = "$&step_mv"
  end
  destroy all
end
let kickback_up_mv = $kick_up
let kickback_down_mv = $kick_down
let kickback_mv = (kickback_up_mv + kickback_down_mv + abs(kickback_up_mv - kickback_down_mv)) / 2
print kickback_up_mv kickback_down_mv kickback_mv

* Supply current over a cycle at the threshold
* The charge that phi2_bar takes on its rising edge counts too, since the clock generator draws it
* from vdd.
let test_v = $threshold_mid * 1m
alterparam state = -1
alterparam prior = 0
alterparam test = $&test_v
alterparam rdrive = 1
reset
let cycle_end = lead + period
set cycle_end = "$&cycle_end"
tran 1u $cycle_end 0 20n
meas tran supply_mean avg i(Vdd_dut) from=$&lead to=$cycle_end
let charge_from = lead - 10n
let charge_to = lead + 1u
meas tran charge_start find v(phi2_bar_meter) at=$&charge_from
meas tran charge_end find v(phi2_bar_meter) at=$&charge_to
let phi2_bar_charge = charge_end - charge_start
let phase_fc = -phi2_bar_charge * 1e15
let idd_na = -supply_mean * 1e9 + phase_fc * clock * 1e-6
print phi2_bar_charge phase_fc idd_na
.endc

.end
