#!/bin/sh
# First-integrator offset against -1.25 q / C_S

cd "$(dirname "$0")/.." || exit 1
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# C_S from the block sizes
cs_ff=$(tclsh <<'TCL'
source design/sizes.tcl
puts [expr {[tilsa::size::get capacitors cs] * [tilsa::size::get capacitors unit_ff]}]
TCL
) || { echo "integrator charge: cannot read C_S"; exit 1; }

# Both benches at tt_0 on the variant, whose summing switch has no dummies
figure() {
    signoff sim signoff/variants.toml "$1" --corner tt_0 --schematic > "$scratch/$1.log" 2>&1
    sed -n "s/^$1 tt_0: .*$2=\([-0-9.e+]*\).*\$/\1/p" "$scratch/$1.log"
}
charge=$(figure summing_switch charge_fc)
[ -n "$charge" ] || { echo "integrator charge: the switch bench gave no charge"; cat "$scratch/summing_switch.log"; exit 1; }
offset=$(figure integrator offset_mv)
[ -n "$offset" ] || { echo "integrator charge: the integrator bench gave no offset"; cat "$scratch/integrator.log"; exit 1; }

hand=$(awk -v q="$charge" -v cs="$cs_ff" 'BEGIN { printf "%.4g", -1.25 * q / cs * 1e3 }')
echo "integrator charge at tt_0 without dummies: $charge fC a switch, offset $offset mV, -1.25 q / C_S = $hand mV"
awk -v bench="$offset" -v hand="$hand" 'BEGIN { exit !(bench / hand > 0.8 && bench / hand < 1.25) }' || {
    echo "integrator charge: the bench and the hand figure differ by more than 25 %"
    exit 1
}
