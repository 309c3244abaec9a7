#!/bin/sh
# Plate switch off current, op deck against switch bench

cd "$(dirname "$0")/.." || exit 1
: "${PDK_ROOT:=/opt/pdk}"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# Devices of the block size
devices=$(tclsh <<'TCL'
source design/sizes.tcl
foreach key {nfet wn ln pfet wp lp fingers} {
    lappend line [tilsa::size::get plate_switch $key]
}
puts $line
TCL
) || { echo "off current: cannot read the plate switch size"; exit 1; }
set -- $devices
[ $# -eq 7 ] || { echo "off current: the plate switch size has no $*"; exit 1; }

# Both devices off with 0.9 V across, read on side b
# Each device is split into its fingers, since a narrow p finger leaks more per um.
cat > "$scratch/op.sp" <<DECK
Switch devices off at ff_60
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 60
XMN a vss bn vss $1 W={$2/$7} L=$3 m=$7
XMP a vdd bp vdd $4 W={$5/$7} L=$6 m=$7
Vdd vdd 0 0.9
Vss vss 0 0
Va a 0 0.9
Vn bn 0 0
Vp bp 0 0
.control
op
let n_na = i(Vn) * 1e9
let p_na = i(Vp) * 1e9
let off_na = n_na + p_na
print n_na p_na off_na
.endc
.end
DECK
(cd "$scratch" && ngspice -b op.sp) > "$scratch/op.log" 2>&1
hand=$(awk '$1 == "off_na" && $2 == "=" { print $3 }' "$scratch/op.log")
[ -n "$hand" ] || { echo "off current: the op deck gave no figure"; cat "$scratch/op.log"; exit 1; }

# Bench on the schematic netlist
signoff sim signoff/tilsa.toml plate_switch --corner ff_60 --schematic > "$scratch/bench.log" 2>&1
bench=$(sed -n 's/^plate_switch ff_60: .*ioff_na=\([-0-9.e+]*\).*$/\1/p' "$scratch/bench.log")
[ -n "$bench" ] || { echo "off current: the switch bench gave no figure"; cat "$scratch/bench.log"; exit 1; }

echo "off current at ff_60: op deck $hand nA, switch bench $bench nA"
awk -v bench="$bench" -v hand="$hand" 'BEGIN { exit !(hand > 0 && bench > 0.8 * hand && bench < 1.25 * hand) }' || {
    echo "off current: the bench and the op deck differ by more than 25 %"
    exit 1
}
