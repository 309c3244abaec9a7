* Switch bench case: a switch cell without its phi_bar port
.subckt plate_switch a b phi vdd vss
Rleak a b 100meg
.ends
