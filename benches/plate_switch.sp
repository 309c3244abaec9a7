TILSA driven-plate switch

Xdut a b phi phi_bar vdd vss plate_switch
Xcharge charge_a charge_b charge_phi charge_phi_bar vdd vss plate_switch
.include switch.sp

.end
