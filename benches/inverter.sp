TILSA inverter: trip point, gain, current and gain-bandwidth into 1 pF

.param vdd=0.9
.param cload=1p

Xdut in out vdd vss inverter
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 dc {vdd/2} ac 1
Cload out vss {cload}

.include trip_point.sp

.control
* Bias at the trip point
* The source is set from the vector, not from printed digits, because at 47 dB a 10 uV error moves the output by 2 mV.
alter @Vin[dc] = trip_v
op
let idd_na = -i(Vdd) * 1e9
print idd_na

* Open-loop gain into the load
* The gain is read at 1 mHz, more than four decades below the output pole, which is lowest at ss_0 (about 50 Hz).
ac dec 100 1m 100meg
meas ac a0_db find vdb(out) at=1m
meas ac gbp_hz when vdb(out)=0
let gbp_khz = gbp_hz / 1e3
print gbp_khz
.endc

.end
