# Common-centroid MIM capacitor array

# The modulator's capacitors are drawn from one cap_mim_m3_1 unit on a lattice, inside a ring
# of dummy units. The place of every unit follows from the counts. Columns are filled from the
# centre outward, and each unit on the left half has its twin at the point reflection through
# the centre, so every capacitor has its centroid at the centre. The one capacitor with an odd
# count keeps its odd unit on the centre site.
#
# Top plates leave to the north on metal 4 lanes over the columns and bottom plates to the
# south on metal 2 lanes between the columns, so a capacitor's two nets never run side by side.
# Units of a column that belong to one capacitor share a metal 3 bottom plate. The dummies and
# the spare sites at the ends of the outer columns sit on one metal 3 frame on vss, with their
# top plates shorted to it.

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
        ca       ca  1 vn       node_a
        cf       cf  1 feedback vs1
    }

    # Port order of the cell
    variable caparray_ports {vn node_a feedback vs1 plate0 plate1 plate2 plate3
        s1_top s1_high s1_low s2_top s2_high s2_low summing vs2 vss}

    # Bottom plates that leave to the north, because the net is also a top plate there
    variable caparray_north {node_a}

    # Array rules in um. Separate bottom plates need 1.34 um from a capm to any other metal 3
    # (capm.11 in Magic's rules), which sets the row pitch and the gap beside the lanes.
    variable caparray_rule
    array set caparray_rule {
        unrelated 1.34
        rim 0.14
        outer_rim 0.55
        contact 0.32
        contact_inset 0.08
        lane_pitch 0.64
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

    set plan [caparray_plan $counts [dict get $p rows]]
    draw_cell caparray $name [list caparray_draw $plan $unit]
}

