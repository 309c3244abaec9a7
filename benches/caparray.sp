TILSA cap array: capacitances and ratios that the integrators see

.param vdd=0.9
.include build/netlist/capacitors.spice
.csparam cf2={cf2}

* Port order: vn node_a feedback vs1 plate0 plate1 plate2 plate3 s1_top s1_high s1_low
* s2_top s2_high s2_low summing vs2 vss

* One array for each capacitor
* Its bottom plates are driven, its top plate returns through a 0 V source and every other port
* is at ground, so each figure is the mutual capacitance that an integrator transfers charge
* through, without the plates' capacitance to ground.
XCS 0 cs_top 0 0 cs_drive cs_drive cs_drive cs_drive 0 0 0 0 0 0 0 0 0 caparray
Vcs_drive cs_drive 0 dc 0 ac 1
Vcs_top cs_top 0 dc 0

XCA ca_drive ca_top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 caparray
Vca_drive ca_drive 0 dc 0 ac 1
Vca_top ca_top 0 dc 0

XCF 0 0 cf_top cf_drive 0 0 0 0 0 0 0 0 0 0 0 0 0 caparray
Vcf_drive cf_drive 0 dc 0 ac 1
Vcf_top cf_top 0 dc 0

XCS1 0 0 0 0 0 0 0 0 cs1_top cs1_drive cs1_drive 0 0 0 0 0 0 caparray
Vcs1_drive cs1_drive 0 dc 0 ac 1
Vcs1_top cs1_top 0 dc 0

XCS2 0 0 0 0 0 0 0 0 0 0 0 cs2_top cs2_drive cs2_drive 0 0 0 caparray
Vcs2_drive cs2_drive 0 dc 0 ac 1
Vcs2_top cs2_top 0 dc 0

XCF2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cf2_top cf2_drive 0 caparray
Vcf2_drive cf2_drive 0 dc 0 ac 1
Vcf2_top cf2_top 0 dc 0

* One unit on its own, the reference for C_F2's wiring, drawn at the array's unit side
XUNIT unit_top unit_drive sky130_fd_pr__cap_mim_m3_1 W=2.33 L=2.33
Vunit_drive unit_drive 0 dc 0 ac 1
Vunit_top unit_top 0 dc 0

.control
set num_threads=1

* Capacitances in fF at the clock frequency
* The current that leaves a top plate enters its source at the + node, so each capacitance is
* +imag(I) / omega.
ac lin 1 9k 9k
let omega = 2 * pi * real(frequency)
let cs_ff = imag(i(vcs_top)) / omega * 1e15
let cf_ff = imag(i(vcf_top)) / omega * 1e15
let cs1_ff = imag(i(vcs1_top)) / omega * 1e15
let cs2_ff = imag(i(vcs2_top)) / omega * 1e15
let cf2_ff = imag(i(vcf2_top)) / omega * 1e15
let ca_ff = imag(i(vca_top)) / omega * 1e15
let unit_ff = imag(i(vunit_top)) / omega * 1e15

* Ratios and C_F2's wiring
let a1 = cs_ff / cf_ff
let c1 = cs1_ff / cf2_ff
let a2 = cs2_ff / cf2_ff
let cf2_wiring_ff = cf2_ff - cf2 * unit_ff

print a1
print c1
print a2
print cs_ff
print cf_ff
print cs1_ff
print cs2_ff
print cf2_ff
print ca_ff
print cf2_wiring_ff
.endc

.end
