TILSA comparator bench without the capacitor counts

.param vdd=0.9
Xdut d q vr phi1 phi1_bar phi2 phi2_bar vdd_dut vss comparator

.end
