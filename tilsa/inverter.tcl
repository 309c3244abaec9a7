# Long-channel inverter

# A dummy finger has a contact between its series devices, so that each of them is shorted
# to its rail and LVS drops it. The input and output buses run in the channel between the
# two rings, so that vertical metal 1 and metal 2 can cross both.
proc tilsa::inverter {name {params {}}} {
    variable rule

    # The default l is the shortest gate that draws DRC-clean, since a shorter one puts the
    # gate's metal 1 too close to the drain's.
    set defaults {w 0.42 l 0.59 pfingers 1 series 1 dummies 0
        nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt}
    set p [parameters inverter $defaults $params {w l}]
    dict with p {}
    set ndevice [device inverter nfet $nfet n]
    set pdevice [device inverter pfet $pfet p]
    variable series_max
    whole inverter series $series 1 $series_max
    whole inverter pfingers $pfingers 1 16
    whole inverter dummies $dummies 0 1
    check_size inverter w l $w $l $series $ndevice
    check_size inverter w l $w $l $series $pdevice
    set lseg [expr {double($l) / $series}]
    if {$series > 1 && $lseg < $rule(gate_pad)} {
        fail inverter "parameter l = $l um gives series devices under $rule(gate_pad) um, too short for separate gate pads"
    }

    draw_cell inverter $name [list inverter_draw $w $lseg $series $pfingers $dummies $ndevice $pdevice]
}

proc tilsa::inverter_draw {w lseg series pfingers dummies ndevice pdevice} {
    variable rule
    set space $rule(diffusion_space)
    set margin $rule(ring_margin)
    set rw $rule(ring_width)
    set track 0.6
    set bus_pitch 0.8
    set via_offset 0.25
    set column_inset 0.1
    set pin_length 0.5

    # Horizontal plan
    set dummy [row_length $lseg 1 $series]
    set nlength [row_length $lseg $series 1]
    set plength [row_length $lseg $series $pfingers]
    set left [expr {$dummies ? $dummy + $space : 0}]
    set width [expr {$left * 2 + $plength}]
    set nx [expr {$left + ($plength - $nlength) / 2.0}]
    set px $left

    # Vertical plan
    set pad [expr {$rule(gate_contact_gap) + $rule(contact)}]
    set nlow [expr {-$pad - $margin}]
    set ntop [expr {$w + $pad + $track}]
    set out_y [expr {$ntop + $rw + $track}]
    set in_y [expr {$out_y + $bus_pitch}]
    set pbottom [expr {$in_y + $track + $rw + 2 * $rule(well_margin)}]
    set py [expr {$pbottom + $pad + $track}]
    set ptop [expr {$py + $w + $pad + $margin}]
    set via_ny [expr {$w + $pad + $via_offset}]
    set via_py [expr {$py - $pad - $via_offset}]

    # n row, dummies and ring
    set n [row $ndevice $w $lseg $series 1 $nx 0 up]
    if {$dummies} {
        foreach x [list [expr {$nx - $space - $dummy}] [expr {$nx + $nlength + $space}]] {
            set d [row $ndevice $w $lseg 1 $series $x 0 down]
            foreach cx [dict get $d columns] {
                wire li $cx $column_inset $cx $nlow
            }
            foreach gx [dict get $d gates] {
                wire li $gx [dict get $d pad_y] $gx $nlow
            }
        }
    }
    lassign [dict get $n columns] source drain
    wire li $source $column_inset $source $nlow
    wire li $drain $column_inset $drain $via_ny
    via mcon $drain $via_ny
    wire m1 $drain $via_ny $drain $out_y
    via via1 $drain $out_y
    foreach gx [dict get $n gates] {
        wire li $gx [dict get $n pad_y] $gx $via_ny
        via mcon $gx $via_ny
        wire m1 $gx $via_ny $gx $in_y
    }
    set vss [ring_paint [list -$margin $nlow [expr {$width + $margin}] $ntop] p $rw bottom]

    # p row, dummies and ring
    set prow [row $pdevice $w $lseg $series $pfingers $px $py down]
    if {$dummies} {
        foreach x [list 0 [expr {$width - $dummy}]] {
            set d [row $pdevice $w $lseg 1 $series $x $py up]
            foreach cx [dict get $d columns] {
                wire li $cx [expr {$py + $w - $column_inset}] $cx $ptop
            }
            foreach gx [dict get $d gates] {
                wire li $gx [dict get $d pad_y] $gx $ptop
            }
        }
    }
    set i 0
    foreach cx [dict get $prow columns] {
        if {$i % 2 == 0} {
            wire li $cx [expr {$py + $w - $column_inset}] $cx $ptop
        } else {
            wire li $cx [expr {$py + $column_inset}] $cx $via_py
            via mcon $cx $via_py
            via via1 $cx $via_py
            wire m2 $cx $via_py $cx $out_y
        }
        incr i
    }
    foreach gx [dict get $prow gates] {
        wire li $gx [dict get $prow pad_y] $gx $via_py
        via mcon $gx $via_py
        wire m1 $gx $via_py $gx $in_y
    }
    set vdd [ring_paint [list -$margin $pbottom [expr {$width + $margin}] $ptop] n $rw top]

    # Buses and ports
    set gates [concat [dict get $n gates] [dict get $prow gates]]
    set drains [concat $drain [lmap {s d} [dict get $prow columns] {if {$d eq ""} continue; set d}]]
    set in_x1 [tcl::mathfunc::min {*}$gates]
    set in_x2 [tcl::mathfunc::max {*}$gates]
    set out_x1 [tcl::mathfunc::min {*}$drains]
    set out_x2 [tcl::mathfunc::max {*}$drains]
    wire m1 $in_x1 $in_y $in_x2 $in_y
    wire m2 $out_x1 $out_y $out_x2 $out_y
    set h [expr {$rule(m1) / 2.0}]
    pin in m1 $in_x1 [expr {$in_y - $h}] [expr {$in_x1 + $pin_length}] [expr {$in_y + $h}] 1
    pin out m2 $out_x1 [expr {$out_y - $h}] [expr {$out_x1 + $pin_length}] [expr {$out_y + $h}] 2
    pin vdd m1 {*}$vdd 3
    pin vss m1 {*}$vss 4
}
