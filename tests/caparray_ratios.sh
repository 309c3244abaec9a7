#!/bin/sh
# Cap array bench on the schematic against its units' capacitance worked out by hand

cd "$(dirname "$0")/.." || exit 1
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
netlist=$PWD/build/netlist/caparray.spice
[ -s "$netlist" ] || { echo "caparray ratios: no netlist $netlist, run make netlists"; exit 1; }

# Hand figures from the sizes
# At tt the model gives 2 fF/um2 over the drawn side plus dw = 0.15 um.
tclsh > "$scratch/hand" <<'TCL' || { echo "caparray ratios: cannot read the cap array sizes"; exit 1; }
source design/sizes.tcl
set side [expr {[tilsa::size::get caparray unit] + 0.15}]
set unit_ff [expr {2 * $side * $side}]
foreach name {cs cf cs1 cs2 cf2 ca} {
    set $name [tilsa::size::get caparray $name]
    puts "${name}_ff [expr {[set $name] * $unit_ff}]"
}
puts "a1 [expr {double($cs) / $cf}]"
puts "c1 [expr {double($cs1) / $cf2}]"
puts "a2 [expr {double($cs2) / $cf2}]"
puts "cf2_wiring_ff 0"
TCL

# The bench at tt_0
tclsh sizing/deck.tcl -bench benches/caparray.sp -corner tt_0 -netlists "$netlist" > "$scratch/run.sp" ||
    { echo "caparray ratios: no deck"; exit 1; }
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$scratch/.spiceinit"
if ! (cd "$scratch" && SPICE_USERINIT_DIR=$scratch ngspice -b run.sp) > "$scratch/run.log" 2>&1; then
    echo "caparray ratios: the bench failed"
    tail -n 20 "$scratch/run.log"
    exit 1
fi

# A log passes when it prints every hand figure once, a number within 0.1 % of it, or within
# 0.01 fF for the wiring, and no other figure.
check() {
    awk '
        NR == FNR { hand[$1] = $2; next }
        $2 == "=" {
            if (!($1 in hand)) { print "unexpected figure " $1; bad = 1; next }
            if (++count[$1] > 1) { print $1 " printed twice"; bad = 1 }
            if ($3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ || NF != 3) {
                print $1 " = " $3 " is not a number"; bad = 1; next
            }
            got = $3 + 0
            if ($1 == "cf2_wiring_ff") {
                far = got > 0.01 || got < -0.01
            } else {
                far = got / hand[$1] > 1.001 || got / hand[$1] < 0.999
            }
            if (far) { print $1 " = " got ", by hand " hand[$1]; bad = 1 }
        }
        END {
            for (name in hand) {
                if (!(name in count)) { print "no " name; bad = 1 }
            }
            exit bad
        }' "$scratch/hand" "$1"
}

# The bench's log, then edits of it just past each tolerance, garbled and incomplete
passed=0
failed=0
while read -r expected program; do
    awk "$program" "$scratch/run.log" > "$scratch/case.log"
    if message=$(check "$scratch/case.log"); then outcome=pass; else outcome=fail; fi
    if [ "$outcome" = "$expected" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL case ($program): expected $expected, got $outcome"
        printf '%s\n' "$message" | sed 's/^/    /'
    fi
done <<'EOF'
pass 1
pass $1 == "cf2_ff" { $3 = $3 * 1.0009 } 1
fail $1 == "cf2_ff" { $3 = $3 * 1.0011 } 1
fail $1 == "cs_ff" { $3 = $3 * 0.9989 } 1
fail $1 == "a2" { $3 = $3 * 1.0011 } 1
pass $1 == "cf2_wiring_ff" { $3 = 0.009 } 1
fail $1 == "cf2_wiring_ff" { $3 = 0.011 } 1
fail $1 == "cf2_wiring_ff" { $3 = -0.011 } 1
fail $1 == "cs1_ff" { $3 = "3.93x6e+02" } 1
fail $1 == "c1" { $3 = "nan" } 1
fail $1 != "ca_ff"
fail $1 == "a1" { print } 1
EOF

sed -n 's/^\([a-z0-9_]*\) = /\1 /p' "$scratch/run.log" | while read -r name value; do
    echo "caparray tt_0: $name = $value, by hand $(awk -v name="$name" '$1 == name { print $2 }' "$scratch/hand")"
done
echo "caparray ratios: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
