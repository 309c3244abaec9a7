v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -30 -10 -10 0 {}
L 4 -30 10 -10 0 {}
L 4 -30 -10 -30 10 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=vr dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=phi2_bar dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {d} -36 -30 0 0 0.15 0.15 {layer=7}
T {q} 36 -8 0 1 0.15 0.15 {layer=7}
T {vr} -36 12 0 0 0.15 0.15 {layer=7}
T {phi2_bar} -14 -36 0 0 0.1 0.1 {layer=7}
T {vdd} 14 -36 0 0 0.1 0.1 {layer=7}
T {vss} 4 46 0 0 0.15 0.15 {layer=7}
