v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=0.13u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {gm 18 mS at slow, 125 C} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 w=2u l=0.13u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {matches M1} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 w=4u l=0.5u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=tail_gate}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {tail 5 mA, 50 x ib} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 w=4u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {ib_vco 100 uA in} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=40u m=1 model=rppd spiceprefix=X b=0 body=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=tail_gate}
T {tail gate filter, 21 kOhm} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=tail_gate}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=vss}
T {0.6 pF, pole near 13 MHz} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 200 0 0 {name=M5 w=2u l=0.13u ng=1 m=58 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 180 200 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=vctrl}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
T {varactor, K about 125 MHz/V} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 200 0 0 {name=M6 w=2u l=0.13u ng=1 m=58 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 380 200 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
T {matches M5} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2 w=24.45u l=24.45u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 600 230 0 0 {name=l30 lab=outn}
T {fixed tank cap, centres the bands} 630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C3 w=5.16u l=5.16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 800 230 0 0 {name=l32 lab=vss}
T {wire load 40 fF} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C4 w=5.16u l=5.16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=vss}
T {wire load 40 fF} 30 440 0 0 0.2 0.2 {}
