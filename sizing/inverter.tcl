# Figures of the block's inverter cell at the sizing corners
#
# ngspice finds the cell's trip point at each corner and takes its current, gm, g_ds and small-signal
# capacitances there, with the large-signal transfer that the settling study scales. The figures
# go to corners.txt with the block's capacitor counts and copies, for the settling study and the report.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval sizing::inverter {
    variable frequency 1
    variable capacitor_keys {unit_ff cs ca cf cs1 cs2 cf2}
    variable inverter_names {i0 i1 i2 j1}
    variable operating {trip_v idd_na gm_s gds_s cin_f cout_f}
    variable keys {trip_v idd_na gm_s gds_s a0_db gm_over_id cin_f cout_f transfer_gm_s}

    # The transfer's slope at zero error must agree with the AC gm within this ratio
    variable gm_ratio 1.05
}

proc sizing::inverter::corner_fail {corner log message} {
    regsub {^sizing: } $message {} message
    sizing::fail "$corner: $message, see $log"
}

# Capacitor counts and the unit's capacitance
proc sizing::inverter::capacitors {sizes} {
    variable capacitor_keys
    set counts {}
    foreach key $capacitor_keys {
        set value [sizing::size $sizes capacitors $key]
        if {![sizing::number $value] || $value <= 0} {
            sizing::fail "$sizes gives capacitors $key = '$value', not a positive number"
        }
        dict set counts $key $value
    }
    return $counts
}

# Copies of the inverter cell in I0, I1, I2 and J1
proc sizing::inverter::copies {sizes} {
    variable inverter_names
    set copies {}
    foreach name $inverter_names {
        set value [sizing::size $sizes inverters $name]
        if {![string is integer -strict $value] || $value < 1} {
            sizing::fail "$sizes gives inverters $name = '$value', not a whole number of at least 1"
        }
        dict set copies $name $value
    }
    return $copies
}

# Trip point, supply current, small-signal figures and the transfer
# Xdut takes the trip point search and the current. Xgm holds its output and takes the AC on
# its input, Xgds holds its input and takes the AC on its output. Every source is set from
# the trip point vector, not from printed digits, because at 45 dB a 10 uV error moves the
# output by 2 mV. ngspice's i(V) flows into the source's positive node, so the current that
# the inverter draws from a node is -i.
proc sizing::inverter::deck {corner netlist} {
    variable frequency
    set supply [dict get [sizing::corner $corner] vdd]
    set middle [expr {$supply / 2}]
    set lines [list "TILSA inverter at $corner" [sizing::models $corner] ".include $netlist" ""]
    lappend lines \
        "Xdut in out vdd 0 inverter" \
        "Vdd vdd 0 $supply" \
        "Vin in 0 dc $middle" \
        "" \
        "Xgm in_gm out_gm vdd_small 0 inverter" \
        "Vin_gm in_gm 0 dc $middle ac 1" \
        "Vout_gm out_gm 0 dc $middle ac 0" \
        "" \
        "Xgds in_gds out_gds vdd_small 0 inverter" \
        "Vin_gds in_gds 0 dc $middle ac 0" \
        "Vout_gds out_gds 0 dc $middle ac 1" \
        "Vdd_small vdd_small 0 $supply" \
        "" \
        ".include [file join $sizing::root benches trip_point.sp]" \
        "" \
        ".control" \
        "set numdgt=10"
    foreach source {Vin Vin_gm Vout_gm Vin_gds Vout_gds} {
        lappend lines "alter @$source\[dc\] = trip_v"
    }
    lappend lines \
        "" \
        "* Supply current" \
        "op" \
        "let idd_na = -i(Vdd) * 1e9" \
        "print idd_na" \
        "" \
        "* Small-signal figures" \
        "ac lin 1 $frequency $frequency" \
        "let gm_s = -real(i(Vout_gm))" \
        "let cin_f = -imag(i(Vin_gm)) / (2 * pi * $frequency)" \
        "let gds_s = -real(i(Vout_gds))" \
        "let cout_f = -imag(i(Vout_gds)) / (2 * pi * $frequency)" \
        "print gm_s" \
        "print gds_s" \
        "print cin_f" \
        "print cout_f" \
        "" \
        "* Transfer with the output held at the trip point" \
        "dc Vin_gm 0 $supply 0.5m" \
        "let error_v = v(in_gm) - v(out_gm)" \
        "let sink_a = -i(Vout_gm)" \
        "setscale error_v" \
        "echo \"# Inverter at $corner with its output held at the trip point\" > transfer.txt" \
        "echo \"# error_v sink_a\" >> transfer.txt" \
        "set appendwrite" \
        "wrdata transfer.txt sink_a" \
        ".endc" \
        "" \
        ".end"
    return "[join $lines \n]\n"
}

