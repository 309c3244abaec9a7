#!/bin/sh
# Second source for the inverter bench's gain-bandwidth at ss_0: gm at the trip point over 2 pi 1 pF

cd "$(dirname "$0")/.." || exit 1
: "${PDK_ROOT:=/opt/pdk}"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# The bench's figures on the schematic netlist
signoff sim signoff/tilsa.toml inverter --corner ss_0 --schematic > "$scratch/bench.log" 2>&1
figure() {
    sed -n "s/^inverter ss_0: .*[ ,]$1=\([-0-9.e+]*\).*\$/\1/p" "$scratch/bench.log"
}
trip=$(figure trip_v)
bench=$(figure gbp_khz)
if [ -z "$trip" ] || [ -z "$bench" ]; then
    echo "gain-bandwidth: the inverter bench gave no trip_v or gbp_khz"
    cat "$scratch/bench.log"
    exit 1
fi

# Output held at the trip point, input stepped 1 mV either side. The output current falls
# as the input rises, so gm is taken as the fall of i(Vout) over the step.
cat > "$scratch/gm.sp" <<DECK
Inverter gm at the trip point, ss_0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.include $PWD/build/netlist/inverter.spice
Xdut in out vdd vss inverter
Vdd vdd 0 0.9
Vss vss 0 0
Vin in 0 {$trip - 1e-3}
Vout out 0 $trip
.control
op
set low = "\$&i(Vout)"
alter @Vin[dc] = $trip + 1e-3
op
let hand_khz = (\$low - i(Vout)) / 2e-3 / (2 * pi * 1e-12) / 1e3
print hand_khz
.endc
.end
DECK
(cd "$scratch" && ngspice -b gm.sp) > "$scratch/gm.log" 2>&1
hand=$(awk '$1 == "hand_khz" && $2 == "=" { print $3 }' "$scratch/gm.log")
[ -n "$hand" ] || { echo "gain-bandwidth: the gm deck gave no figure"; cat "$scratch/gm.log"; exit 1; }

echo "gain-bandwidth at ss_0: gm/(2 pi 1 pF) $hand kHz, inverter bench $bench kHz"
awk -v bench="$bench" -v hand="$hand" 'BEGIN { exit !(hand > 0 && bench > 0.8 * hand && bench < 1.25 * hand) }' || {
    echo "gain-bandwidth: the bench and gm/(2 pi 1 pF) differ by more than 25 %"
    exit 1
}
