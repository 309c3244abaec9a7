# Sizing report tests, run by tclsh from the repository root

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing report.tcl]
set cases [file join $root tests cases]
source [file join $root tests checks.tcl]

# A sizing folder from the canned files, with lines replaced or added, and lines removed
proc folder {changes {removed {}}} {
    set folder [file join $::scratch [incr ::folders]]
    file mkdir $folder
    foreach name {corners budget settling} {
        set text [sizing::read_file [file join $::cases report_$name.txt]]
        if {[dict exists $removed $name]} {
            foreach key [dict get $removed $name] {
                if {![regsub -line "^$key .*\n" $text "" text]} {
                    error "report_$name.txt has no $key to remove"
                }
            }
        }
        if {[dict exists $changes $name]} {
            foreach {key value} [dict get $changes $name] {
                if {![regsub -line "^$key .*\$" $text "$key $value" text]} {
                    append text "$key $value\n"
                }
            }
        }
        set channel [open [file join $folder $name.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc json_figure {folder key} {
    set report [json::json2dict [sizing::read_file [file join $folder inverter.json]]]
    if {![dict exists $report $key]} {
        return ""
    }
    dict get $report $key
}

proc report {folder {branches report_branches.txt}} {
    sizing::report::run $folder [file join $::cases $branches]
}

# Total of a branch of the budget, as the report wrote it
proc json_branch {folder branch} {
    set budget [json_figure $folder budget]
    if {![dict exists $budget $branch total_na]} {
        return ""
    }
    dict get $budget $branch total_na
}

set scratch [file join $root build sizing_report_test]
file delete -force $scratch
file mkdir $scratch
set folders 0

# Canned inputs by hand: 6 x 40 nA of I0, I1 and I2, the comparator's 45.5 nA with J1 in it,
# switches off 1 x 0.5 + 13 x 2 nA, gates (5 x 40 + 20 x 100 + 4 x 20) fC x 9 kHz = 20.52 nA,
# 2 x 1 nA of kit cells, and the reference charge 0.9/4 x (48 + 32 + 2 x 16) x 12.3 fF x 9 kHz
# = 2.78964 nA
set total [expr {240 + 45.5 + 26.5 + 20.52 + 2 + 0.225 * 112 * 12.3e-15 * 9e3 * 1e9}]
set good [folder {}]
if {[catch {report $good} message]} {
    check "canned report" 0 $message
} else {
    check "canned total" [close_to [json_figure $good total_idd_ff60_na] $total 1e-5] \
        "[json_figure $good total_idd_ff60_na] against $total by hand"
    check "canned catch margin" [close_to [json_figure $good catch_margin_na] [expr {$total - 160 + 640 - 400}] 1e-5] \
        "[json_figure $good catch_margin_na]"
    check "canned rest of the block" [close_to [json_figure $good rest_idd_ff60_na] [expr {$total - 160}] 1e-5] \
        "[json_figure $good rest_idd_ff60_na] against [expr {$total - 160}] by hand"
    check "canned catch margin at the plan's ratio" \
        [close_to [json_figure $good catch_margin_plan_ratio_na] [expr {$total - 160 + 4.1 * 160 - 400}] 1e-5] \
        "[json_figure $good catch_margin_plan_ratio_na]"
    check "canned worst corners" [expr {[json_figure $good worst_gbp_corner] eq "ss_0"
        && [json_figure $good worst_idd_corner] eq "ff_60"
        && [json_figure $good worst_sinad_corner] eq "ss_0"}] "picked the wrong corner"
    foreach {branch expected} {
        "summing_switch off" 0.5 "plate_switch off" 26 "summing_switch gates" 1.8
        "plate_switch gates" 18 "parking_switch gates" 0.72
        comparator 45.5 "inverter I1" 160 "inverter I0" 40
    } {
        check "canned row $branch" [close_to [json_branch $good $branch] $expected 1e-5] \
            "[json_branch $good $branch] against $expected by hand"
    }
    check "canned budget without a row of J1" [expr {[json_branch $good "inverter J1"] eq ""}] \
        "J1 has [json_branch $good "inverter J1"] nA beside the comparator"
    check "canned verdicts" [expr {[json_figure $good budget_met] == 1 && [json_figure $good catch_met] == 1
        && [json_figure $good gbp_met] == 1}] "verdicts are not all met"
}

# Worst picks with unequal values in both orders
set values {a.x 1.0 b.x 2.0}
foreach {corners sense expected} {
    {a b} least a  {b a} least a  {a b} greatest b  {b a} greatest b
} {
    set pick [lindex [sizing::report::worst $values $corners x $sense] 0]
    check "worst $sense of {$corners}" [expr {$pick eq $expected}] "picked $pick"
}
refused "worst of no corner" {sizing::report::worst {a.x 1} {} x least} {no corner}
refused "worst of a missing figure" {sizing::report::worst {a.x 1} {a b} x least} {no figure b\.x}

# Just past each limit: the budget at 400 nA and the catch condition
set just_over [expr {400 - $total + 26 + 0.01}]
set over [folder [list budget [list plate_switch.ioff_na [expr {$just_over / 13}]]]]
set just_under [expr {400 - $total + 26 - 0.01}]
set under [folder [list budget [list plate_switch.ioff_na [expr {$just_under / 13}]]]]
if {![catch {report $over}] && ![catch {report $under}]} {
    check "budget 10 pA past 400 nA" [expr {[json_figure $over budget_met] == 0}] "met"
    check "budget 10 pA under 400 nA" [expr {[json_figure $under budget_met] == 1}] "not met"
} else {
    check "budget limit cases" 0 "a report was refused"
}
set caught [folder [list budget [list short.idd_na [expr {(400 + 160 - $total + 0.01) / 4}]]]]
set missed [folder [list budget [list short.idd_na [expr {(400 + 160 - $total - 0.01) / 4}]]]]
if {![catch {report $caught}] && ![catch {report $missed}]} {
    check "catch 10 pA past" [expr {[json_figure $caught catch_met] == 1}] "not caught"
    check "catch 10 pA short" [expr {[json_figure $missed catch_met] == 0}] "caught"
} else {
    check "catch condition cases" 0 "a report was refused"
}
set larger [folder {budget {comparator.idd_na 50.5}}]
if {![catch {report $larger}]} {
    check "comparator 5 nA larger" [close_to [json_figure $larger total_idd_ff60_na] [expr {$total + 5}] 1e-5] \
        "[json_figure $larger total_idd_ff60_na] against [expr {$total + 5}] by hand"
} else {
    check "comparator 5 nA larger" 0 "refused"
}
set slow [folder {settling {ss_0.gbp_i1_hz 11999}}]
if {![catch {report $slow}]} {
    check "I1 1 Hz under gbp_min" [expr {[json_figure $slow gbp_met] == 0}] "met"
} else {
    check "I1 1 Hz under gbp_min" 0 "refused"
}

# Missing or garbled inputs
set missing [folder {}]
file delete [file join $missing settling.txt]
refused "no settling file" [list report $missing] {no file .*settling\.txt}
refused "garbled budget" [list report [folder {budget {plate_switch.ioff_na 1.0nA}}]] {not 'key number'}
refused "kit cell not counted" [list report [folder {budget {kit.sky130_fd_sc_hd__buf_1.each_na 1}}]] \
    {does not count it}
refused "kit cell without a figure" [list sizing::report::branches \
    [sizing::read_figures [file join $cases report_corners.txt]] \
    {plate_switch.ioff_na 1 plate_switch.gate_charge_fc 1} \
    {count.switch_off.plate_switch 1 count.switch.plate_switch 1 count.kit.sky130_fd_sc_hd__inv_1 1} \
    {i0 1 i1 1 i2 1 j1 1} [sizing::specification]] {no figure kit\.sky130_fd_sc_hd__inv_1\.each_na}
refused "counted role without figures" [list report [folder {}] report_branches_unmeasured_role.txt] \
    {no figure comparator_switch\.gate_charge_fc}
refused "role figures without a count" [list report [folder {budget {sample_switch.gate_charge_fc 10}}]] \
    {sample_switch\.gate_charge_fc, but sizing/branches\.txt has no count\.switch\.sample_switch}
refused "off current of a role with no off count" \
    [list report [folder {budget {parking_switch.ioff_na 1}}]] {no count\.switch_off\.parking_switch}
refused "switch counts of no role" [list sizing::report::branches \
    [sizing::read_figures [file join $cases report_corners.txt]] {switch.ioff_na 1 switch.gate_charge_fc 1} \
    {count.switch_off 14 count.switch 29} {i0 1 i1 1 i2 1 j1 1} [sizing::specification]] {count\.switch_off names no switch role}
refused "comparator counted but not measured" [list report [folder {} {budget comparator.idd_na}]] \
    {no figure comparator\.idd_na}
refused "comparator measured but not counted" [list report [folder {}] report_branches_no_comparator.txt] \
    {comparator\.idd_na, but sizing/branches\.txt has no count\.comparator}
refused "comparator neither counted nor measured" \
    [list report [folder {} {budget comparator.idd_na}] report_branches_no_comparator.txt] \
    {no count\.comparator, and J1 is counted only with the comparator}
refused "garbled comparator figure" [list report [folder {budget {comparator.idd_na 45.5nA}}]] \
    {not 'key number'}
refused "count that the budget does not sum" [list report [folder {}] report_branches_unknown.txt] \
    {count\.inverter, a branch that the budget does not sum}
refused "two copies of J1 beside the comparator's one" [list report [folder {corners {copies.j1 2}}]] \
    {copies\.j1 is 2}
refused "corners of no corner" {sizing::report::corner_names {copies.i1 4}} {ran at no corner}
refused "corner that the settling study did not run" \
    [list report [folder {corners {xx_9.trip_v 0.45 xx_9.a0_db 45 xx_9.gm_over_id 30 xx_9.idd_na 10}}]] \
    {no figure xx_9\.gbp_hz}
refused "no copies of I1" [list report [folder {corners {copies.i1 0}}]] {copies\.i1 is 0}
refused "settling on other copies" [list report [folder {settling {i1_copies 3}}]] {ran I1 as 3 copies}
refused "no passing size" [list report [folder {settling {gbp_min_found 0}}]] {found no I1 size}
refused "garbled corner figure" [list report [folder {corners {sf_60.idd_na x}}]] {not 'key number'}

file delete -force $scratch
puts "report: $passed passed, $failed failed"
exit [expr {$failed > 0}]
