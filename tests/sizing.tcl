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

# gm comparison just inside and just past 5 %, in both orders
foreach {transfer_gm gm outcome} {1051 1000 0 1000 1051 0 1049 1000 1 1000 1049 1 1000 0 0 0 0 0} {
    set result [sizing::inverter::gm_agrees $transfer_gm $gm]
    check "gm $transfer_gm against $gm" [expr {$result == $outcome}] "gm_agrees gave $result"
}

# Deck
set netlist /netlist/inverter.spice
set text [accepted deck [list sizing::inverter::deck ss_0 $netlist]]
set lines [split $text \n]
set models [accepted "deck models" {sizing::models ss_0}]
set model_lines [lsearch -all -inline -regexp $lines {^\.(lib|inc)}]
set expected [list [lindex [split $models \n] 0] ".include $netlist" \
    ".include [file join $root benches trip_point.sp]"]
check "deck includes" [expr {$model_lines eq $expected}] "model and netlist lines: $model_lines"
check "deck temperature" [expr {".temp 0" in $lines}] "no .temp 0"
check "deck supply" [expr {"Vdd vdd 0 0.9" in $lines}] "no Vdd vdd 0 0.9"
foreach figure [lrange $sizing::inverter::operating 1 end] {
    check "deck prints $figure" [expr {[llength [lsearch -all -exact $lines "print $figure"]] == 1}] \
        "does not print $figure once"
}

# Corners and specification
set corners [accepted "corners" {sizing::corners [file join $cases spec_good.toml]}]
set read {}
dict for {name corner} $corners {
    lappend read $name [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
}
check "corners read" [expr {$read eq {tt_0 tt 0 0.7 ss_60 ss 60 0.7}}] "read $corners"
set specification [accepted "specification" {sizing::specification [file join $cases spec_good.toml]}]
check "specification read" [expr {$specification eq {supply_v 0.7 clock_hz 2000.0 supply_current_na 300 sinad_db 70}}] \
    "read $specification"
foreach {file pattern} {
    spec_corner_garbled.toml {line 14 is not 'key = value': temp: 60}
    spec_corner_repeated.toml {repeats corner tt_0}
    spec_corner_process.toml {gives corner ss_60 the process 'slow'}
    spec_corner_no_vdd.toml {has a corner without vdd}
    spec_corner_temp.toml {gives corner ss_60 temp = 'hot', not a number}
    spec_absent.toml {no file .*spec_absent\.toml}
} {
    refused $file [list sizing::corners [file join $cases $file]] $pattern
}
foreach {file pattern} {
    spec_no_clock.toml {does not state f_ck in kHz}
    spec_two_supplies.toml {has corners at 0.7, 0.9 V, not one supply}
    spec_no_sinad.toml {has no number for the min of row sinad}
} {
    refused $file [list sizing::specification [file join $cases $file]] $pattern
}
refused "corner not in the specification" {sizing::corner tt_27} {no corner tt_27}

# Bench decks
set bench [file join $root benches plate_switch.sp]
set text [accepted "bench deck" [list sizing::deck $bench ss_0 {/a.spice /b.spice} 0.7]]
set lines [split $text \n]
check "bench deck title" [expr {[lindex $lines 0] eq [lindex [split [sizing::read_file $bench] \n] 0]}] \
    "title [lindex $lines 0]"
check "bench deck netlists" [expr {[lrange $lines 3 4] eq {{.include /a.spice} {.include /b.spice}}}] \
    "lines [lrange $lines 3 4]"
check "bench deck supply" [expr {".param vdd=0.7" in $lines && ".param vdd=0.9" ni $lines}] "supply not set"
check "bench deck writes its includes in" [expr {[lsearch -regexp $lines {^\.include .*switch\.sp}] < 0}] \
    "switch.sp still included"
set twice [file join $root build sizing_test_deck]
file delete -force $twice
file mkdir $twice
foreach {name text} {bench.sp "Title\n.param vdd=0.9\n.include inner.sp\n.end" inner.sp ".param vdd=0.9"} {
    set channel [open [file join $twice $name] w]
    puts $channel [subst -nocommands -novariables $text]
    close $channel
}
refused "bench deck with two supplies" [list sizing::deck [file join $twice bench.sp] ss_0 {}] \
    {sets .param vdd 2 times}
refused "bench deck of no bench" [list sizing::deck [file join $root benches absent.sp] ss_0 {}] {no file}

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
foreach key $sizing::inverter::capacitor_keys {
    lappend expected capacitors.$key
}
foreach name $sizing::inverter::inverter_names {
    lappend expected copies.$name
}
foreach key $sizing::inverter::keys {
    lappend expected ss_0.$key
}
check "run keys" [expr {[lsort [dict keys $figures]] eq [lsort $expected]}] "keys [dict keys $figures]"
if {[dict exists $figures capacitors.cs]} {
    check "run cs" [expr {[dict get $figures capacitors.cs] == [sizing::size [file join $root design sizes.tcl] capacitors cs]}] \
        "capacitors.cs [dict get $figures capacitors.cs]"
}
set transfer [file join $out ss_0 transfer.txt]
accepted "run transfer" [list sizing::inverter::read_transfer $transfer]

puts "sizing: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
