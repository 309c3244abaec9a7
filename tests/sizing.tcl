# Sizing study tests, run by tclsh from the repository root

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing inverter.tcl]
set cases [file join $root tests cases]
source [file join $root tests checks.tcl]

# ngspice logs
set log [file join $cases sizing_log_good.txt]
set figures [accepted "good log" [list sizing::inverter::operating_point ss_0 $log]]
check "good log values" [expr {$figures ne "" && [dict get $figures gm_s] == 5.2985007489e-08
    && [dict get $figures cout_f] == 1.5847117705e-15}] "read $figures"

foreach {file pattern} {
    sizing_log_missing.txt {^sizing: ss_0: .*sizing_log_missing\.txt prints no cout_f, see .*sizing_log_missing\.txt$}
    sizing_log_nan.txt {^sizing: ss_0: .*gm_s = nan, not a finite number}
    sizing_log_garbled.txt {^sizing: ss_0: .*gm_s = 1\.2\.3, not a finite number}
    sizing_log_twice.txt {^sizing: ss_0: .*prints gm_s more than once}
    sizing_log_negative.txt {^sizing: ss_0: gds_s = -3\.1346128297e-10 is not positive}
    sizing_log_absent.txt {^sizing: ss_0: no file .*sizing_log_absent\.txt}
} {
    refused $file [list sizing::inverter::operating_point ss_0 [file join $cases $file]] $pattern
}

# Transfer files
set transfer [file join $cases sizing_transfer_good.txt]
set rows [accepted "good transfer" [list sizing::inverter::read_transfer $transfer]]
check "good transfer rows" [expr {[llength $rows] == 141}] "read [llength $rows] rows"
set slope [accepted "good transfer slope" [list sizing::inverter::transfer_slope $rows $transfer]]
check "good transfer slope value" [close_to $slope 5.300282e-08 1e-6] "slope $slope S"

foreach {file pattern} {
    sizing_transfer_garbled.txt {line 60 is not two finite numbers}
    sizing_transfer_nan.txt {line 80 is not two finite numbers}
    sizing_transfer_one_column.txt {line 3 is not 'error_v sink_a'}
    sizing_transfer_falls.txt {line 52: error_v .* does not rise}
    sizing_transfer_short.txt {has 61 rows, fewer than 100}
    sizing_transfer_absent.txt {no file .*sizing_transfer_absent\.txt}
} {
    refused $file [list sizing::inverter::read_transfer [file join $cases $file]] $pattern
}
foreach {file pattern} {
    sizing_transfer_below_zero.txt {does not span zero error}
    sizing_transfer_sign.txt {not from negative to positive}
} {
    set path [file join $cases $file]
    refused $file [list sizing::inverter::transfer_slope [sizing::inverter::read_transfer $path] $path] $pattern
}

# Figures files
refused "sizing_figures_repeat.txt" [list sizing::read_figures [file join $cases sizing_figures_repeat.txt]] \
    {line 13 repeats ss_0.gm_s}

# Gain-bandwidth comparison just inside and just past 25 %
foreach {gbp_hz gbp_ac_hz outcome} {1260 1000 0 1000 1260 0 1240 1000 1 1000 1240 1 1000 0 0 0 0 0} {
    set result [sizing::inverter::gbp_agrees $gbp_hz $gbp_ac_hz]
    check "gbp $gbp_hz against $gbp_ac_hz" [expr {$result == $outcome}] "gbp_agrees gave $result"
}

# Loads of the two phases, against hand values in pF
set block {cs_f 1e-12 ca_f 2e-12 cf_f 4e-12 cs1_f 0.5e-12}
set load [sizing::inverter::loads $block 1e-12 0.1e-12]
foreach {key expected} {load1_f 2.314286e-12 beta1 0.5714286 load2_f 1.276471e-12 beta2 0.4705882
        load_f 2.314286e-12 beta 0.5714286} {
    check "phase 1 slower, $key" [close_to [dict get $load $key] $expected 1e-6] "$key [dict get $load $key]"
}
check "phase 1 slower" [expr {[dict get $load slow_phase] == 1}] "slow_phase [dict get $load slow_phase]"
dict set block cs_f 10e-12
set load [sizing::inverter::loads $block 1e-12 0.1e-12]
foreach {key expected} {load2_f 3.009091e-12 beta2 0.1818182 load_f 3.009091e-12 beta 0.1818182} {
    check "phase 2 slower, $key" [close_to [dict get $load $key] $expected 1e-6] "$key [dict get $load $key]"
}
check "phase 2 slower" [expr {[dict get $load slow_phase] == 2}] "slow_phase [dict get $load slow_phase]"

