# Common-centroid MIM capacitor array

# The modulator's capacitors are drawn from one cap_mim_m3_1 unit on a lattice, inside a ring
# of dummy units. The place of every unit follows from the counts. Columns are filled from the
# centre outward, and each unit on the left half has its twin at the point reflection through
# the centre, so every capacitor has its centroid at the centre. The one capacitor with an odd
# count keeps its odd unit on the centre site.
#
# Top plates leave to the north on metal 4 lanes over the columns and bottom plates to the
# south on metal 2 lanes between the columns, so the two nets of a capacitor leave on different
# layers and sides. Every unit has its own metal 3 plate and its own lane over it. The dummies
# and the spare sites at the ends of the outer columns sit on one metal 3 frame on vss, with
# their top plates shorted to it, inside a substrate tap ring.

namespace eval tilsa {
    # Pieces in the order they are filled from the centre: count key, share of the count,
    # top plate net and bottom plate net
    variable caparray_pieces {
        cf2      cf2 1 summing  vs2
        cs2_high cs2 2 s2_top   s2_high
        cs2_low  cs2 2 s2_top   s2_low
        cs1_high cs1 2 s1_top   s1_high
        cs1_low  cs1 2 s1_top   s1_low
        plate0   cs  4 node_a   plate0
        plate1   cs  4 node_a   plate1
        plate2   cs  4 node_a   plate2
        plate3   cs  4 node_a   plate3
        ca       ca  1 node_a   vn
        cf       cf  1 feedback vs1
    }

    # Port order of the cell
    variable caparray_ports {vn node_a feedback vs1 plate0 plate1 plate2 plate3
        s1_top s1_high s1_low s2_top s2_high s2_low summing vs2 vss}

    # Array rules in um. Separate bottom plates need 1.34 um from a capm to any other metal 3
    # (capm.11 in Magic's rules), which sets the row pitch and the gap beside the lanes.
    variable caparray_rule
    array set caparray_rule {
        unrelated 1.34
        rim 0.14
        outer_rim 0.55
        contact 0.32
        contact_inset 0.08
        lane 0.34
        lane_pitch 0.64
        lane_space 0.3
        bottom_lane 0.28
        bottom_lane_pitch 0.42
        tab 0.40
        tab_enclosure 0.03
        via2 0.28
        via3 0.32
        trunk 0.32
        trunk_pitch 0.64
        trunk_gap 0.5
    }
}

proc tilsa::caparray {name {params {}}} {
    lassign [caparray_parameters $params] unit plan
    draw_cell caparray $name [list caparray_draw $plan $unit]
}

# Unit side and placement from the parameters
proc tilsa::caparray_parameters {params} {
    variable caparray_pieces
    set defaults {unit 2.33 rows 25 cs 48 ca 192 cf 384 cs1 32 cs2 16 cf2 65}
    set p [parameters caparray $defaults $params {unit}]
    set unit [dict get $p unit]
    if {$unit < 2.0 - 1e-9 || $unit > 20 + 1e-9} {
        fail caparray "parameter unit = $unit um is outside 2 to 20 um, the sides that the lanes and capm.6 allow"
    }
    if {abs([grid $unit] - $unit) > 1e-9} {
        fail caparray "parameter unit = $unit um is off the 0.005 um grid"
    }
    whole caparray rows [dict get $p rows] 3 101

    # Units of each piece
    set counts {}
    foreach {piece key share top bottom} $caparray_pieces {
        set count [dict get $p $key]
        whole caparray $key $count $share 10000
        if {$count % $share} {
            fail caparray "parameter $key = $count does not split into $share equal pieces"
        }
        dict set counts $piece [expr {$count / $share}]
    }
    list $unit [caparray_plan $counts [dict get $p rows]]
}

