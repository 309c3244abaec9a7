#!/bin/sh
# Comparator decision time against a hand estimate from the latch's current and node capacitance

cd "$(dirname "$0")/.." || exit 1
: "${PDK_ROOT:=/opt/pdk}"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# Bench at tt_0 on the schematic netlist, with J1's output at the rise of phase 2
signoff sim signoff/tilsa.toml comparator --corner tt_0 --schematic > "$scratch/bench.log" 2>&1
figure() {
    sed -n "s/^comparator tt_0: .*$1=\([-0-9.e+]*\).*\$/\1/p" "$scratch/bench.log"
}
decision=$(figure decision_up_ns)
x=$(figure decide_x_v)
[ -n "$decision" ] && [ -n "$x" ] || { echo "comparator decision: the bench gave no decision time"; cat "$scratch/bench.log"; exit 1; }

# Edge of phase 2 in the bench
edge=$(sed -n 's/^\.param .*edge=\([0-9.]*\)n\b.*$/\1/p' benches/comparator_circuit.sp)
[ -n "$edge" ] || { echo "comparator decision: benches/comparator_circuit.sp states no edge in ns"; exit 1; }

# Operating point at the start of the upward decision: the tail on, x where J1 left it, the
# winning side latch_x at mid-rail and the losing side latch_r at vss
for cell in inverter comparator; do
    [ -s "build/netlist/$cell.spice" ] || { echo "comparator decision: no netlist build/netlist/$cell.spice, run make netlists"; exit 1; }
done
cat > "$scratch/op.sp" <<DECK
Comparator latch at tt_0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 0
.include $PWD/build/netlist/inverter.spice
.include $PWD/build/netlist/comparator.spice
Xdut d q vr phi2_bar vdd vss comparator
Xreference vr vr vdd vss inverter
Vdd vdd 0 0.9
Vss vss 0 0
Vphi2_bar phi2_bar 0 0
Vd d 0 0.45
Vx xdut.x 0 $x
Vlatch_x xdut.latch_x 0 0.45
Vlatch_r xdut.latch_r 0 0
.control
op
let branch_na = i(Vlatch_x) * 1e9
let gates_ff = (@m.xdut.xmj3p.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xmj3n.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmbuffer_xp.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xmbuffer_xn.msky130_fd_pr__nfet_01v8_lvt[cgg]) * 1e15
let drains_ff = (@m.xdut.xmj2p.msky130_fd_pr__pfet_01v8[cdd] + @m.xdut.xmj2p.msky130_fd_pr__pfet_01v8[capbd] + @m.xdut.xmj2n.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xmj2n.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xdut.xms3.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xms3.msky130_fd_pr__nfet_01v8_lvt[capbd]) * 1e15
let tail_vth = abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vth])
print branch_na gates_ff drains_ff tail_vth
.endc
.end
DECK
(cd "$scratch" && ngspice -b op.sp) > "$scratch/op.log" 2>&1
op() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$scratch/op.log"
}
branch=$(op branch_na)
gates=$(op gates_ff)
drains=$(op drains_ff)
vth=$(op tail_vth)
[ -n "$branch" ] && [ -n "$gates" ] && [ -n "$drains" ] && [ -n "$vth" ] || {
    echo "comparator decision: the op deck gave no figure"; cat "$scratch/op.log"; exit 1; }

# The tail conducts once phase 2's complement has fallen by its threshold, and the winning
# branch then charges latch_x to mid-rail, where the buffers switch.
hand=$(awk -v edge="$edge" -v vth="$vth" -v c="$gates" -v d="$drains" -v i="$branch" \
    'BEGIN { if (i <= 0) exit 1; printf "%.4g", edge * vth / 0.9 + (c + d) * 0.45 / i * 1e3 }') || {
    echo "comparator decision: the branch current $branch nA is not positive"; exit 1; }
echo "comparator decision at tt_0: bench $decision ns, hand $hand ns (tail threshold $vth V, branch $branch nA, node $gates + $drains fF)"
awk -v bench="$decision" -v hand="$hand" 'BEGIN { exit !(bench / hand > 0.5 && bench / hand < 2) }' || {
    echo "comparator decision: the bench and the hand estimate differ by more than a factor of 2"
    exit 1
}
