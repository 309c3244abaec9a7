# Clocked comparator

# J1 is an instance of an inverter cell that exists already, so that it is the same drawing as
# the block's other inverters. The input pair, the latch, its switches and the output buffers sit
# to its right, each device on a diffusion strip of its own, the p devices in an n-well ring and
# the n devices in a p+ tap ring beside it. Every terminal rises on metal 1 to a metal 2 track of
# its net in a channel above both rings: a gate from a pad below its strip, through a lane on the
# strip's left.
proc tilsa::comparator {name {params {}}} {
    set defaults {inverter inverter
        input_w 0.42 input_l 0.35 tail_w 0.42 tail_l 0.15
        latch_wn 0.42 latch_ln 0.15 latch_wp 0.42 latch_lp 0.15 reset_w 0.42 reset_l 0.15
        buffer_wn 0.42 buffer_ln 0.15 buffer_wp 0.42 buffer_lp 0.15
        nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8
        input_pfet sky130_fd_pr__pfet_01v8_lvt}
    set sizes {input_w input_l tail_w tail_l latch_wn latch_ln latch_wp latch_lp reset_w reset_l
        buffer_wn buffer_ln buffer_wp buffer_lp}
    set p [parameters comparator $defaults $params $sizes]
    dict with p {}
    set ndevice [device comparator nfet $nfet n]
    set pdevice [device comparator pfet $pfet p]
    set idevice [device comparator input_pfet $input_pfet p]
    foreach {wkey lkey device} [list input_w input_l $idevice tail_w tail_l $pdevice \
            latch_wn latch_ln $ndevice latch_wp latch_lp $pdevice reset_w reset_l $ndevice \
            buffer_wn buffer_ln $ndevice buffer_wp buffer_lp $pdevice] {
        check_size comparator $wkey $lkey [dict get $p $wkey] [dict get $p $lkey] 1 $device
    }
    set j1 [inverter_ports comparator $inverter]

    # Devices as {name device w l source gate drain}, the latch's devices next to each other
    # across the two rings so that its nodes stay short
    set pdevices [list \
        input_x $idevice $input_w $input_l tail x source_x \
        input_r $idevice $input_w $input_l tail vr source_r \
        tail $pdevice $tail_w $tail_l vdd phi2_bar tail \
        buffer_qp $pdevice $buffer_wp $buffer_lp vdd latch_x_bar q \
        buffer_xp $pdevice $buffer_wp $buffer_lp vdd latch_x latch_x_bar \
        buffer_rp $pdevice $buffer_wp $buffer_lp vdd latch_r latch_r_bar \
        j2p $pdevice $latch_wp $latch_lp source_x latch_r latch_x \
        j3p $pdevice $latch_wp $latch_lp source_r latch_x latch_r]
    set ndevices [list \
        j2n $ndevice $latch_wn $latch_ln vss latch_r latch_x \
        j3n $ndevice $latch_wn $latch_ln vss latch_x latch_r \
        s3 $ndevice $reset_w $reset_l vss phi2_bar latch_x \
        s4 $ndevice $reset_w $reset_l vss phi2_bar latch_r \
        buffer_xn $ndevice $buffer_wn $buffer_ln vss latch_x latch_x_bar \
        buffer_rn $ndevice $buffer_wn $buffer_ln vss latch_r latch_r_bar \
        s5 $ndevice $reset_w $reset_l vss phi2_bar source_x \
        s6 $ndevice $reset_w $reset_l vss phi2_bar source_r \
        buffer_qn $ndevice $buffer_wn $buffer_ln vss latch_x_bar q]

    draw_cell comparator $name [list comparator_draw $inverter $j1 $pdevices $ndevices]
}

