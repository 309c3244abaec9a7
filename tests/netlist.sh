#!/bin/sh
# Netlist export on edited copies of the sizes

cd "$(dirname "$0")/.." || exit 1
root=$PWD
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0
index=0
while read -r expected edit; do
    case $expected in
        ''|'#'*) continue ;;
    esac
    index=$((index + 1))
    copy=$scratch/case_$index
    mkdir -p "$copy/signoff" "$copy/sizing"
    cp -r "$root/xschem" "$root/design" "$copy"
    cp "$root/signoff/primitives_spec.toml" "$copy/signoff"
    cp "$root/sizing/common.tcl" "$copy/sizing"
    sed -i "$edit" "$copy/design/sizes.tcl"
    if cmp -s "$copy/design/sizes.tcl" "$root/design/sizes.tcl"; then
        outcome="edit changed nothing"
    elif sh "$copy/xschem/netlist.sh" > "$copy/log" 2>&1; then
        outcome=pass
    else
        outcome=fail
    fi
    if [ "$outcome" = "$expected" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL case $index ($edit): expected $expected, got $outcome"
        sed 's/^/    /' "$copy/log"
    fi
done < tests/cases/netlist_sizes.txt

# Cap array of changed counts and unit
# Each instance must carry the sizes file's units, the C_S pieces a quarter of cs and the
# halves of C_S1 and C_S2 half of theirs.
expected="XCA 2.5 2.5 160
XCF 2.5 2.5 320
XCF2 2.5 2.5 64
XCS1_HIGH 2.5 2.5 15
XCS1_LOW 2.5 2.5 15
XCS2_HIGH 2.5 2.5 7
XCS2_LOW 2.5 2.5 7
XCS_PLATE0 2.5 2.5 10
XCS_PLATE1 2.5 2.5 10
XCS_PLATE2 2.5 2.5 10
XCS_PLATE3 2.5 2.5 10"
copy=$scratch/caparray
if TILSA_SIZES=tests/cases/caparray_sizes.tcl TILSA_BUILD=$copy sh xschem/netlist.sh > "$copy.log" 2>&1; then
    got=$(awk '/^X/ {
        for (i = 2; i <= NF; i++) {
            split($i, pair, "=")
            size[pair[1]] = pair[2]
        }
        print $1, size["W"], size["L"], size["m"]
    }' "$copy/netlist/caparray.spice" | sort)
    if [ "$got" = "$expected" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL caparray of tests/cases/caparray_sizes.tcl: instance, W, L and m are"
        echo "$got" | sed 's/^/    /'
    fi
else
    failed=$((failed + 1))
    echo "FAIL caparray of tests/cases/caparray_sizes.tcl: no netlist"
    sed 's/^/    /' "$copy.log"
fi

echo "netlist: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
