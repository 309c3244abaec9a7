TILSA second integrator's summing-node switch: on-resistance, injected charge and off current

Xdut a b phi phi_bar vdd vss parking_switch
Xcharge charge_a charge_b charge_phi charge_phi_bar vdd vss parking_switch
.include switch.sp

.end
