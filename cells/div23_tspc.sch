v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=clkb}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=p}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=modin}
C {opin.sym} -400 -480 0 0 {name=p7 lab=out}
C {opin.sym} -400 -460 0 0 {name=p8 lab=outb}
C {opin.sym} -400 -440 0 0 {name=p9 lab=modout}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fo}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=f1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {AOI21 pull-up, 3 in series} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MF2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=f1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=q}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=f2}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MF3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=f1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=p}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=f2}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MF4 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=f2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=xf}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MF5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=xf}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=fo}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MF6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=xf}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=q}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=f3}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MF7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=f3}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=p}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MF8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=yf}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=vdd}
T {precharge, unit} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MF9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l33 lab=yf}
C {lab_pin.sym} 240 220 0 0 {name=l34 lab=xf}
C {lab_pin.sym} 280 250 0 1 {name=l35 lab=f4}
C {lab_pin.sym} 280 220 0 1 {name=l36 lab=vss}
T {2.7x with MF10, evaluates in the short clock pulse after a swallow} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MF10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l37 lab=f4}
C {lab_pin.sym} 500 220 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 540 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MF11 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l42 lab=yf}
C {lab_pin.sym} 800 250 0 1 {name=l43 lab=fo}
C {lab_pin.sym} 800 220 0 1 {name=l44 lab=vdd}
T {2.5x, drives outb and the mod nand inside that pulse} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MF12 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l45 lab=fo}
C {lab_pin.sym} 1020 220 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1060 250 0 1 {name=l47 lab=f5}
C {lab_pin.sym} 1060 220 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MF13 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l49 lab=f5}
C {lab_pin.sym} 1280 220 0 0 {name=l50 lab=yf}
C {lab_pin.sym} 1320 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MF14p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1540 220 0 0 {name=l54 lab=fo}
C {lab_pin.sym} 1580 250 0 1 {name=l55 lab=outb}
C {lab_pin.sym} 1580 220 0 1 {name=l56 lab=vdd}
T {next cell clkb} 1520 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MF14n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l57 lab=outb}
C {lab_pin.sym} 1800 220 0 0 {name=l58 lab=fo}
C {lab_pin.sym} 1840 250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1840 220 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MF15p l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l62 lab=outb}
C {lab_pin.sym} 20 470 0 1 {name=l63 lab=out}
C {lab_pin.sym} 20 440 0 1 {name=l64 lab=vdd}
T {next cell clk} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MF15n l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l65 lab=out}
C {lab_pin.sym} 240 440 0 0 {name=l66 lab=outb}
C {lab_pin.sym} 280 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MM1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l70 lab=modin}
C {lab_pin.sym} 20 690 0 1 {name=l71 lab=m1}
C {lab_pin.sym} 20 660 0 1 {name=l72 lab=vdd}
T {unit 2 / 1.5 um} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=MM2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 240 660 0 0 {name=l74 lab=fo}
C {lab_pin.sym} 280 690 0 1 {name=l75 lab=m1}
C {lab_pin.sym} 280 660 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=MM3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l77 lab=m1}
C {lab_pin.sym} 500 660 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 540 690 0 1 {name=l79 lab=xm}
C {lab_pin.sym} 540 660 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MM4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l81 lab=xm}
C {lab_pin.sym} 760 660 0 0 {name=l82 lab=modin}
C {lab_pin.sym} 800 690 0 1 {name=l83 lab=m2}
C {lab_pin.sym} 800 660 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MM5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l85 lab=m2}
C {lab_pin.sym} 1020 660 0 0 {name=l86 lab=fo}
C {lab_pin.sym} 1060 690 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=MM6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l90 lab=clkb}
C {lab_pin.sym} 1320 690 0 1 {name=l91 lab=ym}
C {lab_pin.sym} 1320 660 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=MM7 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l93 lab=ym}
C {lab_pin.sym} 1540 660 0 0 {name=l94 lab=xm}
C {lab_pin.sym} 1580 690 0 1 {name=l95 lab=m3}
C {lab_pin.sym} 1580 660 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=MM8 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l97 lab=m3}
C {lab_pin.sym} 1800 660 0 0 {name=l98 lab=clkb}
C {lab_pin.sym} 1840 690 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1840 660 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MM9 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l102 lab=ym}
C {lab_pin.sym} 20 910 0 1 {name=l103 lab=mob}
C {lab_pin.sym} 20 880 0 1 {name=l104 lab=vdd}
T {2x, mo1 fall into the cml switch} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MM10 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l105 lab=mob}
C {lab_pin.sym} 240 880 0 0 {name=l106 lab=clkb}
C {lab_pin.sym} 280 910 0 1 {name=l107 lab=m4}
C {lab_pin.sym} 280 880 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MM11 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l109 lab=m4}
C {lab_pin.sym} 500 880 0 0 {name=l110 lab=ym}
C {lab_pin.sym} 540 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=MM12p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 760 880 0 0 {name=l114 lab=mob}
C {lab_pin.sym} 800 910 0 1 {name=l115 lab=modout}
C {lab_pin.sym} 800 880 0 1 {name=l116 lab=vdd}
T {drives the cml gate switch} 740 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MM12n l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l117 lab=modout}
C {lab_pin.sym} 1020 880 0 0 {name=l118 lab=mob}
C {lab_pin.sym} 1060 910 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MQ1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=mob}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=q1}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vdd}
T {unit, half-period path} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=MQ2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l125 lab=q1}
C {lab_pin.sym} 240 1100 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 280 1130 0 1 {name=l127 lab=xq}
C {lab_pin.sym} 280 1100 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MQ3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l129 lab=xq}
C {lab_pin.sym} 500 1100 0 0 {name=l130 lab=mob}
C {lab_pin.sym} 540 1130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 540 1100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1100 0 0 {name=MQ4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 760 1100 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 800 1130 0 1 {name=l135 lab=yq}
C {lab_pin.sym} 800 1100 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MQ5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l137 lab=yq}
C {lab_pin.sym} 1020 1100 0 0 {name=l138 lab=xq}
C {lab_pin.sym} 1060 1130 0 1 {name=l139 lab=q2}
C {lab_pin.sym} 1060 1100 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MQ6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l141 lab=q2}
C {lab_pin.sym} 1280 1100 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 1320 1130 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 1100 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1100 0 0 {name=MQ7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1540 1100 0 0 {name=l146 lab=yq}
C {lab_pin.sym} 1580 1130 0 1 {name=l147 lab=q}
C {lab_pin.sym} 1580 1100 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1100 0 0 {name=MQ8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 1 {name=l149 lab=q}
C {lab_pin.sym} 1800 1100 0 0 {name=l150 lab=clk}
C {lab_pin.sym} 1840 1130 0 1 {name=l151 lab=q3}
C {lab_pin.sym} 1840 1100 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MQ9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l153 lab=q3}
C {lab_pin.sym} -20 1320 0 0 {name=l154 lab=yq}
C {lab_pin.sym} 20 1350 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1320 0 0 {name=CW1 model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1290 0 1 {name=l157 lab=out}
C {lab_pin.sym} 260 1350 0 1 {name=l158 lab=vss}
T {wire load 3f} 220 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1320 0 0 {name=CW2 model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l159 lab=outb}
C {lab_pin.sym} 520 1350 0 1 {name=l160 lab=vss}
T {wire load 3f} 480 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1320 0 0 {name=CW3 model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1290 0 1 {name=l161 lab=fo}
C {lab_pin.sym} 780 1350 0 1 {name=l162 lab=vss}
T {wire load 1f} 740 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1320 0 0 {name=CW4 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 1 {name=l163 lab=modout}
C {lab_pin.sym} 1040 1350 0 1 {name=l164 lab=vss}
T {wire load 2f} 1000 1370 0 0 0.2 0.2 {}
