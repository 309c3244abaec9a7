#!/bin/sh
# Integrator bench tests: a known shift of vin with ideal switches, and a missing or garbled cell

cd "$(dirname "$0")/.." || exit 1
root=$PWD
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
inverter=$root/build/netlist/inverter.spice
[ -s "$inverter" ] || { echo "integrator bench: no inverter netlist $inverter, run make netlists"; exit 1; }
: "${PDK_ROOT:=/opt/pdk}"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$scratch/.spiceinit"

passed=0
failed=0
index=0
while read -r cell shift expected; do
    case $cell in
        ''|'#'*) continue ;;
    esac
    index=$((index + 1))
    deck=$scratch/case_$index.sp
    log=$scratch/case_$index.log

    # The bench with the case's cells and vin moved by the shift
    {
        head -n 1 benches/integrator.sp
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
        echo ".include $inverter"
        [ "$cell" = none ] || echo ".include $root/$cell"
        tail -n +2 benches/integrator.sp |
            sed -e "s#^\.include build/#.include $root/build/#" -e "s#^Vin vin 0 {vdd/2}\$#Vin vin 0 {vdd/2+${shift}m}#"
    } > "$deck"
    if ! grep -q "^Vin vin 0 {vdd/2+${shift}m}\$" "$deck"; then
        echo "integrator bench: the deck has no vin source to shift"
        exit 1
    fi
    if (cd "$scratch" && SPICE_USERINIT_DIR=$scratch ngspice -b "$deck") > "$log" 2>&1; then
        status=0
    else
        status=1
    fi
    figure=$(awk '$1 == "offset_mv" && $2 == "=" { print $3 }' "$log")

    if [ "$expected" = fail ]; then
        if [ -z "$figure" ]; then
            outcome=ok
        else
            outcome="ran with offset_mv = '$figure'"
        fi
    elif [ "$status" -ne 0 ] || [ -z "$figure" ]; then
        outcome="no figure"
    elif awk -v got="$figure" -v want="$expected" 'BEGIN { exit !(got / want > 0.95 && got / want < 1.05) }'; then
        outcome=ok
    else
        outcome="offset_mv = $figure"
    fi

    if [ "$outcome" = ok ]; then
        [ -z "$figure" ] || echo "case $index: vin shifted by $shift mV gives offset_mv = $figure"
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL case $index ($cell, vin shifted by $shift mV): expected $expected, got $outcome"
        sed 's/^/    /' "$log" | tail -n 20
    fi
done < tests/cases/integrator_bench.txt

echo "integrator bench: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
