* Integrator bench case: a summing-node switch without its phi_bar port
* A conductance of up to 100 uS that follows phi smoothly, with no capacitance.
.subckt summing_switch a b phi vdd vss
Bgate a b I = v(a, b) * 100u / (1 + exp((0.45 - v(phi)) / 20m))
.ends
.subckt plate_switch a b phi phi_bar vdd vss
Bgate a b I = v(a, b) * 100u / (1 + exp((0.45 - v(phi)) / 20m))
.ends
.subckt parking_switch a b phi phi_bar vdd vss
Bgate a b I = v(a, b) * 100u / (1 + exp((0.45 - v(phi)) / 20m))
.ends
