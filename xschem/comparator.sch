v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {J1 is the inverter cell and runs in both phases. In phase 2 the tail switch turns the input pair on,
which compares J1's output x with V_R, and J2 and J3 regenerate. S3 to S6 hold the latch at vss outside phase 2.
q is latch_x through two inverters, and latch_r carries the same load for balance.} -240 -420 0 0 0.25 0.25 {}
N 220 -220 220 -190 {lab=vdd}
N 220 -130 220 -100 {lab=tail}
N 140 -160 180 -160 {lab=phi2_bar}
N 220 -160 280 -160 {lab=vdd}
N 480 -220 480 -190 {lab=tail}
N 480 -130 480 -100 {lab=source_x}
N 400 -160 440 -160 {lab=x}
N 480 -160 540 -160 {lab=vdd}
N 740 -220 740 -190 {lab=tail}
N 740 -130 740 -100 {lab=source_r}
N 660 -160 700 -160 {lab=vr}
N 740 -160 800 -160 {lab=vdd}
N 1000 -220 1000 -190 {lab=source_x}
N 1000 -130 1000 -100 {lab=latch_x}
N 920 -160 960 -160 {lab=latch_r}
N 1000 -160 1060 -160 {lab=vdd}
N 1260 -220 1260 -190 {lab=source_r}
N 1260 -130 1260 -100 {lab=latch_r}
N 1180 -160 1220 -160 {lab=latch_x}
N 1260 -160 1320 -160 {lab=vdd}
N 1520 -220 1520 -190 {lab=vdd}
N 1520 -130 1520 -100 {lab=latch_x_bar}
N 1440 -160 1480 -160 {lab=latch_x}
N 1520 -160 1580 -160 {lab=vdd}
N 1780 -220 1780 -190 {lab=vdd}
N 1780 -130 1780 -100 {lab=q}
N 1700 -160 1740 -160 {lab=latch_x_bar}
N 1780 -160 1840 -160 {lab=vdd}
N 2040 -220 2040 -190 {lab=vdd}
N 2040 -130 2040 -100 {lab=latch_r_bar}
N 1960 -160 2000 -160 {lab=latch_r}
N 2040 -160 2100 -160 {lab=vdd}
N 220 100 220 130 {lab=latch_x}
N 220 190 220 220 {lab=vss}
N 140 160 180 160 {lab=latch_r}
N 220 160 280 160 {lab=vss}
N 480 100 480 130 {lab=latch_r}
N 480 190 480 220 {lab=vss}
N 400 160 440 160 {lab=latch_x}
N 480 160 540 160 {lab=vss}
N 740 100 740 130 {lab=latch_x}
N 740 190 740 220 {lab=vss}
N 660 160 700 160 {lab=phi2_bar}
N 740 160 800 160 {lab=vss}
N 1000 100 1000 130 {lab=latch_r}
N 1000 190 1000 220 {lab=vss}
N 920 160 960 160 {lab=phi2_bar}
N 1000 160 1060 160 {lab=vss}
N 1260 100 1260 130 {lab=source_x}
N 1260 190 1260 220 {lab=vss}
N 1180 160 1220 160 {lab=phi2_bar}
N 1260 160 1320 160 {lab=vss}
N 1520 100 1520 130 {lab=source_r}
N 1520 190 1520 220 {lab=vss}
N 1440 160 1480 160 {lab=phi2_bar}
N 1520 160 1580 160 {lab=vss}
N 1780 100 1780 130 {lab=latch_x_bar}
N 1780 190 1780 220 {lab=vss}
N 1700 160 1740 160 {lab=latch_x}
N 1780 160 1840 160 {lab=vss}
N 2040 100 2040 130 {lab=q}
N 2040 190 2040 220 {lab=vss}
N 1960 160 2000 160 {lab=latch_x_bar}
N 2040 160 2100 160 {lab=vss}
N 2300 100 2300 130 {lab=latch_r_bar}
N 2300 190 2300 220 {lab=vss}
N 2220 160 2260 160 {lab=latch_r}
N 2300 160 2360 160 {lab=vss}
N 120 480 160 480 {lab=d}
N 240 480 280 480 {lab=x}
N 200 400 200 440 {lab=vdd}
N 200 520 200 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MTAIL
W="tcleval([tilsa::size::get comparator tail_w])"
L="tcleval([tilsa::size::get comparator tail_l])"}
C {devices/lab_pin.sym} 220 -220 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=p2 lab=tail}
C {devices/lab_pin.sym} 140 -160 0 0 {name=p3 lab=phi2_bar}
C {devices/lab_pin.sym} 280 -160 0 1 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -160 0 0 {name=MINPUT_X
W="tcleval([tilsa::size::get comparator input_w])"
L="tcleval([tilsa::size::get comparator input_l])"}
C {devices/lab_pin.sym} 480 -220 0 1 {name=p5 lab=tail}
C {devices/lab_pin.sym} 480 -100 0 1 {name=p6 lab=source_x}
C {devices/lab_pin.sym} 400 -160 0 0 {name=p7 lab=x}
C {devices/lab_pin.sym} 540 -160 0 1 {name=p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -160 0 0 {name=MINPUT_R
W="tcleval([tilsa::size::get comparator input_w])"
L="tcleval([tilsa::size::get comparator input_l])"}
C {devices/lab_pin.sym} 740 -220 0 1 {name=p9 lab=tail}
C {devices/lab_pin.sym} 740 -100 0 1 {name=p10 lab=source_r}
C {devices/lab_pin.sym} 660 -160 0 0 {name=p11 lab=vr}
C {devices/lab_pin.sym} 800 -160 0 1 {name=p12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 -160 0 0 {name=MJ2P
W="tcleval([tilsa::size::get comparator latch_wp])"
L="tcleval([tilsa::size::get comparator latch_lp])"}
C {devices/lab_pin.sym} 1000 -220 0 1 {name=p13 lab=source_x}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=p14 lab=latch_x}
C {devices/lab_pin.sym} 920 -160 0 0 {name=p15 lab=latch_r}
C {devices/lab_pin.sym} 1060 -160 0 1 {name=p16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -160 0 0 {name=MJ3P
W="tcleval([tilsa::size::get comparator latch_wp])"
L="tcleval([tilsa::size::get comparator latch_lp])"}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=p17 lab=source_r}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=p18 lab=latch_r}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=p19 lab=latch_x}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=p20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MBUFFER_XP
W="tcleval([tilsa::size::get comparator buffer_wp])"
L="tcleval([tilsa::size::get comparator buffer_lp])"}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=p21 lab=vdd}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=p22 lab=latch_x_bar}
C {devices/lab_pin.sym} 1440 -160 0 0 {name=p23 lab=latch_x}
C {devices/lab_pin.sym} 1580 -160 0 1 {name=p24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -160 0 0 {name=MBUFFER_QP
W="tcleval([tilsa::size::get comparator buffer_wp])"
L="tcleval([tilsa::size::get comparator buffer_lp])"}
C {devices/lab_pin.sym} 1780 -220 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=p26 lab=q}
C {devices/lab_pin.sym} 1700 -160 0 0 {name=p27 lab=latch_x_bar}
C {devices/lab_pin.sym} 1840 -160 0 1 {name=p28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -160 0 0 {name=MBUFFER_RP
W="tcleval([tilsa::size::get comparator buffer_wp])"
L="tcleval([tilsa::size::get comparator buffer_lp])"}
C {devices/lab_pin.sym} 2040 -220 0 1 {name=p29 lab=vdd}
C {devices/lab_pin.sym} 2040 -100 0 1 {name=p30 lab=latch_r_bar}
C {devices/lab_pin.sym} 1960 -160 0 0 {name=p31 lab=latch_r}
C {devices/lab_pin.sym} 2100 -160 0 1 {name=p32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=MJ2N
W="tcleval([tilsa::size::get comparator latch_wn])"
L="tcleval([tilsa::size::get comparator latch_ln])"}
C {devices/lab_pin.sym} 220 100 0 1 {name=p33 lab=latch_x}
C {devices/lab_pin.sym} 220 220 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} 140 160 0 0 {name=p35 lab=latch_r}
C {devices/lab_pin.sym} 280 160 0 1 {name=p36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 160 0 0 {name=MJ3N
W="tcleval([tilsa::size::get comparator latch_wn])"
L="tcleval([tilsa::size::get comparator latch_ln])"}
C {devices/lab_pin.sym} 480 100 0 1 {name=p37 lab=latch_r}
C {devices/lab_pin.sym} 480 220 0 1 {name=p38 lab=vss}
C {devices/lab_pin.sym} 400 160 0 0 {name=p39 lab=latch_x}
C {devices/lab_pin.sym} 540 160 0 1 {name=p40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 160 0 0 {name=MS3
W="tcleval([tilsa::size::get comparator reset_w])"
L="tcleval([tilsa::size::get comparator reset_l])"}
C {devices/lab_pin.sym} 740 100 0 1 {name=p41 lab=latch_x}
C {devices/lab_pin.sym} 740 220 0 1 {name=p42 lab=vss}
C {devices/lab_pin.sym} 660 160 0 0 {name=p43 lab=phi2_bar}
C {devices/lab_pin.sym} 800 160 0 1 {name=p44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 160 0 0 {name=MS4
W="tcleval([tilsa::size::get comparator reset_w])"
L="tcleval([tilsa::size::get comparator reset_l])"}
C {devices/lab_pin.sym} 1000 100 0 1 {name=p45 lab=latch_r}
C {devices/lab_pin.sym} 1000 220 0 1 {name=p46 lab=vss}
C {devices/lab_pin.sym} 920 160 0 0 {name=p47 lab=phi2_bar}
C {devices/lab_pin.sym} 1060 160 0 1 {name=p48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 160 0 0 {name=MS5
W="tcleval([tilsa::size::get comparator reset_w])"
L="tcleval([tilsa::size::get comparator reset_l])"}
C {devices/lab_pin.sym} 1260 100 0 1 {name=p49 lab=source_x}
C {devices/lab_pin.sym} 1260 220 0 1 {name=p50 lab=vss}
C {devices/lab_pin.sym} 1180 160 0 0 {name=p51 lab=phi2_bar}
C {devices/lab_pin.sym} 1320 160 0 1 {name=p52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 160 0 0 {name=MS6
W="tcleval([tilsa::size::get comparator reset_w])"
L="tcleval([tilsa::size::get comparator reset_l])"}
C {devices/lab_pin.sym} 1520 100 0 1 {name=p53 lab=source_r}
C {devices/lab_pin.sym} 1520 220 0 1 {name=p54 lab=vss}
C {devices/lab_pin.sym} 1440 160 0 0 {name=p55 lab=phi2_bar}
C {devices/lab_pin.sym} 1580 160 0 1 {name=p56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 160 0 0 {name=MBUFFER_XN
W="tcleval([tilsa::size::get comparator buffer_wn])"
L="tcleval([tilsa::size::get comparator buffer_ln])"}
C {devices/lab_pin.sym} 1780 100 0 1 {name=p57 lab=latch_x_bar}
C {devices/lab_pin.sym} 1780 220 0 1 {name=p58 lab=vss}
C {devices/lab_pin.sym} 1700 160 0 0 {name=p59 lab=latch_x}
C {devices/lab_pin.sym} 1840 160 0 1 {name=p60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 160 0 0 {name=MBUFFER_QN
W="tcleval([tilsa::size::get comparator buffer_wn])"
L="tcleval([tilsa::size::get comparator buffer_ln])"}
C {devices/lab_pin.sym} 2040 100 0 1 {name=p61 lab=q}
C {devices/lab_pin.sym} 2040 220 0 1 {name=p62 lab=vss}
C {devices/lab_pin.sym} 1960 160 0 0 {name=p63 lab=latch_x_bar}
C {devices/lab_pin.sym} 2100 160 0 1 {name=p64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 160 0 0 {name=MBUFFER_RN
W="tcleval([tilsa::size::get comparator buffer_wn])"
L="tcleval([tilsa::size::get comparator buffer_ln])"}
C {devices/lab_pin.sym} 2300 100 0 1 {name=p65 lab=latch_r_bar}
C {devices/lab_pin.sym} 2300 220 0 1 {name=p66 lab=vss}
C {devices/lab_pin.sym} 2220 160 0 0 {name=p67 lab=latch_r}
C {devices/lab_pin.sym} 2360 160 0 1 {name=p68 lab=vss}
C {inverter.sym} 200 480 0 0 {name=XJ1}
C {devices/lab_pin.sym} 120 480 0 0 {name=p69 lab=d}
C {devices/lab_pin.sym} 280 480 0 1 {name=p70 lab=x}
C {devices/lab_pin.sym} 200 400 0 1 {name=p71 lab=vdd}
C {devices/lab_pin.sym} 200 560 0 1 {name=p72 lab=vss}
C {devices/ipin.sym} -200 -150 0 0 {name=p73 lab=d}
C {devices/opin.sym} -200 -120 0 0 {name=p74 lab=q}
C {devices/iopin.sym} -200 -90 0 0 {name=p75 lab=vr}
C {devices/ipin.sym} -200 -30 0 0 {name=p77 lab=phi2_bar}
C {devices/iopin.sym} -200 0 0 0 {name=p78 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p79 lab=vss}
