# Transistor rows

# Fingers on one diffusion strip, gate pads up or down
proc tilsa::row {device w lseg series fingers x0 y0 side} {
    variable rule
    set column $rule(column)
    set gap $rule(series_gap)
    set c $rule(contact)
    set inset $rule(contact_inset)
    set overhang $rule(column_overhang)
    set enclosure $rule(pad_enclosure)
    set end $rule(pad_end_enclosure)
    set finger [expr {$series * $lseg + ($series - 1) * $gap}]
    set length [expr {$fingers * $finger + ($fingers + 1) * $column}]
    set y1 [expr {$y0 + $w}]

    rect [dict get $device diffusion] $x0 $y0 [expr {$x0 + $length}] $y1

    # Contact columns
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set cx [expr {$x0 + $i * ($finger + $column) + $column / 2.0}]
        lappend columns $cx
        rect li [expr {$cx - $c / 2.0}] [expr {$y0 - $overhang}] [expr {$cx + $c / 2.0}] [expr {$y1 + $overhang}]
        rect [dict get $device contact] [expr {$cx - $c / 2.0}] [expr {$y0 + $inset}] \
            [expr {$cx + $c / 2.0}] [expr {$y1 - $inset}]
    }

    # Gates with poly pads
    if {$side eq "up"} {
        set pad_y [expr {$y1 + $rule(gate_contact_gap) + $c / 2.0}]
    } else {
        set pad_y [expr {$y0 - $rule(gate_contact_gap) - $c / 2.0}]
    }
    set gates {}
    for {set f 0} {$f < $fingers} {incr f} {
        for {set s 0} {$s < $series} {incr s} {
            set gx [expr {$x0 + $column + $f * ($finger + $column) + $s * ($lseg + $gap)}]
            set gx2 [expr {$gx + $lseg}]
            set mx [expr {($gx + $gx2) / 2.0}]
            rect [dict get $device layer] $gx $y0 $gx2 $y1
            if {$side eq "up"} {
                rect poly $gx [expr {$y0 - $rule(endcap)}] $gx2 $y0
                rect poly $gx $y1 $gx2 [expr {$pad_y - $c / 2.0}]
            } else {
                rect poly $gx $y1 $gx2 [expr {$y1 + $rule(endcap)}]
                rect poly $gx [expr {$pad_y + $c / 2.0}] $gx2 $y0
            }
            set half [expr {max($lseg, $c + 2 * $enclosure) / 2.0}]
            rect poly [expr {$mx - $half}] [expr {$pad_y - $c / 2.0 - $end}] \
                [expr {$mx + $half}] [expr {$pad_y + $c / 2.0 + $end}]
            rect li [expr {$mx - $c / 2.0}] [expr {$pad_y - $c / 2.0 - $end}] \
                [expr {$mx + $c / 2.0}] [expr {$pad_y + $c / 2.0 + $end}]
            rect pc [expr {$mx - $c / 2.0}] [expr {$pad_y - $c / 2.0}] \
                [expr {$mx + $c / 2.0}] [expr {$pad_y + $c / 2.0}]
            lappend gates $mx
        }
    }
    dict create columns $columns gates $gates pad_y $pad_y x1 $x0 x2 [expr {$x0 + $length}] \
        y0 $y0 y1 $y1 length $length
}

# Row length before drawing
proc tilsa::row_length {lseg series fingers} {
    variable rule
    set finger [expr {$series * $lseg + ($series - 1) * $rule(series_gap)}]
    expr {$fingers * $finger + ($fingers + 1) * $rule(column)}
}
