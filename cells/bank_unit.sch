v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=6.75u l=6.75u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bottom_p}
T {one LSB, about 30 MHz} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 w=6.75u l=6.75u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=bottom_n}
T {matches C1} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=bottom_p}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=bottom_n}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {35 Ohm on, Q near 30} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bottom_p}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {pull-down} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=bottom_n}
C {lab_pin.sym} 780 0 0 1 {name=l14 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
T {pull-down} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=0.5u l=100u m=1 model=rppd spiceprefix=X b=0 body=vss}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=bottom_p}
T {lifts the off plates to vdd} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R2 w=0.5u l=100u m=1 model=rppd spiceprefix=X b=0 body=vss}
C {lab_pin.sym} 200 170 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 200 230 0 0 {name=l20 lab=bottom_n}
T {matches R1} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C3 w=1.15u l=1.15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=bottom_p}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=vss}
T {wire load 2 fF} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C4 w=1.15u l=1.15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l23 lab=bottom_n}
C {lab_pin.sym} 600 230 0 0 {name=l24 lab=vss}
T {wire load 2 fF} 630 240 0 0 0.2 0.2 {}
T {The bottom plates sit at vdd through R1 and R2 while en is low, so the tank swing cannot forward-bias the switch junctions.} 0 -500 0 0 0.3 0.3 {}
