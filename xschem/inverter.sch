v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {With series devices each p finger is a chain of its own, as in the layout.
The layout's shorted dummies are left out, since LVS drops them.} -240 -260 0 0 0.25 0.25 {}
N 120 -140 120 -110 {}
N 120 -50 120 -20 {}
N 120 20 120 50 {}
N 120 110 120 140 {}
N 40 -80 80 -80 {lab=in}
N 40 80 80 80 {lab=in}
N 40 -80 40 80 {lab=in}
N 0 0 40 0 {lab=in}
N 120 -80 260 -80 {lab=vdd}
N 120 80 260 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -80 0 0 {name="tcleval([tilsa::schematic::chain_name MP [tilsa::schematic::series] [tilsa::schematic::pfet_chains]])"
W="tcleval([tilsa::size::get inverter w])"
L="tcleval([tilsa::schematic::series_length])"
mult="tcleval([tilsa::schematic::pfet_mult])"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 80 0 0 {name="tcleval([tilsa::schematic::chain_name MN [tilsa::schematic::series]])"
W="tcleval([tilsa::size::get inverter w])"
L="tcleval([tilsa::schematic::series_length])"}
C {devices/lab_pin.sym} 120 -140 0 1 {name=p1 lab="tcleval([tilsa::schematic::chain_head vdd pchain [tilsa::schematic::series] [tilsa::schematic::pfet_chains]])"}
C {devices/lab_pin.sym} 120 -20 0 1 {name=p2 lab="tcleval([tilsa::schematic::chain_tail pchain out [tilsa::schematic::series] [tilsa::schematic::pfet_chains]])"}
C {devices/lab_pin.sym} 120 20 0 1 {name=p3 lab="tcleval([tilsa::schematic::chain_head out nchain [tilsa::schematic::series]])"}
C {devices/lab_pin.sym} 120 140 0 1 {name=p4 lab="tcleval([tilsa::schematic::chain_tail nchain vss [tilsa::schematic::series]])"}
C {devices/lab_pin.sym} 0 0 0 0 {name=p5 lab=in}
C {devices/lab_pin.sym} 260 -80 0 1 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 260 80 0 1 {name=p7 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p8 lab=in}
C {devices/opin.sym} -200 -30 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -200 0 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p11 lab=vss}
