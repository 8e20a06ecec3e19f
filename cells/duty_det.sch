v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=outb}
C {opin.sym} -400 -520 0 0 {name=p5 lab=cmp}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=280u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=avg_out}
T {140 kohm} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R2 w=0.5u l=280u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=outb}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=avg_outb}
T {matches R1} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=avg_out}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=vss}
T {250 fF, 36 ns with R1, 29 ns at the fast corner} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=avg_outb}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=vss}
T {matches C1} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=bias}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=vdd}
T {12 uA reference} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=R3 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 1 {name=l13 lab=bias}
C {lab_pin.sym} 260 250 0 1 {name=l14 lab=vss}
T {52 kohm} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M2 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l16 lab=bias}
C {lab_pin.sym} 540 250 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 540 220 0 1 {name=l18 lab=vdd}
T {tail, 4 x reference} 480 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M3 l=1u w=20u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l19 lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l20 lab=avg_out}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=left}
C {lab_pin.sym} 20 440 0 1 {name=l22 lab=tail}
T {wide pair in its own well, low offset} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M4 l=1u w=20u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 240 440 0 0 {name=l24 lab=avg_outb}
C {lab_pin.sym} 280 470 0 1 {name=l25 lab=right}
C {lab_pin.sym} 280 440 0 1 {name=l26 lab=tail}
T {matches M3} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M5 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l27 lab=left}
C {lab_pin.sym} 500 440 0 0 {name=l28 lab=left}
C {lab_pin.sym} 540 470 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=l30 lab=vss}
T {long mirror, low offset} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M6 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l31 lab=right}
C {lab_pin.sym} 760 440 0 0 {name=l32 lab=left}
C {lab_pin.sym} 800 470 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M7 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l36 lab=bias}
C {lab_pin.sym} 20 690 0 1 {name=l37 lab=second}
C {lab_pin.sym} 20 660 0 1 {name=l38 lab=vdd}
T {half the tail, as M6 carries} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M8 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l39 lab=second}
C {lab_pin.sym} 240 660 0 0 {name=l40 lab=right}
C {lab_pin.sym} 280 690 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l42 lab=vss}
T {matches M6} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 500 660 0 0 {name=l44 lab=second}
C {lab_pin.sym} 540 690 0 1 {name=l45 lab=cmp}
C {lab_pin.sym} 540 660 0 1 {name=l46 lab=vdd}
T {to the synchroniser} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l47 lab=cmp}
C {lab_pin.sym} 760 660 0 0 {name=l48 lab=second}
C {lab_pin.sym} 800 690 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l50 lab=vss}
