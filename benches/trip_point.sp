* Trip point search on the inverter between in and out, driven by Vin, into the vector trip_v

.control
set num_threads=1

* Supply for the sweep
op
let supply = v(vdd)

* Coarse then fine
dc Vin 0 $&supply 1m
meas dc trip_coarse when v(out)=v(in)
let low = trip_coarse - 2m
let high = trip_coarse + 2m
dc Vin $&low $&high 1u
meas dc trip_v when v(out)=v(in)
.endc
