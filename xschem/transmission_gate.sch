v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes are those of the switch role that tilsa_role names.
The half-size dummies on side b are netlisted only for a role with dummies 1.} -240 -260 0 0 0.25 0.25 {}
N 120 -140 120 -110 {lab=b}
N 120 -50 120 -20 {lab=a}
N 120 20 120 50 {lab=a}
N 120 110 120 140 {lab=b}
N 40 -80 80 -80 {lab=phi_bar}
N 40 80 80 80 {lab=phi}
N 120 -80 260 -80 {lab=vdd}
N 120 80 260 80 {lab=vss}
N 500 -140 500 -110 {lab=b}
N 500 -50 500 -20 {lab=b}
N 500 20 500 50 {lab=b}
N 500 110 500 140 {lab=b}
N 420 -80 460 -80 {lab=phi}
N 420 80 460 80 {lab=phi_bar}
N 500 -80 640 -80 {lab=vdd}
N 500 80 640 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -80 0 0 {name=MP
W="tcleval([tilsa::schematic::finger wp])"
L="tcleval([tilsa::size::get [tilsa::schematic::role] lp])"
mult="tcleval([tilsa::schematic::fingers])"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 80 0 0 {name=MN
W="tcleval([tilsa::schematic::finger wn])"
L="tcleval([tilsa::size::get [tilsa::schematic::role] ln])"
mult="tcleval([tilsa::schematic::fingers])"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -80 0 0 {name=MP_DUMMY
W="tcleval([tilsa::schematic::dummy_finger wp])"
L="tcleval([tilsa::size::get [tilsa::schematic::role] lp])"
mult="tcleval([tilsa::schematic::dummy_fingers])"
spice_ignore="tcleval([tilsa::schematic::ignore_unless [tilsa::schematic::role] dummies])"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 80 0 0 {name=MN_DUMMY
W="tcleval([tilsa::schematic::dummy_finger wn])"
L="tcleval([tilsa::size::get [tilsa::schematic::role] ln])"
mult="tcleval([tilsa::schematic::dummy_fingers])"
spice_ignore="tcleval([tilsa::schematic::ignore_unless [tilsa::schematic::role] dummies])"}
C {devices/lab_pin.sym} 120 -140 0 1 {name=p1 lab=b}
C {devices/lab_pin.sym} 120 -20 0 1 {name=p2 lab=a}
C {devices/lab_pin.sym} 120 20 0 1 {name=p3 lab=a}
C {devices/lab_pin.sym} 120 140 0 1 {name=p4 lab=b}
C {devices/lab_pin.sym} 40 -80 0 0 {name=p5 lab=phi_bar}
C {devices/lab_pin.sym} 40 80 0 0 {name=p6 lab=phi}
C {devices/lab_pin.sym} 260 -80 0 1 {name=p7 lab=vdd}
C {devices/lab_pin.sym} 260 80 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 500 -140 0 1 {name=p9 lab=b}
C {devices/lab_pin.sym} 500 -20 0 1 {name=p10 lab=b}
C {devices/lab_pin.sym} 500 20 0 1 {name=p11 lab=b}
C {devices/lab_pin.sym} 500 140 0 1 {name=p12 lab=b}
C {devices/lab_pin.sym} 420 -80 0 0 {name=p13 lab=phi}
C {devices/lab_pin.sym} 420 80 0 0 {name=p14 lab=phi_bar}
C {devices/lab_pin.sym} 640 -80 0 1 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 640 80 0 1 {name=p16 lab=vss}
C {devices/iopin.sym} -200 -90 0 0 {name=p17 lab=a}
C {devices/iopin.sym} -200 -60 0 0 {name=p18 lab=b}
C {devices/ipin.sym} -200 -30 0 0 {name=p19 lab=phi}
C {devices/ipin.sym} -200 0 0 0 {name=p20 lab=phi_bar}
C {devices/iopin.sym} -200 30 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p22 lab=vss}
