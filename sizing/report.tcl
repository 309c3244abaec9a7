# The sizing study's decision figures, merged from the corners, the budget runs and the settling study
#
# This sums the supply-current budget at the budget corner branch by branch, states the short-channel
# fault's catch condition, and writes build/sizing/inverter.json. It refuses a missing or garbled input.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json
package require json::write

namespace eval sizing::report {
    # The plan's ratio of I1's current with L cut from 20 um to 5 um
    variable plan_ratio 4.1

    # The settling study's corner, where I1 settles slowest
    variable study_corner ss_0
}

# Worst corner of a figure, by least or greatest; ties go to the earlier corner
proc sizing::report::worst {figures corners key sense} {
    set best ""
    foreach name $corners {
        set value [sizing::figure $figures $name.$key]
        if {$best eq "" || ($sense eq "least" && $value < $value_best)
                || ($sense eq "greatest" && $value > $value_best)} {
            set best $name
            set value_best $value
        }
    }
    if {$best eq ""} {
        sizing::fail "no corner to pick a worst $key from"
    }
    return [list $best $value_best]
}

# Corners that the corners step ran, in its order
proc sizing::report::corner_names {corners} {
    set names {}
    foreach key [dict keys $corners *.trip_v] {
        lappend names [string range $key 0 end-[string length .trip_v]]
    }
    if {![llength $names]} {
        sizing::fail "the corners step ran at no corner"
    }
    return $names
}

# Copies of the inverter cell in I0, I1, I2 and J1
proc sizing::report::copies {corners} {
    set copies {}
    foreach name {i0 i1 i2 j1} {
        set count [sizing::figure $corners copies.$name]
        if {![string is integer -strict $count] || $count < 1} {
            sizing::fail "copies.$name is $count, not a whole number of at least 1"
        }
        dict set copies $name $count
    }
    return $copies
}

# Charge that the DAC and the second integrator's references draw from vdd in a cycle at
# mid-scale, by hand. A C_S piece whose tap is high recharges by VDD/2, a C_S1 vdd half by
# VDD/2, and each C_S2 half by VDD when the bit takes it to the other rail, each half the time.
proc sizing::report::reference_charge_c {figures supply} {
    set unit [expr {[sizing::figure $figures capacitors.unit_ff] * 1e-15}]
    set units 0
    foreach {key weight} {cs 1 cs1 1 cs2 2} {
        set units [expr {$units + $weight * [sizing::figure $figures capacitors.$key]}]
    }
    expr {$supply / 4 * $units * $unit}
}

