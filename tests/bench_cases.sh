#!/bin/sh
# Bench decks on stand-in cells, against the figure or the failure that each case expects

cd "$(dirname "$0")/.." || exit 1
root=$PWD
list=${1:?usage: sh tests/bench_cases.sh CASES}
[ -f "$list" ] || { echo "bench cases: no list $list"; exit 1; }
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
inverter=$root/build/netlist/inverter.spice
[ -s "$inverter" ] || { echo "bench cases: no inverter netlist $inverter, run make netlists"; exit 1; }
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$scratch/.spiceinit"

passed=0
failed=0
index=0
while read -r deck_path cell name expected tolerance edit; do
    case $deck_path in
        ''|'#'*) continue ;;
    esac
    index=$((index + 1))
    deck=$scratch/case_$index.sp
    log=$scratch/case_$index.log

    # The bench with the case's cell in place of the one signoff supplies
    netlists=$inverter
    [ "$cell" = none ] || netlists="$netlists $root/$cell"
    if ! body=$(tclsh sizing/deck.tcl -bench "$deck_path" -corner tt_0 -netlists "$netlists"); then
        failed=$((failed + 1))
        echo "FAIL case $index ($deck_path, $cell): no deck"
        continue
    fi
    edited=$(printf '%s\n' "$body" | sed "${edit:-}")
    printf '%s\n' "$edited" > "$deck"

    figure=
    if [ -n "$edit" ] && [ "$edited" = "$body" ]; then
        outcome="edit changed nothing"
    else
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
        elif awk -v got="$figure" -v want="$expected" -v within="$tolerance" \
                'BEGIN { exit !(got / want > 1 - within && got / want < 1 + within) }'; then
            outcome=ok
        else
            outcome="$name = $figure"
        fi
    fi

    if [ "$outcome" = ok ]; then
        [ -z "$figure" ] || echo "case $index ($cell${edit:+, $edit}): $name = $figure"
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL case $index ($deck_path, $cell${edit:+, $edit}): expected $name $expected, got $outcome"
        [ -f "$log" ] && sed 's/^/    /' "$log" | tail -n 20
    fi
done < "$list"

echo "bench cases of $list: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
