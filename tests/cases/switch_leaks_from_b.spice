* Switch bench case: 9 nA through 100 Mohm with 0.9 V across, 3 nA more when side b is high
.subckt plate_switch a b phi phi_bar vdd vss
Rleak a b 100meg
Bextra b a I = v(b, a) > 0 ? 3n : 0
.ends