# Unit places from the counts. The plan holds the active columns and rows, a grid of piece
# names (spare for a dummy on a spare site) and the bottom plate lanes that each column needs.
proc tilsa::caparray_plan {counts rows} {
    variable caparray_pieces

    # Odd piece on the centre site
    set odd {}
    set keys {}
    foreach {piece key share top bottom} $caparray_pieces {
        if {[dict get $counts $piece] % 2} {
            lappend odd $piece
            if {$key ni $keys} {
                lappend keys $key
            }
        }
    }
    if {[llength $odd] > 1} {
        fail caparray "parameters [join $keys {, }] give [llength $odd] pieces with an odd count ([join $odd {, }]), and only one odd unit fits on the centre site"
    }
    if {[llength $odd] && $rows % 2 == 0} {
        fail caparray "parameter rows = $rows is even, so there is no centre site for the odd unit of [lindex $odd 0]"
    }

    # Units of the left half by top plate net, in fill order
    set nets {}
    set units {}
    set first {}
    foreach {piece key share top bottom} $caparray_pieces {
        dict set nets $piece [list $top $bottom]
        dict lappend units $top {*}[lrepeat [expr {[dict get $counts $piece] / 2}] $piece]
        if {$piece in $odd} {
            set first $top
        }
    }
    set remaining [dict map {top list} $units {llength $list}]

    # Columns with at most two top plate nets each, the centre's lower half first
    set centre [llength $odd]
    set sizes {}
    if {$centre} {
        lappend sizes [expr {$rows / 2}]
    }
    set total [tcl::mathop::+ {*}[dict values $remaining]]
    set filled [expr {$centre ? $rows / 2 : 0}]
    while {$filled < $total} {
        lappend sizes $rows
        incr filled $rows
    }
    if {$centre && [dict get $remaining $first] < $rows / 2} {
        fail caparray "parameter rows = $rows gives the centre column [expr {$rows / 2}] sites in its lower half, and $first, which it holds alone, has [dict get $remaining $first] pairs of units"
    }
    if {[catch {caparray_fill $remaining [dict keys $units] $first $sizes} fill]} {
        fail caparray "parameter rows = $rows leaves no fill with at most two top plate nets in a column\
            and no spare site inside the array ($fill)"
    }

    # Grid, with each left unit's twin at the point reflection
    set columns [expr {[llength $sizes] - $centre}]
    set width [expr {2 * $columns + $centre}]
    set grid [lrepeat $width [lrepeat $rows spare]]
    set next [dict map {top list} $units {expr 0}]
    set slot 0
    foreach parts $fill {
        set x [expr {$columns - $slot - 1 + $centre}]
        if {$centre && $slot == 0} {
            set x $columns
        }
        set y 0
        foreach {top count} $parts {
            for {set i 0} {$i < $count} {incr i} {
                set piece [lindex [dict get $units $top] [dict get $next $top]]
                dict incr next $top
                lset grid $x $y $piece
                lset grid [expr {$width - 1 - $x}] [expr {$rows - 1 - $y}] $piece
                incr y
            }
        }
        incr slot
    }
    if {$centre} {
        lset grid $columns [expr {$rows / 2}] [lindex $odd 0]
    }

    # Bottom plate lanes of each column, in order of first use from the south
    set lanes {}
    set bottom_lanes 1
    foreach column $grid {
        set bottoms {}
        foreach piece $column {
            if {$piece eq "spare"} {
                continue
            }
            set bottom [lindex [dict get $nets $piece] 1]
            if {$bottom ni $bottoms} {
                lappend bottoms $bottom
            }
        }
        lappend lanes $bottoms
        set bottom_lanes [expr {max($bottom_lanes, [llength $bottoms])}]
    }

    dict create columns $width rows $rows grid $grid nets $nets lanes $lanes \
        bottom_lanes $bottom_lanes
}

# Fill of the left half's columns, each a list of top plate nets and unit counts from the
# south. A column holds at most two nets, since two metal 4 lanes and the dummies' strip fill
# the width of a unit. The search tries the nets in fill order and backs out of a column that
# would need a third net. Spares are allowed only after the last unit, at the top of the
# outermost column, where they join the frame.
proc tilsa::caparray_fill {remaining order carry sizes} {
    if {![llength $sizes]} {
        if {[tcl::mathop::+ {*}[dict values $remaining]]} {
            error "units left over"
        }
        return {}
    }
    set size [lindex $sizes 0]
    set parts {}
    if {$carry ne "" && [dict get $remaining $carry]} {
        set take [expr {min([dict get $remaining $carry], $size)}]
        dict incr remaining $carry -$take
        lappend parts $carry $take
    }
    return [caparray_column $remaining $order $parts $size [lrange $sizes 1 end]]
}

proc tilsa::caparray_column {remaining order parts size rest} {
    set used [tcl::mathop::+ 0 {*}[dict values $parts]]
    set space [expr {$size - $used}]
    set left [tcl::mathop::+ {*}[dict values $remaining]]
    if {$space == 0} {
        set carry [lindex $parts end-1]
        return [list $parts {*}[caparray_fill $remaining $order $carry $rest]]
    }
    if {$left == 0} {
        if {[llength $rest]} {
            error "spare sites inside the array"
        }
        return [list $parts]
    }
    if {[llength $parts] >= 4} {
        error "a third top plate net in a column"
    }
    foreach top $order {
        if {[dict exists $parts $top] || [dict get $remaining $top] == 0} {
            continue
        }
        set take [expr {min([dict get $remaining $top], $space)}]
        set trial $remaining
        dict incr trial $top -$take
        if {![catch {caparray_column $trial $order [list {*}$parts $top $take] $size $rest} fill]} {
            return $fill
        }
    }
    error "a third top plate net in a column"
}

