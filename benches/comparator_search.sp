* Threshold search of the comparator benches, from the prior decisions in the variable directions
* (-1 from below, 1 from above), into the variables threshold_below and threshold_above (V from V_R)

.control
set num_threads=1

* Gear integration, because the trapezoidal method rings on the regeneration at a step limit of
* 10 ns and can flip the decision. The step limit of 20 ns holds the threshold within 2 uV of a
* run at 5 ns.
option method=gear

if $?directions = 0
  echo "error: the threshold search needs the variable directions"
  quit 1
end

* Steps and step limit by default
if $?search_steps = 0
  set search_steps = 9
end
if $?step_limit = 0
  set step_limit = 20n
end

* V_R, and an estimate where J1's output x has settled in phase 1
op
let trip_v = v(vr)
alterparam base = $&trip_v
reset
dc Vtest -20m 20m 0.1m
meas dc estimate when v(xdut.x)=v(vr)
set centre = "$&estimate"
destroy all

* Bisection over +-3 mV from the estimate, 9 steps to 12 uV. A bracket that never left an end
* means that q did not change there, and the run fails.
set window = 3m
let resolution_v = 2 * $window / 2 ^ $search_steps
set resolution = "$&resolution_v"
foreach sign $directions
  let low_v = $centre - $window
  let high_v = $centre + $window
  set low = "$&low_v"
  set high = "$&high_v"
  set steps = 0
  while $steps < $search_steps
    let mid = ($low + $high) / 2
    let prior_v = $sign * 50m
    alterparam state = $sign
    alterparam prior = $&prior_v
    alterparam test = $&mid
    alterparam rdrive = 1
    reset
    tran 1u $&stop 0 $step_limit
    let q_read = v(q)[length(v(q)) - 1]
    if q_read > $&supply / 2
      set high = "$&mid"
    else
      set low = "$&mid"
    end
    let count = $steps + 1
    set steps = "$&count"
    destroy all
  end
  let from_low = $low - $centre + $window
  let from_high = $centre + $window - $high
  if from_low < $resolution
    echo "error: the threshold search from direction $sign did not leave the low end of its window"
    quit 1
  end
  if from_high < $resolution
    echo "error: the threshold search from direction $sign did not leave the high end of its window"
    quit 1
  end
  let found = ($low + $high) / 2
  if $sign < 0
    set threshold_below = "$&found"
  else
    set threshold_above = "$&found"
  end
end
.endc