# Decks
set netlist /netlist/inverter.spice
foreach {name script printed} [list \
        deck [list sizing::inverter::deck ss_0 $netlist] $sizing::inverter::operating \
        ac_deck [list sizing::inverter::ac_deck ss_0 $netlist 1.5e-12] gbp_ac_hz] {
    set text [accepted $name $script]
    set lines [split $text \n]
    set models [accepted "$name models" {sizing::models ss_0}]
    set model_lines [lsearch -all -inline -regexp $lines {^\.(lib|inc)}]
    check "$name includes" [expr {$model_lines eq [list [lindex [split $models \n] 0] ".include $netlist"]}] \
        "model and netlist lines: $model_lines"
    check "$name temperature" [expr {".temp 0" in $lines}] "no .temp 0"
    check "$name threads" [expr {"set num_threads=1" in $lines}] "no set num_threads=1"
    foreach figure $printed {
        check "$name prints $figure" [expr {[llength [lsearch -all -exact $lines "print $figure"]] == 1}] \
            "does not print $figure once"
    }
}
check "ac_deck load" [expr {"Cload out_free 0 1.5e-12" in $lines}] "no Cload line"

# Sizes file without a capacitor
set scratch [file join $root build sizing_test]
file delete -force $scratch
set refusal [file join $scratch refused]
file mkdir $refusal
set stale [open [file join $refusal corners.txt] w]
puts $stale "tt_0.gm_s 1e-7"
close $stale
set status [catch {exec [info nameofexecutable] [file join $root sizing inverter.tcl] \
    -sizes [file join $cases sizing_sizes_no_cf.tcl] -out $refusal -corners ss_0 2>@1} message]
check "sizes without cf" [expr {$status && [regexp {gives no capacitors cf} $message]}] \
    "exit status $status: $message"
refused "sizes with no copy in I1" [list sizing::inverter::copies [file join $cases sizing_sizes_no_copies.tcl]] \
    {inverters i1 = '0', not a whole number}
check "sizes without cf leaves no corners.txt" [expr {![file exists [file join $refusal corners.txt]]}] \
    "corners.txt is still there"

# Failed ngspice run
# A child interpreter takes a deck that ngspice cannot run, so that ours keeps the real deck.
set broken [file join $scratch broken]
set child [interp create]
$child eval [list source [file join $root sizing inverter.tcl]]
$child eval {proc sizing::inverter::deck {corner netlist} {return "broken\nXdut a b c d absent\n.end\n"}}
set status [catch {$child eval [list sizing::inverter::main [list -corners ss_0 -out $broken]]} message]
interp delete $child
check "failed run" [expr {$status && [regexp {ngspice failed at ss_0 \(see .*/ss_0/run\.log\)} $message]}] \
    "exit status $status: $message"
check "failed run leaves no corners.txt" [expr {![file exists [file join $broken corners.txt]]}] \
    "corners.txt is there"

# Real run at ss_0 on the design's sizes
set out [file join $scratch run]
set status [catch {exec [info nameofexecutable] [file join $root sizing inverter.tcl] \
    -corners ss_0 -out $out 2>@1} message]
check "run at ss_0" [expr {!$status}] $message
set figures [accepted "run corners.txt" [list sizing::read_figures [file join $out corners.txt]]]
set expected {}
foreach key {cs ca cf cs1 cs2 cf2} {
    lappend expected block.${key}_f
}
foreach name $sizing::inverter::inverter_names {
    lappend expected copies.$name
}
foreach key $sizing::inverter::keys {
    lappend expected ss_0.$key
}
check "run keys" [expr {[lsort [dict keys $figures]] eq [lsort $expected]}] "keys [dict keys $figures]"
if {[llength [dict keys $figures]]} {
    set counts [sizing::inverter::capacitors [file join $root design sizes.tcl]]
    check "run cs_f" [close_to [dict get $figures block.cs_f] \
        [expr {[dict get $counts cs] * [dict get $counts unit_ff] * 1e-15}] 1e-6] \
        "block.cs_f [dict get $figures block.cs_f]"
    foreach {figure reference limit} {transfer_gm_s gm_s 1.05 gbp_hz gbp_ac_hz 1.25} {
        set value [dict get $figures ss_0.$figure]
        set against [dict get $figures ss_0.$reference]
        check "run $figure against $reference" [sizing::inverter::agree $value $against $limit] \
            "$figure $value and $reference $against differ by more than [expr {round(($limit - 1) * 100)}] %"
    }
}
set transfer [file join $out ss_0 transfer.txt]
accepted "run transfer" [list sizing::inverter::read_transfer $transfer]

puts "sizing: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
