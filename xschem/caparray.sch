v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each capacitor is its units of the kit's MIM in parallel, top plate c0 first.
The layout's dummy units have both plates on vss and are left out, since LVS drops them.} -240 -260 0 0 0.25 0.25 {}
N 0 -60 0 -30 {lab=node_a}
N 0 30 0 60 {lab=vn}
N 160 -60 160 -30 {lab=feedback}
N 160 30 160 60 {lab=vs1}
N 320 -60 320 -30 {lab=node_a}
N 320 30 320 60 {lab=plate0}
N 480 -60 480 -30 {lab=node_a}
N 480 30 480 60 {lab=plate1}
N 640 -60 640 -30 {lab=node_a}
N 640 30 640 60 {lab=plate2}
N 800 -60 800 -30 {lab=node_a}
N 800 30 800 60 {lab=plate3}
N 960 -60 960 -30 {lab=s1_top}
N 960 30 960 60 {lab=s1_high}
N 1120 -60 1120 -30 {lab=s1_top}
N 1120 30 1120 60 {lab=s1_low}
N 1280 -60 1280 -30 {lab=s2_top}
N 1280 30 1280 60 {lab=s2_high}
N 1440 -60 1440 -30 {lab=s2_top}
N 1440 30 1440 60 {lab=s2_low}
N 1600 -60 1600 -30 {lab=summing}
N 1600 30 1600 60 {lab=vs2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units ca])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CF
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cf])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CS_PLATE0
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cs 4])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CS_PLATE1
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cs 4])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CS_PLATE2
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cs 4])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CS_PLATE3
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cs 4])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CS1_HIGH
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cs1 2])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=CS1_LOW
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cs1 2])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CS2_HIGH
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cs2 2])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CS2_LOW
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cs2 2])"
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CF2
model=cap_mim_m3_1
W="tcleval([tilsa::size::get caparray unit])"
L="tcleval([tilsa::size::get caparray unit])"
MF="tcleval([tilsa::schematic::units cf2])"
spiceprefix=X}
C {devices/lab_pin.sym} 0 -60 0 1 {name=p1 lab=node_a}
C {devices/lab_pin.sym} 0 60 0 1 {name=p2 lab=vn}
C {devices/lab_pin.sym} 160 -60 0 1 {name=p3 lab=feedback}
C {devices/lab_pin.sym} 160 60 0 1 {name=p4 lab=vs1}
C {devices/lab_pin.sym} 320 -60 0 1 {name=p5 lab=node_a}
C {devices/lab_pin.sym} 320 60 0 1 {name=p6 lab=plate0}
C {devices/lab_pin.sym} 480 -60 0 1 {name=p7 lab=node_a}
C {devices/lab_pin.sym} 480 60 0 1 {name=p8 lab=plate1}
C {devices/lab_pin.sym} 640 -60 0 1 {name=p9 lab=node_a}
C {devices/lab_pin.sym} 640 60 0 1 {name=p10 lab=plate2}
C {devices/lab_pin.sym} 800 -60 0 1 {name=p11 lab=node_a}
C {devices/lab_pin.sym} 800 60 0 1 {name=p12 lab=plate3}
C {devices/lab_pin.sym} 960 -60 0 1 {name=p13 lab=s1_top}
C {devices/lab_pin.sym} 960 60 0 1 {name=p14 lab=s1_high}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=p15 lab=s1_top}
C {devices/lab_pin.sym} 1120 60 0 1 {name=p16 lab=s1_low}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=p17 lab=s2_top}
C {devices/lab_pin.sym} 1280 60 0 1 {name=p18 lab=s2_high}
C {devices/lab_pin.sym} 1440 -60 0 1 {name=p19 lab=s2_top}
C {devices/lab_pin.sym} 1440 60 0 1 {name=p20 lab=s2_low}
C {devices/lab_pin.sym} 1600 -60 0 1 {name=p21 lab=summing}
C {devices/lab_pin.sym} 1600 60 0 1 {name=p22 lab=vs2}
C {devices/iopin.sym} -200 60 0 0 {name=p23 lab=vn}
C {devices/iopin.sym} -200 90 0 0 {name=p24 lab=node_a}
C {devices/iopin.sym} -200 120 0 0 {name=p25 lab=feedback}
C {devices/iopin.sym} -200 150 0 0 {name=p26 lab=vs1}
C {devices/iopin.sym} -200 180 0 0 {name=p27 lab=plate0}
C {devices/iopin.sym} -200 210 0 0 {name=p28 lab=plate1}
C {devices/iopin.sym} -200 240 0 0 {name=p29 lab=plate2}
C {devices/iopin.sym} -200 270 0 0 {name=p30 lab=plate3}
C {devices/iopin.sym} -200 300 0 0 {name=p31 lab=s1_top}
C {devices/iopin.sym} -200 330 0 0 {name=p32 lab=s1_high}
C {devices/iopin.sym} -200 360 0 0 {name=p33 lab=s1_low}
C {devices/iopin.sym} -200 390 0 0 {name=p34 lab=s2_top}
C {devices/iopin.sym} -200 420 0 0 {name=p35 lab=s2_high}
C {devices/iopin.sym} -200 450 0 0 {name=p36 lab=s2_low}
C {devices/iopin.sym} -200 480 0 0 {name=p37 lab=summing}
C {devices/iopin.sym} -200 510 0 0 {name=p38 lab=vs2}
C {devices/iopin.sym} -200 540 0 0 {name=p39 lab=vss}