# Placement as text, a site a character and a row a line from the north, for the note
# "Primitives". The ring is left out.
proc tilsa::caparray_map {params} {
    set plan [lindex [caparray_parameters $params] 1]
    set letters {cf2 X cs2_high H cs2_low L cs1_high h cs1_low l plate0 0 plate1 1 plate2 2
        plate3 3 ca A cf F spare .}
    set grid [dict get $plan grid]
    set lines {}
    for {set y [expr {[dict get $plan rows] - 1}]} {$y >= 0} {incr y -1} {
        set line {}
        foreach column $grid {
            append line [dict get $letters [lindex $column $y]]
        }
        lappend lines $line
    }
    join $lines \n
}

proc tilsa::caparray_draw {plan unit} {
    variable caparray_rule
    variable caparray_ports
    variable rule
    array set r [array get caparray_rule]
    set width [dict get $plan columns]
    set rows [dict get $plan rows]
    set grid [dict get $plan grid]
    set nets [dict get $plan nets]
    set lanes [dict get $plan lanes]

    # Pitches
    # A column's bottom lanes lie on both sides of it, the first half to the east. The tab to a
    # column's outermost lane must stay the unrelated spacing from the next column's capm.
    set most [dict get $plan bottom_lanes]
    set east_lanes [expr {($most + 1) / 2}]
    set west_lanes [expr {$most / 2}]
    set reach [expr {$r(rim) + ($east_lanes - 1) * $r(bottom_lane_pitch) + $r(bottom_lane) \
        + $r(tab_enclosure)}]
    set lanes_across [expr {2 * $r(rim) + ($east_lanes + $west_lanes) * $r(bottom_lane_pitch) \
        - $r(bottom_lane_pitch) + $r(bottom_lane)}]
    set px [grid [expr {$unit + max($reach + $r(unrelated), $lanes_across)}]]
    set py [grid [expr {$unit + $r(rim) + $r(unrelated)}]]
    set h [expr {$r(contact) / 2.0}]
    set lane [expr {$r(lane) / 2.0}]
    set centre [expr {$unit / 2.0}]
    set dummy_x [expr {$unit - $r(contact_inset) - $h}]
    set slots [list [expr {$r(contact_inset) + $h}] [expr {$r(contact_inset) + $h + $r(lane_pitch)}]]

    # Frame edges
    set west [expr {-$px - $r(rim)}]
    set east [expr {$width * $px + $unit + $r(rim)}]
    set south [expr {-$py - $r(outer_rim)}]
    set north [expr {$rows * $py + $unit + $r(outer_rim)}]
    set north_via [expr {$rows * $py + $unit + $r(rim) + $h}]
    set south_via [expr {-$py - $r(rim) - $h}]

    # Ring and spare dummies on the frame
    rect m3 $west $south $east [expr {-$py + $unit + $r(rim)}]
    rect m3 $west [expr {$rows * $py - $r(rim)}] $east $north
    rect m3 $west $south [expr {-$px + $unit + $r(rim)}] $north
    rect m3 [expr {$width * $px - $r(rim)}] $south $east $north
    for {set x -1} {$x <= $width} {incr x} {
        set x0 [expr {$x * $px}]
        set dummies {}
        for {set y -1} {$y <= $rows} {incr y} {
            if {$y < 0 || $y == $rows || $x < 0 || $x == $width || [lindex $grid $x $y] eq "spare"} {
                lappend dummies $y
            }
        }
        foreach y $dummies {
            set y0 [expr {$y * $py}]
            rect mimcap $x0 $y0 [expr {$x0 + $unit}] [expr {$y0 + $unit}]
            caparray_cut mimcc [expr {$x0 + $dummy_x}] [expr {$y0 + $centre}] $r(contact)
            if {$x < 0 || $x == $width || $y < 0 || $y == $rows} {
                continue
            }

            # Spare site joined to the next dummy toward the ring
            rect m3 [expr {$x0 - $r(rim)}] [expr {$y0 - $r(rim)}] [expr {$x0 + $unit + $r(rim)}] \
                [expr {$y0 + $unit + $r(rim)}]
            if {[expr {$y + 1}] in $dummies} {
                rect m3 [expr {$x0 - $r(rim)}] [expr {$y0 + $unit}] [expr {$x0 + $unit + $r(rim)}] \
                    [expr {$y0 + $py}]
            }
            if {[expr {$y - 1}] in $dummies} {
                rect m3 [expr {$x0 - $r(rim)}] [expr {$y0 - $py + $unit}] [expr {$x0 + $unit + $r(rim)}] \
                    [expr {$y0}]
            }
        }

        # Short of each dummy group to the frame
        foreach group [caparray_runs $dummies] {
            set low [lindex $group 0]
            set high [lindex $group end]
            set bottom [expr {$low * $py + $centre - $lane}]
            set top [expr {$high * $py + $centre + $lane}]
            if {$low == -1} {
                caparray_cut via3 [expr {$x0 + $dummy_x}] $south_via $r(via3)
                caparray_cut m4 [expr {$x0 + $dummy_x}] $south_via [expr {2 * $lane}]
                set bottom [expr {$south_via - $h}]
            }
            if {$high == $rows} {
                caparray_cut via3 [expr {$x0 + $dummy_x}] $north_via $r(via3)
                caparray_cut m4 [expr {$x0 + $dummy_x}] $north_via [expr {2 * $lane}]
                set top [expr {$north_via + $h}]
            }
            rect m4 [expr {$x0 + $dummy_x - $lane}] $bottom [expr {$x0 + $dummy_x + $lane}] $top
        }
    }

    # Trunks, top plates on metal 3 to the north and bottom plates on metal 1 to the south
    set tops {}
    set bottoms {}
    dict for {piece pair} $nets {
        lassign $pair top bottom
        lappend tops $top
        lappend bottoms $bottom
    }
    set trunk {}
    set y [expr {$rows * $py + $unit + $r(unrelated) + $r(trunk) / 2.0}]
    foreach net $caparray_ports {
        if {$net in $tops} {
            dict set trunk $net $y
            set y [expr {$y + $r(trunk_pitch)}]
        }
    }
    set y [expr {$south - $r(trunk_gap) - $r(trunk) / 2.0}]
    foreach net $caparray_ports {
        if {$net in $bottoms} {
            dict set trunk $net $y
            set y [expr {$y - $r(trunk_pitch)}]
        }
    }

    # Active units, each on its own bottom plate with a tab to its lane
    for {set x 0} {$x < $width} {incr x} {
        set x0 [expr {$x * $px}]
        set column_bottoms [lindex $lanes $x]
        set reach {}
        set column [lindex $grid $x]
        for {set y 0} {$y < $rows} {incr y} {
            set piece [lindex $column $y]
            if {$piece eq "spare"} {
                continue
            }
            lassign [dict get $nets $piece] top bottom
            set y0 [expr {$y * $py}]
            rect mimcap $x0 $y0 [expr {$x0 + $unit}] [expr {$y0 + $unit}]
            caparray_cut mimcc [expr {$x0 + [lindex $slots 0]}] [expr {$y0 + $centre}] $r(contact)
            rect m3 [expr {$x0 - $r(rim)}] [expr {$y0 - $r(rim)}] [expr {$x0 + $unit + $r(rim)}] \
                [expr {$y0 + $unit + $r(rim)}]
            lassign [caparray_lane $x0 $unit [lsearch -exact $column_bottoms $bottom] \
                [llength $column_bottoms]] cx side
            set ty [expr {$y0 + $centre}]
            set edge [expr {$side > 0 ? $x0 + $unit + $r(rim) : $x0 - $r(rim)}]
            set end [expr {$cx + $side * ($r(bottom_lane) / 2.0 + $r(tab_enclosure))}]
            rect m3 [expr {min($edge, $end)}] [expr {$ty - $r(tab) / 2.0}] \
                [expr {max($edge, $end)}] [expr {$ty + $r(tab) / 2.0}]
            caparray_cut via2 $cx $ty $r(via2)
            dict lappend reach [list top $top] $y
            dict lappend reach [list bottom $bottom] $y
        }

        # Top lanes
        # Every unit has its own lane over its whole plate in the first slot. A lane that goes
        # on past the units of the column's other net moves to the second slot in the gap
        # before them, so that every unit sees its own lane alike.
        set last_row -1
        for {set y 0} {$y < $rows} {incr y} {
            if {[lindex $column $y] ne "spare"} {
                set last_row $y
            }
        }
        set screen_top [expr {$last_row * $py + $unit + $r(rim)}]
        dict for {key used} $reach {
            lassign $key kind net
            set low [tcl::mathfunc::min {*}$used]
            set high [tcl::mathfunc::max {*}$used]
            set ty [dict get $trunk $net]
            if {$kind eq "top"} {
                set cx [expr {$x0 + [lindex $slots 0]}]
                set start [expr {$low * $py - $r(rim) - 0.005}]
                if {$high < $last_row} {
                    set screen_top [expr {$high * $py + $unit + $r(rim)}]
                    set jog [expr {$screen_top + $r(lane_space) + $lane}]
                    rect m4 [expr {$cx - $lane}] $start [expr {$cx + $lane}] [expr {$jog + $lane}]
                    set cx [expr {$x0 + [lindex $slots 1]}]
                    rect m4 [expr {$x0 + [lindex $slots 0] - $lane}] [expr {$jog - $lane}] [expr {$cx + $lane}] \
                        [expr {$jog + $lane}]
                    set start [expr {$jog - $lane}]
                }
                rect m4 [expr {$cx - $lane}] $start [expr {$cx + $lane}] [expr {$ty + $lane}]
                caparray_cut via3 $cx $ty $r(via3)
                caparray_cut m4 $cx $ty [expr {2 * $lane}]
            } else {
                set cx [lindex [caparray_lane $x0 $unit [lsearch -exact $column_bottoms $net] \
                    [llength $column_bottoms]] 0]
                set from [expr {$high * $py + $centre + $r(via2) / 2.0 + 0.1}]
                set to [expr {$ty - $r(trunk) / 2.0 - 0.05}]
                rect m2 [expr {$cx - $r(bottom_lane) / 2.0}] $to [expr {$cx + $r(bottom_lane) / 2.0}] $from
                caparray_cut via1 $cx $ty 0.26
            }
        }

        # Screen in the second slot over every unit that no passing lane covers, tied to the
        # frame at the south end. A lane beside a unit's own lane lowers that lane's extracted
        # coupling to its plate, so every unit gets one.
        set cx [expr {$x0 + [lindex $slots 1]}]
        rect m4 [expr {$cx - $lane}] [expr {$south_via - $lane}] [expr {$cx + $lane}] $screen_top
        caparray_cut via3 $cx $south_via $r(via3)
        caparray_cut m4 $cx $south_via [expr {2 * $lane}]
    }

    # Trunks with their pins at the west end
    set t [expr {$r(trunk) / 2.0}]
    set pin_x [expr {$west - 1.5}]
    set index 0
    foreach net $caparray_ports {
        incr index
        if {$net eq "vss"} {
            pin vss m3 $west $south [expr {$west + 0.5}] [expr {$south + 0.5}] $index
            continue
        }
        set ty [dict get $trunk $net]
        set layer [expr {$net in $tops ? "m3" : "m1"}]
        rect $layer $pin_x [expr {$ty - $t}] [expr {$east + 0.5}] [expr {$ty + $t}]
        pin $net $layer $pin_x [expr {$ty - $t}] [expr {$pin_x + 0.5}] [expr {$ty + $t}] $index
    }

    # Substrate tap ring on vss, joined to the frame on metal 2 between two ring units
    set ys [dict values $trunk]
    set ring_box [list [expr {$pin_x - 1.0}] [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] \
        [expr {$east + 1.5}] [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]]
    set rail [ring_paint $ring_box p $rule(ring_width) left]
    set link_y [expr {($rows / 2) * $py + $unit + ($py - $unit) / 2.0}]
    set link_x [expr {-$px + $centre}]
    set rail_x [expr {([lindex $rail 0] + [lindex $rail 2]) / 2.0}]
    caparray_cut via1 $rail_x $link_y 0.26
    rect m2 [expr {$rail_x - 0.16}] [expr {$link_y - 0.14}] [expr {$link_x + 0.2}] [expr {$link_y + 0.14}]
    caparray_cut via2 $link_x $link_y $r(via2)
}

# Centre and side (1 east, -1 west) of a column's bottom lane
proc tilsa::caparray_lane {x0 unit index count} {
    variable caparray_rule
    array set r [array get caparray_rule]
    set east [expr {($count + 1) / 2}]
    if {$index < $east} {
        return [list [expr {$x0 + $unit + $r(rim) + $index * $r(bottom_lane_pitch) + $r(bottom_lane) / 2.0}] 1]
    }
    set j [expr {$index - $east}]
    list [expr {$x0 - $r(rim) - $j * $r(bottom_lane_pitch) - $r(bottom_lane) / 2.0}] -1
}

# Square contact of the given type
proc tilsa::caparray_cut {type x y size} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Runs of consecutive numbers
proc tilsa::caparray_runs {values} {
    set runs {}
    set run {}
    foreach value $values {
        if {[llength $run] && $value != [lindex $run end] + 1} {
            lappend runs $run
            set run {}
        }
        lappend run $value
    }
    if {[llength $run]} {
        lappend runs $run
    }
    return $runs
}