# Operating point figures of a log
# A value that is not positive means a sign convention of the deck no longer holds.
proc sizing::inverter::operating_point {corner log} {
    variable operating
    if {[catch {sizing::printed $log $operating} figures]} {
        corner_fail $corner $log $figures
    }
    dict for {name value} $figures {
        if {$value <= 0} {
            corner_fail $corner $log "$name = $value is not positive"
        }
    }
    set supply [dict get [sizing::corner $corner] vdd]
    if {[dict get $figures trip_v] >= $supply} {
        corner_fail $corner $log "trip_v = [dict get $figures trip_v] is not below the supply"
    }
    return $figures
}

# Transfer rows as a list of error_v sink_a pairs
proc sizing::inverter::read_transfer {path} {
    set rows {}
    set last {}
    foreach {index line} [sizing::content_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            sizing::fail "$path line $index is not 'error_v sink_a': $line"
        }
        lassign $fields error sink
        if {![sizing::number $error] || ![sizing::number $sink]} {
            sizing::fail "$path line $index is not two finite numbers: $line"
        }
        if {$last ne "" && $error <= $last} {
            sizing::fail "$path line $index: error_v $error does not rise from $last"
        }
        set last $error
        lappend rows [list $error $sink]
    }
    if {[llength $rows] < 100} {
        sizing::fail "$path has [llength $rows] rows, fewer than 100"
    }
    return $rows
}

# Slope of sink_a at zero error, from the rows either side of it
proc sizing::inverter::transfer_slope {rows path} {
    lassign [lindex $rows 0] first sink_first
    lassign [lindex $rows end] last sink_last
    if {$first >= 0 || $last <= 0} {
        sizing::fail "$path does not span zero error ($first to $last V)"
    }
    if {$sink_first >= 0 || $sink_last <= 0} {
        sizing::fail "$path has sink_a from $sink_first to $sink_last A, not from negative to positive"
    }
    set above 0
    while {[lindex $rows $above 0] < 0} {
        incr above
    }
    if {[lindex $rows $above 0] == 0} {
        incr above
    }
    lassign [lindex $rows [expr {$above - 1}]] error_below sink_below
    lassign [lindex $rows $above] error_above sink_above
    set slope [expr {($sink_above - $sink_below) / ($error_above - $error_below)}]
    if {$slope <= 0} {
        sizing::fail "$path falls at zero error (slope $slope S), the sink current has the wrong sign"
    }
    return $slope
}

# The DC transfer's slope against the AC gm, neither larger than the other by more than gm_ratio
proc sizing::inverter::gm_agrees {transfer_gm_s gm_s} {
    variable gm_ratio
    if {$transfer_gm_s <= 0 || $gm_s <= 0} {
        return 0
    }
    expr {max($transfer_gm_s, $gm_s) <= $gm_ratio * min($transfer_gm_s, $gm_s)}
}

