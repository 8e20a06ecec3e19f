v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small input load on the tank} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 w=2u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {matches M1} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 w=2u l=0.5u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {tail 1.5 mA, 30 x ib} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {ib_cml 50 uA in} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=1.3u m=1 model=rppd spiceprefix=X b=0 body=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=outp}
T {load, 0.5 V swing} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=1u l=1.3u m=1 model=rppd spiceprefix=X b=0 body=vss}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=outn}
T {matches R1} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C1 w=1.83u l=1.83u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 200 230 0 0 {name=l22 lab=vss}
T {wire load 5 fF} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C2 w=1.83u l=1.83u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 400 230 0 0 {name=l24 lab=vss}
T {wire load 5 fF} 430 240 0 0 0.2 0.2 {}
