TILSA comparator bench with the capacitor counts included twice

.param vdd=0.9
.include build/netlist/capacitors.spice
.include build/netlist/capacitors.spice
Xdut d q vr phi1 phi1_bar phi2 phi2_bar vdd_dut vss comparator

.end
