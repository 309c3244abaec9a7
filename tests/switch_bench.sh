#!/bin/sh
# Switch bench tests: cells of known off current in either direction, and a missing or garbled cell

cd "$(dirname "$0")/.." || exit 1
root=$PWD
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0
index=0
while read -r cell expected; do
    case $cell in
        ''|'#'*) continue ;;
    esac
    index=$((index + 1))
    deck=$scratch/case_$index.sp
    log=$scratch/case_$index.log

    # The bench with the case's cell in place of the one signoff supplies
    {
        head -n 1 benches/switch.sp
        [ "$cell" = none ] || echo ".include $root/$cell"
        tail -n +2 benches/switch.sp
    } > "$deck"
    if (cd "$scratch" && ngspice -b "$deck") > "$log" 2>&1; then
        status=0
    else
        status=1
    fi
    figure=$(awk '$1 == "ioff_na" && $2 == "=" { print $3 }' "$log")

    if [ "$expected" = fail ]; then
        if [ "$status" -ne 0 ] && [ -z "$figure" ]; then
            outcome=ok
        else
            outcome="ran with ioff_na = '$figure'"
        fi
    elif [ "$status" -ne 0 ] || [ -z "$figure" ]; then
        outcome="no figure"
    elif awk -v got="$figure" -v want="$expected" 'BEGIN { exit !(got > 0.999 * want && got < 1.001 * want) }'; then
        outcome=ok
    else
        outcome="ioff_na = $figure"
    fi

    if [ "$outcome" = ok ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL case $index ($cell): expected $expected, got $outcome"
        sed 's/^/    /' "$log" | tail -n 20
    fi
done < tests/cases/switch_bench.txt

echo "switch bench: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