# Branches of the budget as a list of {branch count each_na}
# J1 has no row of its own, since the comparator's figure holds it. Every count of the branch file
# must have its row.
proc sizing::report::branches {corners budget counts copies specification} {
    set clock_hz [dict get $specification clock_hz]
    set supply [dict get $specification supply_v]
    set cell [sizing::figure $corners $sizing::budget_corner.idd_na]
    set rows {}
    set summed {}
    foreach name {i0 i1 i2} {
        lappend rows [list "inverter [string toupper $name]" [dict get $copies $name] $cell]
    }

    # Switches by role
    foreach role [sizing::switch_roles $counts switch_off] {
        lappend rows [list "$role off" [sizing::figure $counts count.switch_off.$role] \
            [sizing::figure $budget $role.ioff_na]]
        lappend summed count.switch_off.$role
    }
    foreach role [sizing::switch_roles $counts switch] {
        lappend rows [list "$role gates" [sizing::figure $counts count.switch.$role] \
            [expr {[sizing::figure $budget $role.gate_charge_fc] * 1e-15 * $clock_hz * 1e9}]]
        lappend summed count.switch.$role
    }
    foreach {kind figure} {switch_off ioff_na switch gate_charge_fc} {
        set roles [sizing::switch_roles $counts $kind]
        foreach key [dict keys $budget *.$figure] {
            set role [string range $key 0 end-[string length .$figure]]
            if {$role ni $roles} {
                sizing::fail "the budget runs have $key, but sizing/branches.txt has no\
                    count.$kind.$role"
            }
        }
    }

    # Kit cells
    set kit {}
    dict for {key value} $counts {
        if {[regexp {^count\.kit\.(.+)$} $key -> name]} {
            lappend kit $name
            lappend rows [list $name $value [sizing::figure $budget kit.$name.each_na]]
            lappend summed $key
        }
    }
    dict for {key value} $budget {
        if {[regexp {^kit\.(.+)\.each_na$} $key -> name] && $name ni $kit} {
            sizing::fail "the budget runs have $name, but sizing/branches.txt does not count it"
        }
    }

    # Comparator with J1, whose figure holds the one copy that the comparator cell instances
    if {![dict exists $counts count.comparator]} {
        if {[dict exists $budget comparator.idd_na]} {
            sizing::fail "the budget runs have comparator.idd_na, but sizing/branches.txt has no\
                count.comparator"
        }
        sizing::fail "sizing/branches.txt has no count.comparator, and J1 is counted only with\
            the comparator"
    }
    if {[dict get $copies j1] != 1} {
        sizing::fail "copies.j1 is [dict get $copies j1], but the comparator's figure holds one\
            copy of J1"
    }
    lappend rows [list comparator [dict get $counts count.comparator] \
        [sizing::figure $budget comparator.idd_na]]
    lappend summed count.comparator

    dict for {key value} $counts {
        if {$key ni $summed} {
            sizing::fail "sizing/branches.txt has $key, a branch that the budget does not sum"
        }
    }

    # References and DAC
    lappend rows [list "references and DAC" 1 \
        [expr {[reference_charge_c $corners $supply] * $clock_hz * 1e9}]]
    return $rows
}

proc sizing::report::total {rows} {
    set sum 0.0
    foreach row $rows {
        lassign $row branch count each
        set sum [expr {$sum + $count * $each}]
    }
    return $sum
}

# The fault is caught when I1 with its length cut lifts the rest of the block past the limit.
# The rest is everything but I1, so it holds J1 within the comparator's figure.
proc sizing::report::catch_margin {rest i1_short limit} {
    expr {$rest + $i1_short - $limit}
}

# JSON of nested key and value lists, numbers to six digits
proc sizing::report::json {pairs} {
    set members {}
    foreach {key value} $pairs {
        if {[llength $value] > 1 && [llength $value] % 2 == 0 && ![sizing::number $value]} {
            lappend members $key [json $value]
        } elseif {[sizing::number $value]} {
            lappend members $key [format %.6g $value]
        } else {
            lappend members $key [json::write string $value]
        }
    }
    json::write object {*}$members
}

