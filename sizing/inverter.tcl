# Figures of the block's inverter at the sizing corners, for the sizing study. Gain, current
# and the small-signal capacitances come from ngspice at the trip point. The first
# integrator's load and feedback factor in both clock phases follow from them and the block's
# capacitors, and give the gain-bandwidth that settles the slower phase.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval sizing::inverter {
    variable supply 0.9
    variable frequency 1
    variable capacitor_keys {cs ca cf cs1 cs2 cf2}
    variable inverter_names {i0 i1 i2 j1}
    variable operating {trip_v idd_na gm_s gds_s cin_f cout_f}
    variable keys {
        trip_v idd_na gm_s gds_s a0_db gm_over_id cin_f cout_f load1_f beta1 load2_f beta2
        load_f beta slow_phase gbp_hz gbp_ac_hz transfer_gm_s
    }
}

proc sizing::inverter::corner_fail {corner log message} {
    regsub {^sizing: } $message {} message
    sizing::fail "$corner: $message, see $log"
}

# Capacitor sizes
# The sizes file is sourced in its own interpreter so that the file's namespace stays out of ours.
proc sizing::inverter::capacitors {sizes} {
    variable capacitor_keys
    set counts {}
    foreach key [list unit_ff {*}$capacitor_keys] {
        set value [size $sizes capacitors $key]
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
        set value [size $sizes inverters $name]
        if {![string is integer -strict $value] || $value < 1} {
            sizing::fail "$sizes gives inverters $name = '$value', not a whole number of at least 1"
        }
        dict set copies $name $value
    }
    return $copies
}

proc sizing::inverter::size {sizes cell key} {
    set reader [interp create]
    try {
        if {[catch {$reader eval [list source $sizes]} message]} {
            sizing::fail "$sizes does not load: $message"
        }
        if {[catch {$reader eval [list tilsa::size::get $cell $key]} value]} {
            sizing::fail "$sizes gives no $cell $key"
        }
    } finally {
        interp delete $reader
    }
    return $value
}