# Unit places from the counts. The plan holds the active columns and rows, a grid of piece
# names (spare for a dummy on a spare site) and the lanes that each column needs.
proc tilsa::caparray_plan {counts rows} {
    variable caparray_pieces
    variable caparray_north

    # Odd piece on the centre site
    set odd {}
    dict for {piece count} $counts {
        if {$count % 2} {
            lappend odd $piece
        }
    }
    if {[llength $odd] > 1} {
        fail caparray "counts give [llength $odd] pieces with an odd count ([join $odd {, }]), and only one odd unit fits on the centre site"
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
    if {[catch {caparray_fill $remaining [dict keys $units] $first $sizes} fill]} {
        fail caparray "counts leave no fill of $rows rows with at most two top plate nets in a column\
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

    # Lanes of each column, in order of first use from the south
    set lanes {}
    set bottom_lanes 1
    foreach column $grid {
        set tops {}
        set bottoms {}
        foreach piece $column {
            if {$piece eq "spare"} {
                continue
            }
            lassign [dict get $nets $piece] top bottom
            if {$top ni $tops} {
                lappend tops $top
            }
            if {$bottom ni $bottoms} {
                lappend bottoms $bottom
            }
        }
        lappend lanes [list $tops $bottoms]
        set bottom_lanes [expr {max($bottom_lanes, [llength $bottoms])}]
    }

    dict create columns $width rows $rows grid $grid nets $nets lanes $lanes \
        bottom_lanes $bottom_lanes north $caparray_north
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

# Placement as text, a row a line from the north, for the documentation and the tests
proc tilsa::caparray_map {plan} {
    set grid [dict get $plan grid]
    set lines {}
    for {set y [expr {[dict get $plan rows] - 1}]} {$y >= 0} {incr y -1} {
        set line {}
        foreach column $grid {
            lappend line [lindex $column $y]
        }
        lappend lines $line
    }
    join $lines \n
}

proc tilsa::caparray_draw {plan unit} {
    variable caparray_rule
    variable caparray_ports
    array set r [array get caparray_rule]
    set width [dict get $plan columns]
    set rows [dict get $plan rows]
    set grid [dict get $plan grid]
    set nets [dict get $plan nets]
    set lanes [dict get $plan lanes]
    set north_nets [dict get $plan north]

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
            set bottom [expr {$low * $py + $centre - $h - 0.005}]
            set top [expr {$high * $py + $centre + $h + 0.005}]
            if {$low == -1} {
                caparray_cut via3 [expr {$x0 + $dummy_x}] $south_via $r(via3)
                caparray_cut m4 [expr {$x0 + $dummy_x}] $south_via [expr {$r(via3) + 0.01}]
                set bottom [expr {$south_via - $h}]
            }
            if {$high == $rows} {
                caparray_cut via3 [expr {$x0 + $dummy_x}] $north_via $r(via3)
                caparray_cut m4 [expr {$x0 + $dummy_x}] $north_via [expr {$r(via3) + 0.01}]
                set top [expr {$north_via + $h}]
            }
            rect m4 [expr {$x0 + $dummy_x - $h}] $bottom [expr {$x0 + $dummy_x + $h}] $top
        }
    }

    # Trunks in port order, top plates on metal 3 to the north and bottom plates on metal 1
    set tops {}
    set bottoms {}
    dict for {piece pair} $nets {
        lassign $pair top bottom
        if {$top ni $tops} {
            lappend tops $top
        }
        if {$bottom ni $bottoms} {
            lappend bottoms $bottom
        }
    }
    set trunk {}
    set y [expr {$rows * $py + $unit + $r(unrelated) + $r(trunk) / 2.0}]
    foreach net $caparray_ports {
        if {$net in $tops} {
            dict set trunk top $net $y
            set y [expr {$y + $r(trunk_pitch)}]
        }
    }
    set y [expr {$y + $r(trunk_gap)}]
    foreach net $caparray_ports {
        if {$net in $bottoms && $net in $north_nets} {
            dict set trunk bottom $net $y
            set y [expr {$y + $r(trunk_pitch)}]
        }
    }
    set y [expr {$south - $r(trunk_gap) - $r(trunk) / 2.0}]
    foreach net $caparray_ports {
        if {$net in $bottoms && $net ni $north_nets} {
            dict set trunk bottom $net $y
            set y [expr {$y - $r(trunk_pitch)}]
        }
    }

    # Active units, segment plates, tabs and lanes
    for {set x 0} {$x < $width} {incr x} {
        set x0 [expr {$x * $px}]
        lassign [lindex $lanes $x] column_tops column_bottoms
        set column [lindex $grid $x]
        set reach_top {}
        set reach_bottom {}
        foreach run [caparray_segments $column] {
            lassign $run piece low high
            if {$piece eq "spare"} {
                continue
            }
            lassign [dict get $nets $piece] top bottom

            # Units with their top contacts
            set cx [expr {$x0 + [lindex $slots [lsearch -exact $column_tops $top]]}]
            for {set y $low} {$y <= $high} {incr y} {
                set y0 [expr {$y * $py}]
                rect mimcap $x0 $y0 [expr {$x0 + $unit}] [expr {$y0 + $unit}]
                caparray_cut mimcc $cx [expr {$y0 + $centre}] $r(contact)
                caparray_extend reach_top $top [expr {$y0 + $centre - $h - 0.005}]
            }

            # Shared bottom plate and its tab at the end toward the trunk
            rect m3 [expr {$x0 - $r(rim)}] [expr {$low * $py - $r(rim)}] \
                [expr {$x0 + $unit + $r(rim)}] [expr {$high * $py + $unit + $r(rim)}]
            lassign [caparray_lane $x0 $unit [lsearch -exact $column_bottoms $bottom] \
                [llength $column_bottoms]] cx side
            set tab_y [expr {($bottom in $north_nets ? $high : $low) * $py + $centre}]
            set edge [expr {$side > 0 ? $x0 + $unit + $r(rim) : $x0 - $r(rim)}]
            set end [expr {$cx + $side * ($r(bottom_lane) / 2.0 + $r(tab_enclosure))}]
            rect m3 [expr {min($edge, $end)}] [expr {$tab_y - $r(tab) / 2.0}] \
                [expr {max($edge, $end)}] [expr {$tab_y + $r(tab) / 2.0}]
            caparray_cut via2 $cx $tab_y $r(via2)
            caparray_extend reach_bottom $bottom $tab_y
        }

        # Top lanes to their trunks
        dict for {net far} $reach_top {
            set cx [expr {$x0 + [lindex $slots [lsearch -exact $column_tops $net]]}]
            set ty [dict get $trunk top $net]
            rect m4 [expr {$cx - $h}] [tcl::mathfunc::min {*}$far] [expr {$cx + $h}] [expr {$ty + $h + 0.005}]
            caparray_cut via3 $cx $ty $r(via3)
            rect m4 [expr {$cx - $h - 0.005}] [expr {$ty - $h - 0.005}] \
                [expr {$cx + $h + 0.005}] [expr {$ty + $h + 0.005}]
        }

        # Bottom lanes to their trunks
        dict for {net ends} $reach_bottom {
            set cx [lindex [caparray_lane $x0 $unit [lsearch -exact $column_bottoms $net] \
                [llength $column_bottoms]] 0]
            set ty [dict get $trunk bottom $net]
            set end_margin [expr {$r(via2) / 2.0 + 0.1}]
            if {$net in $north_nets} {
                set from [expr {[tcl::mathfunc::min {*}$ends] - $end_margin}]
            } else {
                set from [expr {[tcl::mathfunc::max {*}$ends] + $end_margin}]
            }
            set to [expr {$ty + ($net in $north_nets ? 1 : -1) * ($r(trunk) / 2.0 + 0.05)}]
            rect m2 [expr {$cx - $r(bottom_lane) / 2.0}] [expr {min($from, $to)}] \
                [expr {$cx + $r(bottom_lane) / 2.0}] [expr {max($from, $to)}]
            caparray_cut via1 $cx $ty 0.26
        }
    }

    # Trunks, port pins at the west end
    set trunk_west [expr {$west - 1.0}]
    set trunk_east [expr {$east + 1.0}]
    set t [expr {$r(trunk) / 2.0}]
    set index 0
    foreach net $caparray_ports {
        incr index
        if {$net eq "vss"} {
            pin vss m3 $west $south [expr {$west + 0.5}] [expr {$south + 0.5}] $index
            continue
        }
        foreach side {top bottom} layer {m3 m1} {
            if {![dict exists $trunk $side $net]} {
                continue
            }
            set ty [dict get $trunk $side $net]
            rect $layer $trunk_west [expr {$ty - $t}] $trunk_east [expr {$ty + $t}]
        }
        set side [expr {[dict exists $trunk top $net] ? "top" : "bottom"}]
        set layer [expr {$side eq "top" ? "m3" : "m1"}]
        set ty [dict get $trunk $side $net]
        pin $net $layer $trunk_west [expr {$ty - $t}] [expr {$trunk_west + 0.5}] [expr {$ty + $t}] $index
    }

    # Nets that are a top plate and a bottom plate join east of the array
    foreach net $north_nets {
        if {![dict exists $trunk top $net] || ![dict exists $trunk bottom $net]} {
            continue
        }
        set jx [expr {$trunk_east - 0.3}]
        set from [dict get $trunk top $net]
        set to [dict get $trunk bottom $net]
        rect m2 [expr {$jx - 0.14}] [expr {$from - 0.19}] [expr {$jx + 0.14}] [expr {$to + 0.19}]
        caparray_cut via2 $jx $from $r(via2)
        caparray_cut m3 $jx $from 0.34
        caparray_cut via1 $jx $to 0.26
    }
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

proc tilsa::caparray_extend {name key value} {
    upvar $name reach
    dict lappend reach $key $value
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

# Runs of one piece in a column, as piece, first row and last row
proc tilsa::caparray_segments {column} {
    set segments {}
    set low 0
    for {set y 1} {$y <= [llength $column]} {incr y} {
        if {$y == [llength $column] || [lindex $column $y] ne [lindex $column $low]} {
            lappend segments [list [lindex $column $low] $low [expr {$y - 1}]]
            set low $y
        }
    }
    return $segments
}
