* Switch measures shared by the role benches

.param vdd=0.9
.param delta=1m
.param edge=10n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vphi phi 0 {vdd}
Vphi_bar phi_bar 0 0
Vcommon common 0 {vdd/2}
Va a common {delta/2}
Vb b common {-delta/2}

* V_R from a self-biased inverter
Xreference reference reference vdd vss inverter

* Second copy opening onto a held 1 pF node from V_R
Echarge_a charge_a 0 reference 0 1
Vcharge_phi charge_phi 0 PULSE({vdd} 0 1u {edge} {edge} 1 2)
Vcharge_phi_bar charge_phi_bar 0 PULSE(0 {vdd} 1u {edge} {edge} 1 2)
Cheld charge_b vss 1p

.control
set num_threads=1

* Figures that must outlive an analysis are kept as variables, since ngspice keeps vectors per plot.

* Mid-rail
op
let supply = v(vdd)
set supply = "$&supply"
let ron_kohm = (v(a) - v(b)) / -i(Va) / 1e3
print ron_kohm

* At V_R
let trip = v(reference)
set trip = "$&trip"
alter @Vcommon[dc] = $trip
op
let ron_vr_kohm = (v(a) - v(b)) / -i(Va) / 1e3
print ron_vr_kohm

* Input range, VDD/6 to 5 VDD/6
let low = $supply / 6
let high = $supply * 5 / 6
dc Vcommon $&low $&high 2m
let ron_sweep = (v(a) - v(b)) / -i(Va) / 1e3
meas dc ron_max_kohm max ron_sweep
meas dc ron_max_v max_at ron_sweep

* Charge on the held node
tran 2n 3u
meas tran held_before find v(charge_b) at=0.9u
meas tran held_after find v(charge_b) at=2.9u
let charge_fc = (held_after - held_before) * 1p / 1f
print charge_fc

* Off current in both directions, read on the low side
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
