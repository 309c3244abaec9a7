TILSA comparator: threshold from below, for the mismatch samples

.include comparator_circuit.sp

* The spread needs less resolution than the threshold row, so the search takes 7 steps to 47 uV
* and a step limit of 50 ns, which moves a threshold by up to 0.1 mV.
.control
set directions = ( -1 )
set search_steps = 7
set step_limit = 50n
.endc
.include comparator_search.sp

.control
let threshold_below_mv = $threshold_below * 1e3
print threshold_below_mv
.endc

.end
