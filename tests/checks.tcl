# Checks shared by the sizing tests

set passed 0
set failed 0

proc check {name good detail} {
    if {$good} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

# Refusal with our error code
proc refused {name script pattern} {
    set refused [catch {uplevel #0 $script} message options]
    set ours [expr {$refused && [dict get $options -errorcode] eq "SIZING"}]
    if {!$refused} {
        set message "accepted"
    }
    check $name [expr {$ours && [regexp -- $pattern $message]}] \
        "expected a refusal matching '$pattern', got: $message"
}

# Result of an accepted script
proc accepted {name script} {
    if {[catch {uplevel #0 $script} result]} {
        check $name 0 "refused: $result"
        return ""
    }
    check $name 1 ""
    return $result
}

proc close_to {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}
}
