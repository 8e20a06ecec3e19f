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
C {ipin.sym} -400 -520 0 0 {name=p5 lab=lean}
C {opin.sym} -400 -500 0 0 {name=p6 lab=cmp}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=pd}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=bias}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {12 uA reference} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R3 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 lab=bias}
C {lab_pin.sym} 1300 30 0 1 {name=l14 lab=reference_foot}
T {52 kohm} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M2 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l16 lab=bias}
C {lab_pin.sym} 1580 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=vdd}
T {tail, 4 x reference} 1520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=M3 l=1u w=20u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1800 0 0 0 {name=l20 lab=avg_out}
C {lab_pin.sym} 1840 30 0 1 {name=l21 lab=left}
C {lab_pin.sym} 1840 0 0 1 {name=l22 lab=tail}
T {wide pair in its own well, low offset} 1780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M4 l=1u w=20u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=avg_outb}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=right}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=tail}
T {matches M3} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M5 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l27 lab=left}
C {lab_pin.sym} 240 220 0 0 {name=l28 lab=left}
C {lab_pin.sym} 280 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l30 lab=vss}
T {mirror short enough to follow lean within 20 ns} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M6 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l31 lab=right}
C {lab_pin.sym} 500 220 0 0 {name=l32 lab=left}
C {lab_pin.sym} 540 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M7 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l36 lab=bias}
C {lab_pin.sym} 800 250 0 1 {name=l37 lab=second}
C {lab_pin.sym} 800 220 0 1 {name=l38 lab=vdd}
T {half the tail, as M6 carries} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M8 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l39 lab=second}
C {lab_pin.sym} 1020 220 0 0 {name=l40 lab=right}
C {lab_pin.sym} 1060 250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l42 lab=vss}
T {matches M6} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M9p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l44 lab=second}
C {lab_pin.sym} 1320 250 0 1 {name=l45 lab=cmp}
C {lab_pin.sym} 1320 220 0 1 {name=l46 lab=vdd}
T {to the synchroniser} 1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=M9n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l47 lab=cmp}
C {lab_pin.sym} 1540 220 0 0 {name=l48 lab=second}
C {lab_pin.sym} 1580 250 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1580 220 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 220 0 0 {name=M11p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1800 220 0 0 {name=l52 lab=lean}
C {lab_pin.sym} 1840 250 0 1 {name=l53 lab=lean_n}
C {lab_pin.sym} 1840 220 0 1 {name=l54 lab=vdd}
T {static between decisions} 1780 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M11n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l55 lab=lean_n}
C {lab_pin.sym} -20 440 0 0 {name=l56 lab=lean}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M13 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 240 440 0 0 {name=l60 lab=bias}
C {lab_pin.sym} 280 470 0 1 {name=l61 lab=shift}
C {lab_pin.sym} 280 440 0 1 {name=l62 lab=vdd}
T {about 1.5 uA, a deadband of 0.2 to 0.45% of the period} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l63 lab=shift}
C {lab_pin.sym} 500 440 0 0 {name=l64 lab=lean}
C {lab_pin.sym} 540 470 0 1 {name=l65 lab=right}
C {lab_pin.sym} 540 440 0 1 {name=l66 lab=vdd}
T {lean low: adds to the outb side, lowers the threshold} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l67 lab=shift}
C {lab_pin.sym} 760 440 0 0 {name=l68 lab=lean_n}
C {lab_pin.sym} 800 470 0 1 {name=l69 lab=left}
C {lab_pin.sym} 800 440 0 1 {name=l70 lab=vdd}
T {lean high: adds to the out side, raises the threshold} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l1001 lab=reference_foot}
C {lab_pin.sym} 1020 440 0 0 {name=l1002 lab=pd_b}
C {lab_pin.sym} 1060 470 0 1 {name=l1003 lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l1004 lab=vss}
T {opens the reference in power-down, under 1% of R3 when on} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l1005 lab=vdd}
C {lab_pin.sym} 1280 440 0 0 {name=l1006 lab=pd_b}
C {lab_pin.sym} 1320 470 0 1 {name=l1007 lab=bias}
C {lab_pin.sym} 1320 440 0 1 {name=l1008 lab=vdd}
T {power-down: bias to vdd stops the reference, the tail, M7 and M13} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l1009 lab=second}
C {lab_pin.sym} 1540 440 0 0 {name=l1010 lab=pd}
C {lab_pin.sym} 1580 470 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l1012 lab=vss}
T {power-down: second low, cmp high} 1520 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 440 0 0 {name=M19p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l1013 lab=vdd}
C {lab_pin.sym} 1800 440 0 0 {name=l1014 lab=pd}
C {lab_pin.sym} 1840 470 0 1 {name=l1015 lab=pd_b}
C {lab_pin.sym} 1840 440 0 1 {name=l1016 lab=vdd}
T {pd complement, static} 1780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M19n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l1017 lab=pd_b}
C {lab_pin.sym} -20 660 0 0 {name=l1018 lab=pd}
C {lab_pin.sym} 20 690 0 1 {name=l1019 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l1020 lab=vss}