# Port boxes of the inverter cell, in its own coordinates, and the right end of its output
# bus. The inverter draws only its output on metal 2, so the extent of its metal 2 is that bus.
proc tilsa::inverter_ports {generator cell} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell] || [lsearch -exact [cellname list allcells] $cell] < 0} {
        fail $generator "parameter inverter = '$cell' names no cell that has been drawn"
    }
    set current [cellname list self]
    magic::load $cell -silent
    magic::select top cell
    set bbox [magic::box values]
    set ports [dict create bbox [lmap v $bbox {expr {$v / 200.0}}]]
    foreach port {in out vdd vss} {
        magic::select clear
        if {[catch {magic::findlabel $port}] || [magic::box values] eq $bbox} {
            set missing $port
            break
        }
        dict set ports $port [lmap v [magic::box values] {expr {$v / 200.0}}]
    }
    if {![info exists missing]} {
        magic::box values {*}$bbox
        magic::select area m2
        dict set ports out_right [expr {[lindex [magic::select bbox] 2] / 200.0}]
    }
    magic::select clear
    if {$current ne ""} {
        magic::load $current -silent
    }
    if {[info exists missing]} {
        fail $generator "parameter inverter = '$cell' names a cell without the port $missing"
    }
    return $ports
}

proc tilsa::comparator_draw {inverter j1 pdevices ndevices} {
    variable rule
    set margin $rule(ring_margin)
    set rw $rule(ring_width)
    set column $rule(column)
    set gate_pad [expr {$rule(gate_contact_gap) + $rule(contact)}]
    set lane 0.46
    set landing 0.45
    set track 0.6
    set pitch 0.5
    set ring_space 0.8
    set pin_length 0.5
    set via_offset 0.2

    # J1 at the inverter cell's own coordinates
    lassign [dict get $j1 bbox] jx1 jy1 jx2 jy2
    magic::box values [expr {round($jx1 * 200)}] [expr {round($jy1 * 200)}] \
        [expr {round($jx1 * 200)}] [expr {round($jy1 * 200)}]
    magic::getcell $inverter
    magic::select clear

    # Lanes between J1 and the rings: J1's vdd rail, J1's vss rail, the n-well ring's rail
    set j1_vdd_lane [expr {$jx2 + 0.5}]
    set j1_vss_lane [expr {$j1_vdd_lane + $lane}]
    set well_lane [expr {$j1_vss_lane + $lane}]

    # Rows of both rings, each device behind its gate lane
    set wmax 0
    foreach {name device w l source gate drain} [concat $pdevices $ndevices] {
        set wmax [expr {max($wmax, $w)}]
    }
    set nlow [expr {-$gate_pad - $margin}]
    set ntop [expr {$wmax + 2 * $landing}]
    set terminals {}
    set gate_lanes {}
    set x [expr {$well_lane + $lane + $rw + $rule(well_margin) + $margin}]
    set rails {}
    foreach {kind devices} [list n $pdevices p $ndevices] {
        set left [expr {$x - $margin}]
        foreach {name device w l source gate drain} $devices {
            set gate_lane [expr {$x + $column / 2.0 - $lane}]
            dict set gate_lanes $name $gate_lane
            set strip [row $device $w $l 1 1 $x 0 down]
            lassign [dict get $strip columns] source_x drain_x
            set gx [dict get $strip gates]
            set pad_y [dict get $strip pad_y]
            via mcon $gx $pad_y
            wire m1 $gx $pad_y $gate_lane $pad_y
            lappend terminals $gate $gate_lane $pad_y $rule(m1)
            foreach cx [list $source_x $drain_x] net [list $source $drain] {
                set top [expr {$w + $landing}]
                wire li $cx $w $cx $top
                via mcon $cx $top
                lappend terminals $net $cx $top $rule(m1)
            }
            set x [expr {[dict get $strip x2] + 2 * $lane - $column}]
        }
        set right [expr {$x - 2 * $lane + $column + $margin}]
        lappend rails $kind [ring_paint [list $left $nlow $right $ntop] $kind $rw bottom]
        set x [expr {$right + $rw + $rule(well_margin) + $ring_space + $rw + $margin}]
    }
    lassign [dict get $rails n] wx1 wy1 wx2 wy2
    lassign [dict get $rails p] tx1 ty1 tx2 ty2
    set tap_lane [expr {$tx2 + 0.3}]
    set right_end [expr {$tap_lane + $lane + $pin_length}]

    # Lanes to J1's rails and to the rings' rails
    # They are as wide as their contacts, so that a rail and a contact at nearly the same height
    # leave no notch between them.
    set pad [expr {$rule(via) + 2 * $rule(metal_enclosure)}]
    lassign [dict get $j1 vdd] vx1 vy1 vx2 vy2
    lassign [dict get $j1 vss] sx1 sy1 sx2 sy2
    lappend terminals vdd $j1_vdd_lane [expr {($vy1 + $vy2) / 2.0}] $pad
    lappend terminals vss $j1_vss_lane [expr {($sy1 + $sy2) / 2.0}] $pad
    lappend terminals vdd $well_lane [expr {($wy1 + $wy2) / 2.0}] $pad
    lappend terminals vss $tap_lane [expr {($ty1 + $ty2) / 2.0}] $pad

    # Tracks above the rings, one a net. J1's output x takes the lowest, beside vss.
    set nets {x vss vr tail source_x source_r latch_x latch_r latch_x_bar latch_r_bar q phi2_bar
        vdd}
    set base [expr {$ntop + $rw + $track}]
    set index 0
    foreach net $nets {
        set track_y($net) [expr {$base + $index * $pitch}]
        set ends($net) {}
        incr index
    }
    foreach {net tx ty width} $terminals {
        if {![info exists track_y($net)]} {
            error "comparator: terminal on net $net, which has no track"
        }
        wire m1 $tx $ty $tx $track_y($net) $width
        via via1 $tx $track_y($net)
        lappend ends($net) $tx
    }

    # J1's output on metal 3, from the right end of its bus to the x track beside the input's lane
    lassign [dict get $j1 out] ox1 oy1 ox2 oy2
    set out_y [expr {($oy1 + $oy2) / 2.0}]
    set out_x [expr {[dict get $j1 out_right] - $via_offset}]
    set x_land [expr {[dict get $gate_lanes input_x] - 2 * $lane}]
    set m3_width [expr {$rule(via2) + 2 * $rule(metal_enclosure)}]
    via via2 $out_x $out_y
    wire m3 $out_x $out_y $x_land $out_y $m3_width
    wire m3 $x_land $out_y $x_land $track_y(x) $m3_width
    via via2 $x_land $track_y(x)
    lappend ends(x) $x_land

    set ports {vr phi2_bar q}
    foreach net $nets {
        if {$net in $ports} {
            lappend ends($net) $right_end
        }
        wire m2 [tcl::mathfunc::min {*}$ends($net)] $track_y($net) \
            [tcl::mathfunc::max {*}$ends($net)] $track_y($net)
    }

    # Rails to their lanes
    rect m1 $vx2 $vy1 [expr {$j1_vdd_lane + $rule(m1) / 2.0}] $vy2
    rect m1 $sx2 $sy1 [expr {$j1_vss_lane + $rule(m1) / 2.0}] $sy2
    rect m1 [expr {$well_lane - $rule(m1) / 2.0}] $wy1 $wx1 $wy2
    rect m1 $tx2 $ty1 [expr {$tap_lane + $rule(m1) / 2.0}] $ty2

    # Ports
    set h [expr {$rule(m2) / 2.0}]
    set index 1
    lassign [dict get $j1 in] ix1 iy1 ix2 iy2
    pin d m1 $ix1 $iy1 $ix2 $iy2 $index
    foreach net {q vr phi2_bar} {
        incr index
        pin $net m2 [expr {$right_end - $pin_length}] [expr {$track_y($net) - $h}] \
            $right_end [expr {$track_y($net) + $h}] $index
    }
    pin vdd m1 $vx1 $vy1 $vx2 $vy2 [incr index]
    pin vss m1 $sx1 $sy1 $sx2 $sy2 [incr index]
}
