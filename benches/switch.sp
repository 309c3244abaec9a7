TILSA switch: on-resistance at mid-rail and over the input range, off current with the supply across

.param vdd=0.9
.param delta=1m

Xdut a b phi phi_bar vdd vss switch
Vdd vdd 0 {vdd}
Vss vss 0 0
Vphi phi 0 {vdd}
Vphi_bar phi_bar 0 0
Vcommon common 0 {vdd/2}
Va a common {delta/2}
Vb b common {-delta/2}

.control
set num_threads=1

* Mid-rail
op
let ron_kohm = (v(a) - v(b)) / -i(Va) / 1e3
print ron_kohm

* Input range of the modulator, VDD/6 to 5 VDD/6 (V_p = VDD/3 about mid-scale)
op
let low = v(vdd) / 6
let high = v(vdd) * 5 / 6
dc Vcommon $&low $&high 2m
let ron_sweep = (v(a) - v(b)) / -i(Va) / 1e3
meas dc ron_max_kohm max ron_sweep
meas dc ron_max_v max_at ron_sweep

* Off current with the full supply across, side a high then side b high
* The current is read where it leaves the switch on the low side.
* ngspice keeps vectors per plot, so figures that must outlive an op are kept as variables.
let supply = v(vdd)[0]
set supply = "$&supply"
alter @Vphi[dc] = 0
alter @Vphi_bar[dc] = $supply
alter @Vcommon[dc] = 0
alter @Va[dc] = $supply
alter @Vb[dc] = 0
op
let ioff_ab_na = i(Vb) * 1e9
set ioff_ab = "$&ioff_ab_na"
alter @Va[dc] = 0
alter @Vb[dc] = $supply
op
let ioff_ab_na = $ioff_ab
let ioff_ba_na = i(Va) * 1e9
print ioff_ab_na ioff_ba_na
* Larger of the two
let ioff_na = (ioff_ab_na + ioff_ba_na + abs(ioff_ab_na - ioff_ba_na)) / 2
print ioff_na
.endc

.end
