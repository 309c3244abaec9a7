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

echo "netlist: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