proc sizing::report::run {folder counts_file} {
    variable plan_ratio
    variable study_corner
    set specification [sizing::specification]
    set limit_na [dict get $specification supply_current_na]
    set corners [sizing::read_figures [file join $folder corners.txt]]
    set budget [sizing::read_figures [file join $folder budget.txt]]
    set settling [sizing::read_figures [file join $folder settling.txt]]
    set counts [sizing::read_figures $counts_file]
    set copies [copies $corners]
    set names [corner_names $corners]

    # Corners
    set table {}
    foreach name $names {
        set row {}
        foreach key {trip_v a0_db gm_over_id idd_na} {
            lappend row $key [sizing::figure $corners $name.$key]
        }
        foreach key {gbp_hz gbp_i1_hz sinad_fir_db sinad_nofir_db} {
            lappend row $key [sizing::figure $settling $name.$key]
        }
        lappend table $name $row
    }
    lassign [worst $settling $names gbp_hz least] slow slow_gbp
    lassign [worst $corners $names idd_na greatest] hungry hungry_idd
    lassign [worst $settling $names sinad_fir_db least] poor poor_sinad

    # Settling
    if {[sizing::figure $settling gbp_min_found] != 1} {
        sizing::fail "the settling study found no I1 size that keeps the SINAD margin"
    }
    set i1_copies [dict get $copies i1]
    if {[sizing::figure $settling i1_copies] != $i1_copies} {
        sizing::fail "the settling study ran I1 as [sizing::figure $settling i1_copies] copies, the corners have $i1_copies"
    }
    set gbp_i1 [sizing::figure $settling $study_corner.gbp_i1_hz]

    # Budget
    set rows [branches $corners $budget $counts $copies $specification]
    set total [total $rows]
    set i1 [expr {$i1_copies * [sizing::figure $corners $sizing::budget_corner.idd_na]}]
    set i1_short [expr {$i1_copies * [sizing::figure $budget short.idd_na]}]
    set rest [expr {$total - $i1}]
    set margin [catch_margin $rest $i1_short $limit_na]
    set plan_margin [catch_margin $rest [expr {$plan_ratio * $i1}] $limit_na]

    set result [list \
        corners $table \
        worst_gbp_corner $slow worst_gbp_hz $slow_gbp \
        worst_idd_corner $hungry worst_idd_na $hungry_idd \
        worst_sinad_corner $poor worst_sinad_fir_db $poor_sinad \
        gbp_min_hz [sizing::figure $settling gbp_min_hz] \
        scale_min [sizing::figure $settling scale_min] \
        i1_copies $i1_copies \
        gbp_i1_ss_0_hz $gbp_i1 \
        gbp_met [expr {$gbp_i1 >= [sizing::figure $settling gbp_min_hz]}] \
        sinad_fir_at_gbp_min_db [sizing::figure $settling sinad_fir_at_gbp_min_db] \
        sinad_nofir_at_gbp_min_db [sizing::figure $settling sinad_nofir_at_gbp_min_db] \
        sinad_single_pole_at_gbp_min_db [sizing::figure $settling sinad_single_pole_at_gbp_min_db] \
        total_idd_ff60_na $total \
        budget_margin_na [expr {$limit_na - $total}] \
        budget_met [expr {$total <= $limit_na}] \
        i1_idd_ff60_na $i1 \
        i1_short_idd_ff60_na $i1_short \
        rest_idd_ff60_na $rest \
        catch_margin_na $margin \
        catch_met [expr {$margin > 0}] \
        catch_margin_plan_ratio_na $plan_margin]
    set branches {}
    foreach row $rows {
        lassign $row branch count each
        lappend branches $branch [list count $count each_na $each total_na [expr {$count * $each}]]
    }
    lappend result budget $branches

    set path [file join $folder inverter.json]
    set channel [open $path.partial w]
    puts $channel [json $result]
    close $channel
    file rename -force $path.partial $path

    # Printed report
    set text {}
    lappend text [format "%-7s %8s %7s %9s %9s %10s %10s %8s %8s" corner trip_v a0_db gm/Id idd_na gbp_hz \
        gbp_i1_hz fir_db nofir_db]
    foreach {name row} $table {
        dict with row {
            lappend text [format "%-7s %8.4f %7.2f %9.2f %9.3f %10.1f %10.1f %8.1f %8.1f" $name $trip_v $a0_db \
                $gm_over_id $idd_na $gbp_hz $gbp_i1_hz $sinad_fir_db $sinad_nofir_db]
        }
    }
    lappend text ""
    foreach row $rows {
        lassign $row branch count each
        lappend text [format "%-32s %4g x %8.3f nA = %8.2f nA" $branch $count $each [expr {$count * $each}]]
    }
    lappend text [format "%-32s %26.2f nA (limit %g nA)" total $total $limit_na]
    lappend text [format "rest: %.2f nA - I1 %.2f nA = %.2f nA" $total $i1 $rest]
    lappend text [format "catch: rest %.2f nA + I1 short %.2f nA - %g nA = %.2f nA" $rest $i1_short \
        $limit_na $margin]
    lappend text "sizing: $path"
    join $text \n
}

if {[info script] eq $::argv0} {
    if {[catch {
        set options [sizing::options "tclsh sizing/report.tcl ?-out DIR? ?-branches FILE?" \
            [dict create -out [file join $sizing::root build sizing] \
                -branches [file join $sizing::root sizing branches.txt]] $argv]
        sizing::report::run [dict get $options -out] [dict get $options -branches]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