proc sizing::inverter::table {corners figures} {
    set format "%-6s %8s %8s %8s %6s %6s %9s"
    puts [format $format corner trip_mv idd_na gm_ns a0_db gm/id tr_gm_ns]
    foreach corner $corners {
        foreach key {trip_v idd_na gm_s a0_db gm_over_id transfer_gm_s} {
            set $key [dict get $figures $corner.$key]
        }
        puts [format $format $corner [format %.2f [expr {$trip_v * 1e3}]] [format %.3f $idd_na] \
            [format %.2f [expr {$gm_s * 1e9}]] [format %.1f $a0_db] [format %.1f $gm_over_id] \
            [format %.2f [expr {$transfer_gm_s * 1e9}]]]
    }
}

proc sizing::inverter::main {arguments} {
    variable keys
    set options [sizing::options \
        "tclsh sizing/inverter.tcl ?-sizes FILE? ?-out DIR? ?-jobs N? ?-corners LIST? ?-netlist FILE?" \
        [dict create -sizes [file join $sizing::root design sizes.tcl] -out [file join $sizing::root build sizing] \
            -jobs 4 -corners [dict keys [sizing::corners]] -netlist ""] $arguments]
    set sizes [file normalize [dict get $options -sizes]]
    set out [file normalize [dict get $options -out]]
    set corners [dict get $options -corners]
    if {![llength $corners] || [llength [lsort -unique $corners]] != [llength $corners]} {
        sizing::fail "-corners {$corners} must name each corner once"
    }
    foreach corner $corners {
        sizing::corner $corner
    }

    # Sizes and netlist
    set result [file join $out corners.txt]
    file delete -force $result
    set capacitors [capacitors $sizes]
    set copies [copies $sizes]
    file mkdir $out
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [file join [sizing::netlist $sizes $out] inverter.spice]
    } elseif {![file readable $netlist]} {
        sizing::fail "no netlist $netlist"
    } else {
        set netlist [file normalize $netlist]
    }

    # Runs
    set decks {}
    set runs {}
    foreach corner $corners {
        set folder [file join $out $corner]
        file delete -force $folder
        lappend decks $folder [deck $corner $netlist]
        dict set runs $folder $corner
    }
    set failed [sizing::simulate $decks [dict get $options -jobs]]
    if {[llength $failed]} {
        set names {}
        foreach folder $failed {
            lappend names "[dict get $runs $folder] (see [file join $folder run.log])"
        }
        sizing::fail "ngspice failed at [join $names {, }]"
    }

    # Figures
    set figures {}
    dict for {key value} $capacitors {
        dict set figures capacitors.$key $value
    }
    dict for {key value} $copies {
        dict set figures copies.$key $value
    }
    foreach corner $corners {
        set folder [file join $out $corner]
        set log [file join $folder run.log]
        set point [operating_point $corner $log]
        dict with point {}

        set transfer [file join $folder transfer.txt]
        if {[catch {transfer_slope [read_transfer $transfer] $transfer} transfer_gm_s]} {
            corner_fail $corner $log $transfer_gm_s
        }
        if {![gm_agrees $transfer_gm_s $gm_s]} {
            corner_fail $corner $log "the transfer's slope $transfer_gm_s S and the AC gm $gm_s S differ by\
                more than [expr {round(($sizing::inverter::gm_ratio - 1) * 100)}] %"
        }

        set corner_figures [dict merge $point [dict create \
            a0_db [expr {20 * log10($gm_s / $gds_s)}] \
            gm_over_id [expr {$gm_s / ($idd_na * 1e-9)}] \
            transfer_gm_s $transfer_gm_s]]
        foreach key $keys {
            dict set figures $corner.$key [format %.7g [dict get $corner_figures $key]]
        }
    }

    sizing::write_figures $result $figures "Inverter at the sizing corners from $sizes"
    table $corners $figures
    puts "inverter: $result"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::inverter::main $::argv} message options]} {
        if {[dict get $options -errorcode] eq "SIZING"} {
            puts stderr $message
        } else {
            puts stderr $::errorInfo
        }
        exit 1
    }
}
