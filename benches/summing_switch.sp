TILSA summing-node switch

Xdut a b phi phi_bar vdd vss summing_switch
Xcharge charge_a charge_b charge_phi charge_phi_bar vdd vss summing_switch
.include switch.sp

.end
