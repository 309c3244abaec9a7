v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vn dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=node_a dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=feedback dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vs1 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=plate0 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=plate1 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=plate2 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=plate3 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=s1_top dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=s1_high dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=s1_low dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=s2_top dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=s2_high dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=s2_low dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=summing dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vs2 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {@symname} -80 105 0 0 0.2 0.2 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
T {vn} -75 -86 0 0 0.15 0.15 {layer=7}
T {node_a} -75 -66 0 0 0.15 0.15 {layer=7}
T {feedback} -75 -46 0 0 0.15 0.15 {layer=7}
T {vs1} -75 -26 0 0 0.15 0.15 {layer=7}
T {plate0} -75 -6 0 0 0.15 0.15 {layer=7}
T {plate1} -75 14 0 0 0.15 0.15 {layer=7}
T {plate2} -75 34 0 0 0.15 0.15 {layer=7}
T {plate3} -75 54 0 0 0.15 0.15 {layer=7}
T {s1_top} -75 74 0 0 0.15 0.15 {layer=7}
T {s1_high} 75 -86 0 1 0.15 0.15 {layer=7}
T {s1_low} 75 -66 0 1 0.15 0.15 {layer=7}
T {s2_top} 75 -46 0 1 0.15 0.15 {layer=7}
T {s2_high} 75 -26 0 1 0.15 0.15 {layer=7}
T {s2_low} 75 -6 0 1 0.15 0.15 {layer=7}
T {summing} 75 14 0 1 0.15 0.15 {layer=7}
T {vs2} 75 34 0 1 0.15 0.15 {layer=7}
T {vss} 75 54 0 1 0.15 0.15 {layer=7}
