# Transmission gate

# The optional dummies are half-size n and p devices with every column on side b and their
# gates on the opposite phase. They cancel the charge that the main devices inject into b.
proc tilsa::transmission_gate {name {params {}}} {
    set defaults {wn 0.42 ln 0.15 wp 0.42 lp 0.35 fingers 1 dummies 0
        nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt}
    set p [parameters transmission_gate $defaults $params {wn ln wp lp}]
    dict with p {}
    set ndevice [device transmission_gate nfet $nfet n]
    set pdevice [device transmission_gate pfet $pfet p]
    whole transmission_gate fingers $fingers 1 16
    whole transmission_gate dummies $dummies 0 1
    check_size transmission_gate wn ln $wn $ln 1 $ndevice $fingers
    check_size transmission_gate wp lp $wp $lp 1 $pdevice $fingers
    if {$dummies && $fingers > 1 && $fingers % 2} {
        fail transmission_gate "parameter fingers = $fingers is odd, so half-size dummies cannot have fingers of the device's width"
    }
    if {$dummies && $fingers == 1} {
        foreach {key value device} [list wn $wn $ndevice wp $wp $pdevice] {
            set half [expr {$value / 2.0}]
            if {$half < [dict get $device wmin] - 1e-9} {
                fail transmission_gate "parameter $key = $value um gives half-width dummies below the model's minimum width [dict get $device wmin] um"
            }
            if {abs([grid $half] - $half) > 1e-9} {
                fail transmission_gate "parameter $key = $value um gives half-width dummies off the 0.005 um grid"
            }
        }
    }

    draw_cell transmission_gate $name [list transmission_gate_draw $wn $ln $wp $lp $fingers $dummies $ndevice $pdevice]
}

# Contact column from the n row to the p row
proc tilsa::rising_column {nx px n_edge n_via p_edge p_via jog_y bus_y} {
    wire li $nx $n_edge $nx $n_via
    via mcon $nx $n_via
    wire li $px $p_edge $px $p_via
    via mcon $px $p_via
    wire m1 $nx $n_via $nx $jog_y
    wire m1 $nx $jog_y $px $jog_y
    wire m1 $px $jog_y $px $p_via
    via via1 $px $bus_y
}

# Dummy column to the b bus
proc tilsa::dummy_column {x edge via_y bus_y} {
    wire li $x $edge $x $via_y
    via mcon $x $via_y
    wire m1 $x $via_y $x $bus_y
    via via1 $x $bus_y
}

# Gate bus of a row. It spans the row from its first to its last column, so that it lies
# alike beside the b columns of a device and of its dummy.
proc tilsa::gate_bus {row {x {}}} {
    set y [dict get $row pad_y]
    foreach gx [dict get $row gates] {
        via mcon $gx $y
    }
    set ends [concat [dict get $row columns] $x]
    wire m1 [tcl::mathfunc::min {*}$ends] $y [tcl::mathfunc::max {*}$ends] $y
}

