v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=in}
C {opin.sym} -400 -540 0 0 {name=p4 lab=out}
C {opin.sym} -400 -520 0 0 {name=p5 lab=outb}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=trim0}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=trim3}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=trim4}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=trim5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=source_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {trim stage pull-up, starved by the bank} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=source_n}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {trim stage pull-down, starved by the bank} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=source_p}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {always on: 30 units, the weakest pull-up} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=source_n}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {always on: 14 units, the weakest pull-down} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=source_p}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {1 unit, on while trim0 is low} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l21 lab=source_n}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} 20 470 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l24 lab=vss}
T {1 unit, on while trim0 is high} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 240 220 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 280 250 0 1 {name=l27 lab=source_p}
C {lab_pin.sym} 280 220 0 1 {name=l28 lab=vdd}
T {2 units, on while trim1 is low} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M12 l=0.13u w=0.2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l29 lab=source_n}
C {lab_pin.sym} 240 440 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 280 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l32 lab=vss}
T {2 units, on while trim1 is high} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=trim2}
C {lab_pin.sym} 540 250 0 1 {name=l35 lab=source_p}
C {lab_pin.sym} 540 220 0 1 {name=l36 lab=vdd}
T {4 units, on while trim2 is low} 480 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M13 l=0.13u w=0.2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l37 lab=source_n}
C {lab_pin.sym} 500 440 0 0 {name=l38 lab=trim2}
C {lab_pin.sym} 540 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=l40 lab=vss}
T {4 units, on while trim2 is high} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l42 lab=trim3}
C {lab_pin.sym} 800 250 0 1 {name=l43 lab=source_p}
C {lab_pin.sym} 800 220 0 1 {name=l44 lab=vdd}
T {8 units, on while trim3 is low} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M14 l=0.13u w=0.2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l45 lab=source_n}
C {lab_pin.sym} 760 440 0 0 {name=l46 lab=trim3}
C {lab_pin.sym} 800 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l48 lab=vss}
T {8 units, on while trim3 is high} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=trim4}
C {lab_pin.sym} 1060 250 0 1 {name=l51 lab=source_p}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=vdd}
T {16 units, on while trim4 is low} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M15 l=0.13u w=0.2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l53 lab=source_n}
C {lab_pin.sym} 1020 440 0 0 {name=l54 lab=trim4}
C {lab_pin.sym} 1060 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l56 lab=vss}
T {16 units, on while trim4 is high} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l58 lab=trim5}
C {lab_pin.sym} 1320 250 0 1 {name=l59 lab=source_p}
C {lab_pin.sym} 1320 220 0 1 {name=l60 lab=vdd}
T {32 units, on while trim5 is low} 1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M16 l=0.13u w=0.2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l61 lab=source_n}
C {lab_pin.sym} 1280 440 0 0 {name=l62 lab=trim5}
C {lab_pin.sym} 1320 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l64 lab=vss}
T {32 units, on while trim5 is high} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M17 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 20 690 0 1 {name=l67 lab=x}
C {lab_pin.sym} 20 660 0 1 {name=l68 lab=vdd}
T {restores the edges, its ratio sets the code at balance} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M18 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l69 lab=x}
C {lab_pin.sym} 240 660 0 0 {name=l70 lab=s1}
C {lab_pin.sym} 280 690 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M19 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 500 660 0 0 {name=l74 lab=x}
C {lab_pin.sym} 540 690 0 1 {name=l75 lab=a1}
C {lab_pin.sym} 540 660 0 1 {name=l76 lab=vdd}
T {out side} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l77 lab=a1}
C {lab_pin.sym} 760 660 0 0 {name=l78 lab=x}
C {lab_pin.sym} 800 690 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M21 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 660 0 0 {name=l82 lab=x}
C {lab_pin.sym} 1060 690 0 1 {name=l83 lab=b0}
C {lab_pin.sym} 1060 660 0 1 {name=l84 lab=vdd}
T {outb side, one inversion more} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l85 lab=b0}
C {lab_pin.sym} 1280 660 0 0 {name=l86 lab=x}
C {lab_pin.sym} 1320 690 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=M23 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1540 660 0 0 {name=l90 lab=b0}
C {lab_pin.sym} 1580 690 0 1 {name=l91 lab=b1}
C {lab_pin.sym} 1580 660 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l93 lab=b1}
C {lab_pin.sym} 1800 660 0 0 {name=l94 lab=b0}
C {lab_pin.sym} 1840 690 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1840 660 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M25 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=out}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vdd}
T {driver, 20 fF of clock load} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M26 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l101 lab=out}
C {lab_pin.sym} 240 880 0 0 {name=l102 lab=a1}
C {lab_pin.sym} 280 910 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M27 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 500 880 0 0 {name=l106 lab=b1}
C {lab_pin.sym} 540 910 0 1 {name=l107 lab=outb}
C {lab_pin.sym} 540 880 0 1 {name=l108 lab=vdd}
T {matches the out driver} 480 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=M28 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l109 lab=outb}
C {lab_pin.sym} 760 880 0 0 {name=l110 lab=b1}
C {lab_pin.sym} 800 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 880 0 0 {name=l114 lab=outb}
C {lab_pin.sym} 1060 910 0 1 {name=l115 lab=out}
C {lab_pin.sym} 1060 880 0 1 {name=l116 lab=vdd}
T {latch, a quarter of the driver, keeps out and outb complementary} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l117 lab=out}
C {lab_pin.sym} 1280 880 0 0 {name=l118 lab=outb}
C {lab_pin.sym} 1320 910 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1320 880 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1540 880 0 0 {name=l122 lab=out}
C {lab_pin.sym} 1580 910 0 1 {name=l123 lab=outb}
C {lab_pin.sym} 1580 880 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 880 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 1 {name=l125 lab=outb}
C {lab_pin.sym} 1800 880 0 0 {name=l126 lab=out}
C {lab_pin.sym} 1840 910 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1840 880 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C1 model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l129 lab=s1}
C {lab_pin.sym} 0 1130 0 1 {name=l130 lab=vss}
T {wire load 1f} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=C2 model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 1 {name=l131 lab=x}
C {lab_pin.sym} 260 1130 0 1 {name=l132 lab=vss}
T {wire load 1f} 220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=C3 model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l133 lab=a1}
C {lab_pin.sym} 520 1130 0 1 {name=l134 lab=vss}
T {wire load 1f} 480 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1100 0 0 {name=C4 model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=l135 lab=b0}
C {lab_pin.sym} 780 1130 0 1 {name=l136 lab=vss}
T {wire load 1f} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1100 0 0 {name=C5 model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=l137 lab=b1}
C {lab_pin.sym} 1040 1130 0 1 {name=l138 lab=vss}
T {wire load 1f} 1000 1150 0 0 0.2 0.2 {}
