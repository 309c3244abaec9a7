v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 -60 20 -40 {}
L 4 20 40 20 60 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -30 0 -10 -10 {}
L 4 10 0 30 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=phi dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=phi_bar dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {a} -55 -12 0 0 0.15 0.15 {layer=7}
T {b} 55 -12 0 1 0.15 0.15 {layer=7}
T {phi} -18 -35 0 0 0.15 0.15 {layer=7}
T {phi_bar} -18 25 0 0 0.15 0.15 {layer=7}
T {vdd} 22 -35 0 0 0.15 0.15 {layer=7}
T {vss} 22 25 0 0 0.15 0.15 {layer=7}
