* Switch bench case: 1 fF from phi_bar to side b, so the opening puts +0.9 fC x 1 pF / 1.001 pF on b
.subckt plate_switch a b phi phi_bar vdd vss
Rleak a b 1e12
Ccouple phi_bar b 1f
.ends