# The two phase routes pass the dummy's outer columns at the same distance, so that b couples
# to both phases alike. Both buses run on past both routes, so that the a bus screens the p
# dummy from the b bus as it screens the p device.
proc tilsa::transmission_gate_draw {wn ln wp lp fingers dummies ndevice pdevice} {
    variable rule
    set margin $rule(ring_margin)
    set rw $rule(ring_width)
    set column $rule(column)
    set pad [expr {$rule(gate_contact_gap) + $rule(contact)}]
    set landing 0.45
    set track 0.6
    set jog_pitch 0.5
    set route_space 1.0
    set long [expr {max($ln, $lp)}]
    set main [row_length $long 1 $fingers]
    set nwidth [expr {double($wn) / $fingers}]
    set pwidth [expr {double($wp) / $fingers}]
    set dummy_fingers [expr {max(1, $fingers / 2)}]
    set ndummy [expr {$wn / 2.0 / $dummy_fingers}]
    set pdummy [expr {$wp / 2.0 / $dummy_fingers}]

    # Dummy rows, the narrower centred
    set ndummy_span [expr {[row_length $ln 1 $dummy_fingers] - $column}]
    set pdummy_span [expr {[row_length $lp 1 $dummy_fingers] - $column}]
    set dummy_span [expr {max($ndummy_span, $pdummy_span)}]

    # Horizontal plan
    set span [expr {$main - $column}]
    set left [expr {-$margin}]
    set main_x 0
    set right [expr {$main + $margin}]

    # The dummies stand beside an a column, right of the device, or left of it when a single
    # finger ends the device in b on the right.
    if {$dummies && $fingers % 2 == 0} {
        set phi_x [expr {$span + $column / 2.0 + $route_space}]
        set dummy_x [expr {$phi_x + $route_space - $column / 2.0}]
        set phi_bar_x [expr {$dummy_x + $column / 2.0 + $dummy_span + $route_space}]
        set right [expr {$phi_bar_x + $route_space}]
        set outer $right
    } elseif {$dummies} {
        set phi_bar_x [expr {$left + $route_space}]
        set dummy_x [expr {$phi_bar_x + $route_space - $column / 2.0}]
        set phi_x [expr {$dummy_x + $column / 2.0 + $dummy_span + $route_space}]
        set main_x [expr {$phi_x + $route_space - $column / 2.0}]
        set right [expr {$main_x + $main + $margin}]
        set outer $left
    }

    # Vertical plan
    set nlow [expr {-$pad - $margin}]
    set via_ny [expr {$nwidth + $landing}]
    set ntop [expr {$via_ny + $landing}]

    # Each row keeps its own pitch, because diffusion stretched to the other row's pitch leaks
    # into the summing nodes at 60 C. Each column jogs once between the rows, in an order in
    # which no jog crosses another column.
    set jogs [expr {$ln == $lp ? 0 : $fingers + 1}]
    set jog_base [expr {$ntop + $rw + $track}]
    set bus(b) [expr {$jog_base + $jogs * $jog_pitch}]
    set bus(a) [expr {$bus(b) + $track}]
    set pbottom [expr {$bus(a) + $track + $rule(well_margin) + $rw}]
    set via_py [expr {$pbottom + $landing}]
    set py [expr {$via_py + $landing}]
    set prow_top [expr {$py + $pwidth}]
    set ptop [expr {$prow_top + $pad + $margin}]
    set phi_y [expr {$nlow - $rw - $track}]
    set phi_bar_y [expr {$ptop + $rw + $track}]

    # Main devices
    set n [row $ndevice $nwidth $ln 1 $fingers $main_x 0 down]
    set p [row $pdevice $pwidth $lp 1 $fingers $main_x $py up]
    set columns(a) {}
    set columns(b) {}
    set side a
    set index 0
    foreach nx [dict get $n columns] px [dict get $p columns] {
        set rank [expr {$lp > $ln ? $fingers - $index : $index}]
        set jog_y [expr {$jogs ? $jog_base + $rank * $jog_pitch : $via_ny}]
        rising_column $nx $px $nwidth $via_ny $py $via_py $jog_y $bus($side)
        lappend columns($side) $px
        set side [expr {$side eq "a" ? "b" : "a"}]
        incr index
    }
    gate_bus $n
    gate_bus $p
    set ngate [lindex [dict get $n gates] 0]
    set pgate [lindex [dict get $p gates] 0]
    wire m1 $ngate [dict get $n pad_y] $ngate $phi_y
    wire m1 $pgate [dict get $p pad_y] $pgate $phi_bar_y
    set phi_end [lindex [dict get $n gates] end]
    set phi_bar_end [lindex [dict get $p gates] end]

    # Charge-cancellation dummies
    if {$dummies} {
        set pdummy_y [expr {$prow_top - $pdummy}]
        set ndummy_x [expr {$dummy_x + ($dummy_span - $ndummy_span) / 2.0}]
        set pdummy_x [expr {$dummy_x + ($dummy_span - $pdummy_span) / 2.0}]
        set nd [row $ndevice $ndummy $ln 1 $dummy_fingers $ndummy_x 0 down]
        set pd [row $pdevice $pdummy $lp 1 $dummy_fingers $pdummy_x $pdummy_y up]
        foreach cx [dict get $nd columns] {
            dummy_column $cx $ndummy $via_ny $bus(b)
            lappend columns(b) $cx
        }
        foreach cx [dict get $pd columns] {
            dummy_column $cx $pdummy_y $via_py $bus(b)
            lappend columns(b) $cx
        }
        gate_bus $nd $phi_bar_x
        gate_bus $pd $phi_x
        wire m1 $phi_x $phi_y $phi_x [dict get $pd pad_y]
        wire m1 $phi_bar_x $phi_bar_y $phi_bar_x [dict get $nd pad_y]
        set phi_end $phi_x
        set phi_bar_end $phi_bar_x
    }

    # Buses
    foreach side {a b} {
        set xs $columns($side)
        if {$dummies} {
            lappend xs $outer
        }
        wire m2 [tcl::mathfunc::min {*}$xs] $bus($side) [tcl::mathfunc::max {*}$xs] $bus($side)
    }
    wire m1 $ngate $phi_y $phi_end $phi_y
    wire m1 $pgate $phi_bar_y $phi_bar_end $phi_bar_y

    # Rings and ports
    set vss [ring_paint [list $left $nlow $right $ntop] p $rw left]
    set vdd [ring_paint [list $left $pbottom $right $ptop] n $rw left]
    set h [expr {$rule(m1) / 2.0}]
    set mid [expr {($bus(a) + $bus(b)) / 2.0}]
    foreach side {a b} index {1 2} {
        set cx [lindex $columns($side) 0]
        pin $side m1 [expr {$cx - $h}] [expr {$mid - $h}] [expr {$cx + $h}] [expr {$mid + $h}] $index
    }
    pin phi m1 [expr {$ngate - $h}] [expr {$phi_y - $h}] [expr {$ngate + $h}] [expr {$phi_y + $h}] 3
    pin phi_bar m1 [expr {$pgate - $h}] [expr {$phi_bar_y - $h}] [expr {$pgate + $h}] [expr {$phi_bar_y + $h}] 4
    pin vdd m1 {*}$vdd 5
    pin vss m1 {*}$vss 6
}
