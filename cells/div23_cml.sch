v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=clkp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=clkn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=mo}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=p}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=ib}
C {opin.sym} -400 -460 0 0 {name=p8 lab=outp}
C {opin.sym} -400 -440 0 0 {name=p9 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {50 uA unit} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RB1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=vbn}
T {10k gate filter} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CB1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=vss}
T {tail gate filter} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RV1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 30 0 1 {name=l10 lab=vcm}
T {vcm 2/3 vdd} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RV2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 1040 30 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CV1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} 1300 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CK1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l15 lab=clkp}
C {lab_pin.sym} 1560 30 0 1 {name=l16 lab=ckp}
T {150f coupling} 1520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=CK2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=clkn}
C {lab_pin.sym} 1820 30 0 1 {name=l18 lab=ckn}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RK1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 0 250 0 1 {name=l20 lab=ckp}
T {5k, settles in 1 ns} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RK2 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 260 250 0 1 {name=l22 lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MT1 l=0.26u w=8u ng=4 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l23 lab=t1}
C {lab_pin.sym} -20 440 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l26 lab=vss}
T {tail 500 uA} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MC1a l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l27 lab=s1}
C {lab_pin.sym} 240 440 0 0 {name=l28 lab=ckn}
C {lab_pin.sym} 280 470 0 1 {name=l29 lab=t1}
C {lab_pin.sym} 280 440 0 1 {name=l30 lab=vss}
T {clock pair} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MC1b l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l31 lab=h1}
C {lab_pin.sym} 500 440 0 0 {name=l32 lab=ckp}
C {lab_pin.sym} 540 470 0 1 {name=l33 lab=t1}
C {lab_pin.sym} 540 440 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MD1a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 760 440 0 0 {name=l36 lab=fon}
C {lab_pin.sym} 800 470 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 800 440 0 1 {name=l38 lab=vss}
T {steers the whole tail} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MD1b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 1020 440 0 0 {name=l40 lab=fop}
C {lab_pin.sym} 1060 470 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 1060 440 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MH1a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 1280 440 0 0 {name=l44 lab=outp}
C {lab_pin.sym} 1320 470 0 1 {name=l45 lab=h1}
C {lab_pin.sym} 1320 440 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MH1b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 1540 440 0 0 {name=l48 lab=outn}
C {lab_pin.sym} 1580 470 0 1 {name=l49 lab=h1}
C {lab_pin.sym} 1580 440 0 1 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 440 0 0 {name=RL1a w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 470 0 1 {name=l52 lab=outp}
T {1.85k, 0.4 V swing at slow} 1780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RL1b w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 0 690 0 1 {name=l54 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=CW1a model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 260 690 0 1 {name=l56 lab=vss}
T {wire load 3f} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=CW1b model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 520 690 0 1 {name=l58 lab=vss}
T {wire load 3f} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MT5 l=0.26u w=8u ng=4 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l59 lab=t5}
C {lab_pin.sym} -20 880 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 20 910 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l62 lab=vss}
T {1.3x latch, a 2x force drops the common mode and starves cml2cmos} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MF5a l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 240 880 0 0 {name=l64 lab=sp}
C {lab_pin.sym} 280 910 0 1 {name=l65 lab=t5}
C {lab_pin.sym} 280 880 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MF5b l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 500 880 0 0 {name=l68 lab=sn}
C {lab_pin.sym} 540 910 0 1 {name=l69 lab=t5}
C {lab_pin.sym} 540 880 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MT2 l=0.26u w=8u ng=4 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l71 lab=t2}
C {lab_pin.sym} -20 1100 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 20 1130 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l74 lab=vss}
T {tail 500 uA} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MC2a l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l75 lab=s2}
C {lab_pin.sym} 240 1100 0 0 {name=l76 lab=ckp}
C {lab_pin.sym} 280 1130 0 1 {name=l77 lab=t2}
C {lab_pin.sym} 280 1100 0 1 {name=l78 lab=vss}
T {clock pair} 220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MC2b l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l79 lab=h2}
C {lab_pin.sym} 500 1100 0 0 {name=l80 lab=ckn}
C {lab_pin.sym} 540 1130 0 1 {name=l81 lab=t2}
C {lab_pin.sym} 540 1100 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MD2a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l83 lab=fon}
C {lab_pin.sym} 760 1100 0 0 {name=l84 lab=outp}
C {lab_pin.sym} 800 1130 0 1 {name=l85 lab=s2}
C {lab_pin.sym} 800 1100 0 1 {name=l86 lab=vss}
T {steers the whole tail} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MD2b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l87 lab=fop}
C {lab_pin.sym} 1020 1100 0 0 {name=l88 lab=outn}
C {lab_pin.sym} 1060 1130 0 1 {name=l89 lab=s2}
C {lab_pin.sym} 1060 1100 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MH2a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l91 lab=fon}
C {lab_pin.sym} 1280 1100 0 0 {name=l92 lab=fop}
C {lab_pin.sym} 1320 1130 0 1 {name=l93 lab=h2}
C {lab_pin.sym} 1320 1100 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=MH2b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l95 lab=fop}
C {lab_pin.sym} 1540 1100 0 0 {name=l96 lab=fon}
C {lab_pin.sym} 1580 1130 0 1 {name=l97 lab=h2}
C {lab_pin.sym} 1580 1100 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1100 0 0 {name=RL2a w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1070 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1820 1130 0 1 {name=l100 lab=fop}
T {1.85k, 0.4 V swing at slow} 1780 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RL2b w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 0 1350 0 1 {name=l102 lab=fon}
C {sg13g2_pr/cap_cmim.sym} 260 1320 0 0 {name=CW2a model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1290 0 1 {name=l103 lab=fop}
C {lab_pin.sym} 260 1350 0 1 {name=l104 lab=vss}
T {wire load 3f} 220 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1320 0 0 {name=CW2b model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l105 lab=fon}
C {lab_pin.sym} 520 1350 0 1 {name=l106 lab=vss}
T {wire load 3f} 480 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MT3 l=0.26u w=8u ng=4 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l107 lab=t3}
C {lab_pin.sym} -20 1540 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 20 1570 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l110 lab=vss}
T {tail 500 uA} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1540 0 0 {name=MC3a l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 1 {name=l111 lab=s3}
C {lab_pin.sym} 240 1540 0 0 {name=l112 lab=ckn}
C {lab_pin.sym} 280 1570 0 1 {name=l113 lab=t3}
C {lab_pin.sym} 280 1540 0 1 {name=l114 lab=vss}
T {clock pair} 220 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=MC3b l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l115 lab=h3}
C {lab_pin.sym} 500 1540 0 0 {name=l116 lab=ckp}
C {lab_pin.sym} 540 1570 0 1 {name=l117 lab=t3}
C {lab_pin.sym} 540 1540 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1540 0 0 {name=MD3a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1510 0 1 {name=l119 lab=m3n}
C {lab_pin.sym} 760 1540 0 0 {name=l120 lab=fop}
C {lab_pin.sym} 800 1570 0 1 {name=l121 lab=u3}
C {lab_pin.sym} 800 1540 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1540 0 0 {name=MD3b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 1 {name=l123 lab=m3p}
C {lab_pin.sym} 1020 1540 0 0 {name=l124 lab=fon}
C {lab_pin.sym} 1060 1570 0 1 {name=l125 lab=s3}
C {lab_pin.sym} 1060 1540 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1540 0 0 {name=MH3a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 1 {name=l127 lab=m3n}
C {lab_pin.sym} 1280 1540 0 0 {name=l128 lab=m3p}
C {lab_pin.sym} 1320 1570 0 1 {name=l129 lab=h3}
C {lab_pin.sym} 1320 1540 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1540 0 0 {name=MH3b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 1 {name=l131 lab=m3p}
C {lab_pin.sym} 1540 1540 0 0 {name=l132 lab=m3n}
C {lab_pin.sym} 1580 1570 0 1 {name=l133 lab=h3}
C {lab_pin.sym} 1580 1540 0 1 {name=l134 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 1540 0 0 {name=RL3a w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1510 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1820 1570 0 1 {name=l136 lab=m3p}
T {1.85k, 0.4 V swing at slow} 1780 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=RL3b w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1730 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 0 1790 0 1 {name=l138 lab=m3n}
C {sg13g2_pr/cap_cmim.sym} 260 1760 0 0 {name=CW3a model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1730 0 1 {name=l139 lab=m3p}
C {lab_pin.sym} 260 1790 0 1 {name=l140 lab=vss}
T {wire load 3f} 220 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1760 0 0 {name=CW3b model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l141 lab=m3n}
C {lab_pin.sym} 520 1790 0 1 {name=l142 lab=vss}
T {wire load 3f} 480 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MG3a l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l143 lab=u3}
C {lab_pin.sym} -20 1980 0 0 {name=l144 lab=mo}
C {lab_pin.sym} 20 2010 0 1 {name=l145 lab=v3}
C {lab_pin.sym} 20 1980 0 1 {name=l146 lab=vss}
T {and with mo and p, cmos levels} -40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1980 0 0 {name=MG3b l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1950 0 1 {name=l147 lab=v3}
C {lab_pin.sym} 240 1980 0 0 {name=l148 lab=p}
C {lab_pin.sym} 280 2010 0 1 {name=l149 lab=s3}
C {lab_pin.sym} 280 1980 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MT4 l=0.26u w=8u ng=4 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l151 lab=t4}
C {lab_pin.sym} -20 2200 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 20 2230 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l154 lab=vss}
T {tail 500 uA} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=MC4a l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 1 {name=l155 lab=s4}
C {lab_pin.sym} 240 2200 0 0 {name=l156 lab=ckp}
C {lab_pin.sym} 280 2230 0 1 {name=l157 lab=t4}
C {lab_pin.sym} 280 2200 0 1 {name=l158 lab=vss}
T {clock pair} 220 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MC4b l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l159 lab=h4}
C {lab_pin.sym} 500 2200 0 0 {name=l160 lab=ckn}
C {lab_pin.sym} 540 2230 0 1 {name=l161 lab=t4}
C {lab_pin.sym} 540 2200 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2200 0 0 {name=MD4a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l163 lab=sn}
C {lab_pin.sym} 760 2200 0 0 {name=l164 lab=m3p}
C {lab_pin.sym} 800 2230 0 1 {name=l165 lab=s4}
C {lab_pin.sym} 800 2200 0 1 {name=l166 lab=vss}
T {steers the whole tail} 740 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MD4b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l167 lab=sp}
C {lab_pin.sym} 1020 2200 0 0 {name=l168 lab=m3n}
C {lab_pin.sym} 1060 2230 0 1 {name=l169 lab=s4}
C {lab_pin.sym} 1060 2200 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MH4a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l171 lab=sn}
C {lab_pin.sym} 1280 2200 0 0 {name=l172 lab=sp}
C {lab_pin.sym} 1320 2230 0 1 {name=l173 lab=h4}
C {lab_pin.sym} 1320 2200 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2200 0 0 {name=MH4b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l175 lab=sp}
C {lab_pin.sym} 1540 2200 0 0 {name=l176 lab=sn}
C {lab_pin.sym} 1580 2230 0 1 {name=l177 lab=h4}
C {lab_pin.sym} 1580 2200 0 1 {name=l178 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 2200 0 0 {name=RL4a w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1820 2230 0 1 {name=l180 lab=sp}
T {1.85k, 0.4 V swing at slow} 1780 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2420 0 0 {name=RL4b w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2390 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 0 2450 0 1 {name=l182 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 260 2420 0 0 {name=CW4a model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 260 2390 0 1 {name=l183 lab=sp}
C {lab_pin.sym} 260 2450 0 1 {name=l184 lab=vss}
T {wire load 3f} 220 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2420 0 0 {name=CW4b model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2390 0 1 {name=l185 lab=sn}
C {lab_pin.sym} 520 2450 0 1 {name=l186 lab=vss}
T {wire load 3f} 480 2470 0 0 0.2 0.2 {}
