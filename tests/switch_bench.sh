#!/bin/sh
# Switch bench tests: cells of known off current in either direction, of known coupling to side b,
# and a missing or garbled cell

cd "$(dirname "$0")/.." || exit 1
root=$PWD
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
inverter=$root/build/netlist/inverter.spice
[ -s "$inverter" ] || { echo "switch bench: no inverter netlist $inverter, run make netlists"; exit 1; }
: "${PDK_ROOT:=/opt/pdk}"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$scratch/.spiceinit"

passed=0
failed=0
index=0
while read -r cell name expected; do
    case $cell in
        ''|'#'*) continue ;;
    esac
    index=$((index + 1))
    deck=$scratch/case_$index.sp
    log=$scratch/case_$index.log

    # The plate switch's bench with the case's cell in place of the one signoff supplies
    {
        head -n 1 benches/plate_switch.sp
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
        echo ".include $inverter"
        [ "$cell" = none ] || echo ".include $root/$cell"
        tail -n +2 benches/plate_switch.sp | sed "s#^\.include switch\.sp#.include $root/benches/switch.sp#"
    } > "$deck"
    if (cd "$scratch" && SPICE_USERINIT_DIR=$scratch ngspice -b "$deck") > "$log" 2>&1; then
        status=0
    else
        status=1
    fi
    figure=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$log")

    if [ "$expected" = fail ]; then
        if [ -z "$figure" ]; then
            outcome=ok
        else
            outcome="ran with $name = '$figure'"
        fi
    elif [ "$status" -ne 0 ] || [ -z "$figure" ]; then
        outcome="no figure"
    elif awk -v got="$figure" -v want="$expected" 'BEGIN { exit !(got / want > 0.999 && got / want < 1.001) }'; then
        outcome=ok
    else
        outcome="$name = $figure"
    fi

    if [ "$outcome" = ok ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL case $index ($cell): expected $name $expected, got $outcome"
        sed 's/^/    /' "$log" | tail -n 20
    fi
done < tests/cases/switch_bench.txt

echo "switch bench: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
