* Switch bench case: 9 nA through 100 Mohm with 0.9 V across, 3 nA more when side a is high
.subckt plate_switch a b phi phi_bar vdd vss
Rleak a b 100meg
Bextra a b I = v(a, b) > 0 ? 3n : 0
.ends