# Path of target relative to base
proc sizing::inverter::relative {target base} {
    set to [file split [file normalize $target]]
    set from [file split [file normalize $base]]
    set common 0
    while {$common < [llength $to] && $common < [llength $from]
            && [lindex $to $common] eq [lindex $from $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    if {![llength $parts]} {
        return .
    }
    file join {*}$parts
}

# netlist.sh puts TILSA_BUILD under the repository root, so an output folder elsewhere is
# given to it as a path relative to the root.
proc sizing::inverter::netlist {sizes out} {
    set root $sizing::root
    set build [relative $out $root]
    set netlist [file join $out netlist inverter.spice]
    set command [list env TILSA_SIZES=[file normalize $sizes] TILSA_BUILD=$build \
        sh [file join $root xschem netlist.sh]]
    if {[catch {exec {*}$command 2>@1} message]} {
        sizing::fail "no netlist from $sizes: $message"
    }
    if {![file readable $netlist]} {
        sizing::fail "netlist.sh wrote no $netlist"
    }
    return $netlist
}

# Start of the control block, with the trip point search on the unloaded instance Xfree
# Every source that takes the trip point is set from the vector, not from printed digits,
# because at 45 dB a 10 uV error moves the output by 2 mV.
proc sizing::inverter::control {sources} {
    variable supply
    set lines [list ".control" "set num_threads=1" "set numdgt=10" "" "* Trip point" \
        "dc Vin_free 0 $supply 1m" \
        "meas dc trip_coarse when v(out_free)=v(in_free)" \
        "let low = trip_coarse - 2m" \
        "let high = trip_coarse + 2m" \
        "dc Vin_free \$&low \$&high 1u" \
        "meas dc trip_fine when v(out_free)=v(in_free)"]
    foreach source $sources {
        lappend lines "alter @$source\[dc\] = trip_fine"
    }
    return $lines
}

# First deck: trip point, supply current, small-signal figures and the transfer
# Xgm holds its output and takes the AC on its input, Xgds holds its input and takes the AC
# on its output. ngspice's i(V) flows into the source's positive node, so the current that
# the inverter draws from a node is -i.
proc sizing::inverter::deck {corner netlist} {
    variable supply
    variable frequency
    set lines [list "TILSA inverter at $corner" [sizing::models $corner] ".include $netlist" ""]
    lappend lines \
        "Xfree in_free out_free vdd_free 0 inverter" \
        "Vdd_free vdd_free 0 $supply" \
        "Vin_free in_free 0 dc [expr {$supply / 2}]" \
        "" \
        "Xgm in_gm out_gm vdd 0 inverter" \
        "Vin_gm in_gm 0 dc [expr {$supply / 2}] ac 1" \
        "Vout_gm out_gm 0 dc [expr {$supply / 2}] ac 0" \
        "" \
        "Xgds in_gds out_gds vdd 0 inverter" \
        "Vin_gds in_gds 0 dc [expr {$supply / 2}] ac 0" \
        "Vout_gds out_gds 0 dc [expr {$supply / 2}] ac 1" \
        "Vdd vdd 0 $supply" \
        ""
    lappend lines {*}[control {Vin_free Vin_gm Vout_gm Vin_gds Vout_gds}]
    lappend lines \
        "let trip_v = trip_fine" \
        "print trip_v" \
        "" \
        "* Supply current at the trip point" \
        "op" \
        "let idd_na = -i(Vdd_free) * 1e9" \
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

# Second deck: open-loop gain-bandwidth into the integrator's load
proc sizing::inverter::ac_deck {corner netlist capacitance} {
    variable supply
    set lines [list "TILSA inverter gain-bandwidth at $corner" [sizing::models $corner] \
        ".include $netlist" ""]
    lappend lines \
        "Xfree in_free out_free vdd 0 inverter" \
        "Vdd vdd 0 $supply" \
        "Vin_free in_free 0 dc [expr {$supply / 2}] ac 1" \
        "Cload out_free 0 $capacitance" \
        ""
    lappend lines {*}[control {Vin_free}]
    lappend lines \
        "" \
        "* Unity gain" \
        "ac dec 100 1 100meg" \
        "meas ac unity_hz when vdb(out_free)=0" \
        "let gbp_ac_hz = unity_hz" \
        "print gbp_ac_hz" \
        ".endc" \
        "" \
        ".end"
    return "[join $lines \n]\n"
}

# Operating point figures of a first-deck log
# A value that is not positive means a sign convention of the deck no longer holds.
proc sizing::inverter::operating_point {corner log} {
    variable operating
    variable supply
    if {[catch {sizing::printed $log $operating} figures]} {
        corner_fail $corner $log $figures
    }
    dict for {name value} $figures {
        if {$value <= 0} {
            corner_fail $corner $log "$name = $value is not positive"
        }
    }
    if {[dict get $figures trip_v] >= $supply} {
        corner_fail $corner $log "trip_v = [dict get $figures trip_v] is not below the supply"
    }
    return $figures
}

# Transfer rows as a list of error_v sink_a pairs
proc sizing::inverter::read_transfer {path} {
    set rows {}
    set index 0
    set last {}
    foreach line [split [sizing::read_file $path] \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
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

# The first integrator's load and feedback factor in each phase. The slower phase, whose load
# over beta is the larger, sets the gain-bandwidth.
proc sizing::inverter::loads {block cin cout} {
    set cs [dict get $block cs_f]
    set ca [dict get $block ca_f]
    set cf [dict get $block cf_f]
    set cs1 [dict get $block cs1_f]

    set beta1 [expr {$cf / ($cf + $ca + $cin)}]
    set load1 [expr {$cs1 + $cout + $cf * ($ca + $cin) / ($cf + $ca + $cin)}]

    set cx [expr {$cs + $ca * $cin / ($ca + $cin)}]
    set beta2 [expr {$cf / ($cf + $cx) * $ca / ($ca + $cin)}]
    set load2 [expr {$cout + $cf * $cx / ($cf + $cx)}]

    set slow [expr {$load1 / $beta1 >= $load2 / $beta2 ? 1 : 2}]
    dict create load1_f $load1 beta1 $beta1 load2_f $load2 beta2 $beta2 \
        load_f [set load$slow] beta [set beta$slow] slow_phase $slow
}

# True when neither value exceeds the other by more than ratio
proc sizing::inverter::agree {first second ratio} {
    if {$first <= 0 || $second <= 0} {
        return 0
    }
    expr {max($first, $second) <= $ratio * min($first, $second)}
}

proc sizing::inverter::gbp_agrees {gbp_hz gbp_ac_hz} {
    agree $gbp_hz $gbp_ac_hz 1.25
}

proc sizing::inverter::block_figures {counts} {
    variable capacitor_keys
    set unit [expr {[dict get $counts unit_ff] * 1e-15}]
    set block {}
    foreach key $capacitor_keys {
        dict set block ${key}_f [expr {[dict get $counts $key] * $unit}]
    }
    return $block
}

proc sizing::inverter::failed_runs {failed corners} {
    set runs {}
    foreach folder $failed {
        lappend runs "[dict get $corners $folder] (see [file join $folder run.log])"
    }
    sizing::fail "ngspice failed at [join $runs {, }]"
}

proc sizing::inverter::table {corners figures} {
    set format "%-6s %8s %8s %8s %6s %6s %8s %6s %5s %8s %8s %9s"
    puts [format $format corner trip_mv idd_na gm_ns a0_db gm/id load_pf beta phase \
        gbp_khz ac_khz tr_gm_ns]
    foreach corner $corners {
        foreach key {trip_v idd_na gm_s a0_db gm_over_id load_f beta slow_phase gbp_hz gbp_ac_hz transfer_gm_s} {
            set $key [dict get $figures $corner.$key]
        }
        puts [format $format $corner [format %.2f [expr {$trip_v * 1e3}]] [format %.3f $idd_na] \
            [format %.2f [expr {$gm_s * 1e9}]] [format %.1f $a0_db] [format %.1f $gm_over_id] \
            [format %.3f [expr {$load_f * 1e12}]] [format %.3f $beta] $slow_phase \
            [format %.2f [expr {$gbp_hz / 1e3}]] [format %.2f [expr {$gbp_ac_hz / 1e3}]] \
            [format %.2f [expr {$transfer_gm_s * 1e9}]]]
    }
}

proc sizing::inverter::main {arguments} {
    variable keys
    set options [sizing::options \
        "tclsh sizing/inverter.tcl ?-sizes FILE? ?-out DIR? ?-jobs N? ?-corners LIST? ?-netlist FILE?" \
        [dict create -sizes [file join $sizing::root design sizes.tcl] -out [file join $sizing::root build sizing] \
            -jobs 4 -corners [sizing::corner_names] -netlist ""] $arguments]
    set sizes [file normalize [dict get $options -sizes]]
    set out [file normalize [dict get $options -out]]
    set jobs [dict get $options -jobs]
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
    set block [block_figures [capacitors $sizes]]
    set copies [copies $sizes]
    file mkdir $out
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [netlist $sizes $out]
    } elseif {![file readable $netlist]} {
        sizing::fail "no netlist $netlist"
    } else {
        set netlist [file normalize $netlist]
    }

    # Operating point and transfer
    set decks {}
    set runs {}
    foreach corner $corners {
        set folder [file join $out $corner]
        file delete -force $folder
        lappend decks $folder [deck $corner $netlist]
        dict set runs $folder $corner
        dict set runs [file join $folder ac] $corner
    }
    set failed [sizing::simulate $decks $jobs]
    if {[llength $failed]} {
        failed_runs $failed $runs
    }

    set figures {}
    set decks {}
    foreach corner $corners {
        set folder [file join $out $corner]
        set log [file join $folder run.log]
        set point [operating_point $corner $log]
        dict with point {}

        set transfer [file join $folder transfer.txt]
        if {[catch {transfer_slope [read_transfer $transfer] $transfer} transfer_gm_s]} {
            corner_fail $corner $log $transfer_gm_s
        }

        set load [loads $block $cin_f $cout_f]
        set corner_figures [dict merge $point [dict create \
            a0_db [expr {20 * log10($gm_s / $gds_s)}] \
            gm_over_id [expr {$gm_s / ($idd_na * 1e-9)}]] $load]
        dict set corner_figures gbp_hz [expr {$gm_s / (2 * acos(-1) * [dict get $load load_f])}]
        dict set corner_figures transfer_gm_s $transfer_gm_s
        dict set figures $corner $corner_figures

        set capacitance [expr {[dict get $load load_f] - $cout_f}]
        lappend decks [file join $folder ac] [ac_deck $corner $netlist $capacitance]
    }

    # Gain-bandwidth into the load
    set failed [sizing::simulate $decks $jobs]
    if {[llength $failed]} {
        failed_runs $failed $runs
    }
    set result_figures {}
    dict for {key value} $block {
        dict set result_figures block.$key [format %.7g $value]
    }
    dict for {key value} $copies {
        dict set result_figures copies.$key $value
    }
    foreach corner $corners {
        set log [file join $out $corner ac run.log]
        if {[catch {sizing::printed $log gbp_ac_hz} printed]} {
            corner_fail $corner $log $printed
        }
        set gbp_ac_hz [dict get $printed gbp_ac_hz]
        set gbp_hz [dict get $figures $corner gbp_hz]
        if {![gbp_agrees $gbp_hz $gbp_ac_hz]} {
            corner_fail $corner $log "gbp_ac_hz $gbp_ac_hz and gm/(2 pi load_f) $gbp_hz differ by more than 25 %"
        }
        dict set figures $corner gbp_ac_hz $gbp_ac_hz
        foreach key $keys {
            set value [dict get $figures $corner $key]
            if {$key ne "slow_phase"} {
                set value [format %.7g $value]
            }
            dict set result_figures $corner.$key $value
        }
    }

    # Figures file, renamed into place only when complete
    set partial $result.partial
    sizing::write_figures $partial $result_figures "Inverter at the sizing corners from [relative $sizes $sizing::root]"
    file rename -force $partial $result
    table $corners $result_figures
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
