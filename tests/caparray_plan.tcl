# Cap array placement tests, run by tclsh from the repository root

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tilsa tilsa.tcl]
source [file join $root tests checks.tcl]

proc pieces {counts} {
    set result {}
    foreach {piece key share top bottom} $tilsa::caparray_pieces {
        dict set result $piece [expr {[dict get $counts $key] / $share}]
    }
    return $result
}

# Every piece keeps its count and its centroid on the centre, no column holds more than two
# top plate nets, and spare sites touch the frame at the end of their column.
proc placement {name counts rows} {
    set plan [tilsa::caparray_plan [pieces $counts] $rows]
    set grid [dict get $plan grid]
    set width [dict get $plan columns]
    set found {}
    set east {}
    set north {}
    set problems {}
    for {set x 0} {$x < $width} {incr x} {
        set column [lindex $grid $x]
        set tops {}
        for {set y 0} {$y < $rows} {incr y} {
            set piece [lindex $column $y]
            set twin [lindex $grid [expr {$width - 1 - $x}] [expr {$rows - 1 - $y}]]
            if {$twin ne $piece} {
                lappend problems "($x, $y) holds $piece and its twin $twin"
            }
            dict incr found $piece
            dict incr east $piece [expr {2 * $x - ($width - 1)}]
            dict incr north $piece [expr {2 * $y - ($rows - 1)}]
            if {$piece eq "spare"} {
                set inward [expr {$x < $width / 2 ? [lrange $column $y end] : [lrange $column 0 $y]}]
                if {[lsearch -exact -not $inward spare] >= 0} {
                    lappend problems "spare site ($x, $y) is cut off from the frame"
                }
                continue
            }
            set top [lindex [dict get [dict get $plan nets] $piece] 0]
            if {$top ni $tops} {
                lappend tops $top
            }
        }
        if {[llength $tops] > 2} {
            lappend problems "column $x holds [llength $tops] top plate nets"
        }
    }
    dict for {piece count} [pieces $counts] {
        set placed [expr {[dict exists $found $piece] ? [dict get $found $piece] : 0}]
        if {$placed != $count} {
            lappend problems "$piece has $placed units, not $count"
        }
        if {$placed && ([dict get $east $piece] || [dict get $north $piece])} {
            lappend problems "$piece has its centroid off the centre"
        }
    }
    check $name [expr {![llength $problems]}] [join $problems "; "]
    return $plan
}

set block {cs 48 ca 192 cf 384 cs1 32 cs2 16 cf2 65}
set plan [placement "block sizes" $block 25]
check "block sizes width" [expr {[dict get $plan columns] == 31}] "[dict get $plan columns] columns"
placement "one C_F2 unit deleted" [dict replace $block cf2 64] 25
placement "block sizes in 21 rows" $block 21
placement "block sizes in 29 rows" $block 29
placement "larger sampling capacitors" [dict replace $block cs 56 cs1 36 cs2 20] 25

# The odd unit sits on the centre site
set grid [dict get $plan grid]
check "odd unit on the centre" [expr {[lindex $grid 15 12] eq "cf2"}] "centre holds [lindex $grid 15 12]"

# Refusals
foreach {name counts rows pattern} {
    "two odd pieces" {cs 48 ca 192 cf 384 cs1 32 cs2 18 cf2 65} 25 {parameters cf2, cs2 give 3 pieces}
    "even rows with an odd piece" {cs 48 ca 192 cf 384 cs1 32 cs2 16 cf2 65} 24 {rows = 24 is even}
    "centre column too tall" {cs 48 ca 192 cf 384 cs1 32 cs2 16 cf2 65} 67 {rows = 67 gives the centre column 33 sites}
} {
    set refused [catch {tilsa::caparray_plan [pieces $counts] $rows} message options]
    set ours [expr {$refused && [dict get $options -errorcode] eq {TILSA PARAMETER}}]
    check $name [expr {$ours && [string match *$pattern* $message]}] "got: $message"
}

puts "caparray plan: $passed passed, $failed failed"
exit [expr {$failed > 0}]
