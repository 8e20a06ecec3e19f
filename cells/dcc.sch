v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p5 lab=out}
C {opin.sym} -400 -500 0 0 {name=p6 lab=outb}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=trim0}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=trim1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=trim3}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=trim4}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=trim5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trim0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=trim0_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {inverted bit for the outb path, static} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MI0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=trim0_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=trim0}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MI1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=trim1}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=trim1_n}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=trim1_n}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=trim1}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MI2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=trim2}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=trim2_n}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MI2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=trim2_n}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=trim2}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MI3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=trim3}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=trim3_n}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MI3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=trim3_n}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=trim3}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MI4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=trim4}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=trim4_n}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MI4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=trim4_n}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=trim4}
C {lab_pin.sym} 280 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MI5p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=trim5}
C {lab_pin.sym} 540 250 0 1 {name=l43 lab=trim5_n}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MI5n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l45 lab=trim5_n}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=trim5}
C {lab_pin.sym} 800 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M1a l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l49 lab=bank_p_out}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 1060 250 0 1 {name=l51 lab=starved_out}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=vdd}
T {trim stage pull-up, starved by the bank} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M2a l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l53 lab=starved_out}
C {lab_pin.sym} 1280 220 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 1320 250 0 1 {name=l55 lab=bank_n_out}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=vss}
T {trim stage pull-down, starved by the bank} 1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=M3a l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1540 220 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1580 250 0 1 {name=l59 lab=bank_p_out}
C {lab_pin.sym} 1580 220 0 1 {name=l60 lab=vdd}
T {always on: 30 units, the weakest pull-up} 1520 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=M4a l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l61 lab=bank_n_out}
C {lab_pin.sym} 1800 220 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1840 250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1840 220 0 1 {name=l64 lab=vss}
T {always on: 14 units, the weakest pull-down} 1780 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M5a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=trim0}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=bank_p_out}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vdd}
T {1 unit, on while trim0 is low} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M11a l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l69 lab=bank_n_out}
C {lab_pin.sym} 240 440 0 0 {name=l70 lab=trim0}
C {lab_pin.sym} 280 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l72 lab=vss}
T {1 unit, on while trim0 is high} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M6a l=0.13u w=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l74 lab=trim1}
C {lab_pin.sym} 540 470 0 1 {name=l75 lab=bank_p_out}
C {lab_pin.sym} 540 440 0 1 {name=l76 lab=vdd}
T {2 units, on while trim1 is low} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M12a l=0.13u w=0.2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l77 lab=bank_n_out}
C {lab_pin.sym} 760 440 0 0 {name=l78 lab=trim1}
C {lab_pin.sym} 800 470 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l80 lab=vss}
T {2 units, on while trim1 is high} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M7a l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 440 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 1060 470 0 1 {name=l83 lab=bank_p_out}
C {lab_pin.sym} 1060 440 0 1 {name=l84 lab=vdd}
T {4 units, on while trim2 is low} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M13a l=0.13u w=0.2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l85 lab=bank_n_out}
C {lab_pin.sym} 1280 440 0 0 {name=l86 lab=trim2}
C {lab_pin.sym} 1320 470 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l88 lab=vss}
T {4 units, on while trim2 is high} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=M8a l=0.13u w=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1540 440 0 0 {name=l90 lab=trim3}
C {lab_pin.sym} 1580 470 0 1 {name=l91 lab=bank_p_out}
C {lab_pin.sym} 1580 440 0 1 {name=l92 lab=vdd}
T {8 units, on while trim3 is low} 1520 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=M14a l=0.13u w=0.2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l93 lab=bank_n_out}
C {lab_pin.sym} 1800 440 0 0 {name=l94 lab=trim3}
C {lab_pin.sym} 1840 470 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1840 440 0 1 {name=l96 lab=vss}
T {8 units, on while trim3 is high} 1780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M9a l=0.13u w=0.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=trim4}
C {lab_pin.sym} 20 690 0 1 {name=l99 lab=bank_p_out}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=vdd}
T {16 units, on while trim4 is low} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M15a l=0.13u w=0.2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l101 lab=bank_n_out}
C {lab_pin.sym} 240 660 0 0 {name=l102 lab=trim4}
C {lab_pin.sym} 280 690 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l104 lab=vss}
T {16 units, on while trim4 is high} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M10a l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 500 660 0 0 {name=l106 lab=trim5}
C {lab_pin.sym} 540 690 0 1 {name=l107 lab=bank_p_out}
C {lab_pin.sym} 540 660 0 1 {name=l108 lab=vdd}
T {32 units, on while trim5 is low} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M16a l=0.13u w=0.2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l109 lab=bank_n_out}
C {lab_pin.sym} 760 660 0 0 {name=l110 lab=trim5}
C {lab_pin.sym} 800 690 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l112 lab=vss}
T {32 units, on while trim5 is high} 740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M17a l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 660 0 0 {name=l114 lab=starved_out}
C {lab_pin.sym} 1060 690 0 1 {name=l115 lab=restored_out}
C {lab_pin.sym} 1060 660 0 1 {name=l116 lab=vdd}
T {restores the edges} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=M18a l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l117 lab=restored_out}
C {lab_pin.sym} 1280 660 0 0 {name=l118 lab=starved_out}
C {lab_pin.sym} 1320 690 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=M19a l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1540 660 0 0 {name=l122 lab=restored_out}
C {lab_pin.sym} 1580 690 0 1 {name=l123 lab=buffered_out}
C {lab_pin.sym} 1580 660 0 1 {name=l124 lab=vdd}
T {fanout near 1 into the driver} 1520 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=M20a l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l125 lab=buffered_out}
C {lab_pin.sym} 1800 660 0 0 {name=l126 lab=restored_out}
C {lab_pin.sym} 1840 690 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1840 660 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M21a l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=buffered_out}
C {lab_pin.sym} 20 910 0 1 {name=l131 lab=out}
C {lab_pin.sym} 20 880 0 1 {name=l132 lab=vdd}
T {driver, 20 fF of clock load} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M22a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l133 lab=out}
C {lab_pin.sym} 240 880 0 0 {name=l134 lab=buffered_out}
C {lab_pin.sym} 280 910 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=C1a model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l137 lab=starved_out}
C {lab_pin.sym} 520 910 0 1 {name=l138 lab=vss}
T {wire load 1f} 480 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=C2a model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 780 850 0 1 {name=l139 lab=restored_out}
C {lab_pin.sym} 780 910 0 1 {name=l140 lab=vss}
T {wire load 1f} 740 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 880 0 0 {name=C3a model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 1 {name=l141 lab=buffered_out}
C {lab_pin.sym} 1040 910 0 1 {name=l142 lab=vss}
T {wire load 1f} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=M1b l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l143 lab=bank_p_outb}
C {lab_pin.sym} 1280 880 0 0 {name=l144 lab=inn}
C {lab_pin.sym} 1320 910 0 1 {name=l145 lab=starved_outb}
C {lab_pin.sym} 1320 880 0 1 {name=l146 lab=vdd}
T {matches M1a} 1260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=M2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l147 lab=starved_outb}
C {lab_pin.sym} 1540 880 0 0 {name=l148 lab=inn}
C {lab_pin.sym} 1580 910 0 1 {name=l149 lab=bank_n_outb}
C {lab_pin.sym} 1580 880 0 1 {name=l150 lab=vss}
T {matches M2a} 1520 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 880 0 0 {name=M3b l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1800 880 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1840 910 0 1 {name=l153 lab=bank_p_outb}
C {lab_pin.sym} 1840 880 0 1 {name=l154 lab=vdd}
T {matches M3a} 1780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M4b l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l155 lab=bank_n_outb}
C {lab_pin.sym} -20 1100 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l158 lab=vss}
T {matches M4a} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=M5b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 240 1100 0 0 {name=l160 lab=trim0_n}
C {lab_pin.sym} 280 1130 0 1 {name=l161 lab=bank_p_outb}
C {lab_pin.sym} 280 1100 0 1 {name=l162 lab=vdd}
T {1 unit, on while trim0_n is low} 220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M11b l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l163 lab=bank_n_outb}
C {lab_pin.sym} 500 1100 0 0 {name=l164 lab=trim0_n}
C {lab_pin.sym} 540 1130 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 540 1100 0 1 {name=l166 lab=vss}
T {1 unit, on while trim0_n is high} 480 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1100 0 0 {name=M6b l=0.13u w=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 760 1100 0 0 {name=l168 lab=trim1_n}
C {lab_pin.sym} 800 1130 0 1 {name=l169 lab=bank_p_outb}
C {lab_pin.sym} 800 1100 0 1 {name=l170 lab=vdd}
T {2 units, on while trim1_n is low} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=M12b l=0.13u w=0.2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l171 lab=bank_n_outb}
C {lab_pin.sym} 1020 1100 0 0 {name=l172 lab=trim1_n}
C {lab_pin.sym} 1060 1130 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1060 1100 0 1 {name=l174 lab=vss}
T {2 units, on while trim1_n is high} 1000 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=M7b l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1280 1100 0 0 {name=l176 lab=trim2_n}
C {lab_pin.sym} 1320 1130 0 1 {name=l177 lab=bank_p_outb}
C {lab_pin.sym} 1320 1100 0 1 {name=l178 lab=vdd}
T {4 units, on while trim2_n is low} 1260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=M13b l=0.13u w=0.2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l179 lab=bank_n_outb}
C {lab_pin.sym} 1540 1100 0 0 {name=l180 lab=trim2_n}
C {lab_pin.sym} 1580 1130 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1580 1100 0 1 {name=l182 lab=vss}
T {4 units, on while trim2_n is high} 1520 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1100 0 0 {name=M8b l=0.13u w=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1800 1100 0 0 {name=l184 lab=trim3_n}
C {lab_pin.sym} 1840 1130 0 1 {name=l185 lab=bank_p_outb}
C {lab_pin.sym} 1840 1100 0 1 {name=l186 lab=vdd}
T {8 units, on while trim3_n is low} 1780 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M14b l=0.13u w=0.2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l187 lab=bank_n_outb}
C {lab_pin.sym} -20 1320 0 0 {name=l188 lab=trim3_n}
C {lab_pin.sym} 20 1350 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l190 lab=vss}
T {8 units, on while trim3_n is high} -40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=M9b l=0.13u w=0.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 240 1320 0 0 {name=l192 lab=trim4_n}
C {lab_pin.sym} 280 1350 0 1 {name=l193 lab=bank_p_outb}
C {lab_pin.sym} 280 1320 0 1 {name=l194 lab=vdd}
T {16 units, on while trim4_n is low} 220 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M15b l=0.13u w=0.2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l195 lab=bank_n_outb}
C {lab_pin.sym} 500 1320 0 0 {name=l196 lab=trim4_n}
C {lab_pin.sym} 540 1350 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=l198 lab=vss}
T {16 units, on while trim4_n is high} 480 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=M10b l=0.13u w=0.4u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 760 1320 0 0 {name=l200 lab=trim5_n}
C {lab_pin.sym} 800 1350 0 1 {name=l201 lab=bank_p_outb}
C {lab_pin.sym} 800 1320 0 1 {name=l202 lab=vdd}
T {32 units, on while trim5_n is low} 740 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M16b l=0.13u w=0.2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l203 lab=bank_n_outb}
C {lab_pin.sym} 1020 1320 0 0 {name=l204 lab=trim5_n}
C {lab_pin.sym} 1060 1350 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1060 1320 0 1 {name=l206 lab=vss}
T {32 units, on while trim5_n is high} 1000 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=M17b l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1280 1320 0 0 {name=l208 lab=starved_outb}
C {lab_pin.sym} 1320 1350 0 1 {name=l209 lab=restored_outb}
C {lab_pin.sym} 1320 1320 0 1 {name=l210 lab=vdd}
T {matches M17a} 1260 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1320 0 0 {name=M18b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 1 {name=l211 lab=restored_outb}
C {lab_pin.sym} 1540 1320 0 0 {name=l212 lab=starved_outb}
C {lab_pin.sym} 1580 1350 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1580 1320 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1320 0 0 {name=M19b l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1800 1320 0 0 {name=l216 lab=restored_outb}
C {lab_pin.sym} 1840 1350 0 1 {name=l217 lab=buffered_outb}
C {lab_pin.sym} 1840 1320 0 1 {name=l218 lab=vdd}
T {matches M19a} 1780 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M20b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l219 lab=buffered_outb}
C {lab_pin.sym} -20 1540 0 0 {name=l220 lab=restored_outb}
C {lab_pin.sym} 20 1570 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1540 0 0 {name=M21b l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 240 1540 0 0 {name=l224 lab=buffered_outb}
C {lab_pin.sym} 280 1570 0 1 {name=l225 lab=outb}
C {lab_pin.sym} 280 1540 0 1 {name=l226 lab=vdd}
T {matches M21a} 220 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M22b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l227 lab=outb}
C {lab_pin.sym} 500 1540 0 0 {name=l228 lab=buffered_outb}
C {lab_pin.sym} 540 1570 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 540 1540 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1540 0 0 {name=C1b model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1510 0 1 {name=l231 lab=starved_outb}
C {lab_pin.sym} 780 1570 0 1 {name=l232 lab=vss}
T {wire load 1f} 740 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1540 0 0 {name=C2b model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 1 {name=l233 lab=restored_outb}
C {lab_pin.sym} 1040 1570 0 1 {name=l234 lab=vss}
T {wire load 1f} 1000 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1540 0 0 {name=C3b model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 1 {name=l235 lab=buffered_outb}
C {lab_pin.sym} 1300 1570 0 1 {name=l236 lab=vss}
T {wire load 1f} 1260 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1540 0 0 {name=M23 l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1540 1540 0 0 {name=l238 lab=outb}
C {lab_pin.sym} 1580 1570 0 1 {name=l239 lab=out}
C {lab_pin.sym} 1580 1540 0 1 {name=l240 lab=vdd}
T {latch above the driver's size: out and outb cross together, which takes most of each path's own duty error out} 1520 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1540 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1510 0 1 {name=l241 lab=out}
C {lab_pin.sym} 1800 1540 0 0 {name=l242 lab=outb}
C {lab_pin.sym} 1840 1570 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1840 1540 0 1 {name=l244 lab=vss}
T {pmos-heavy, puts the crossing near half supply} 1780 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M25 l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l246 lab=out}
C {lab_pin.sym} 20 1790 0 1 {name=l247 lab=outb}
C {lab_pin.sym} 20 1760 0 1 {name=l248 lab=vdd}
T {matches M23} -40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l249 lab=outb}
C {lab_pin.sym} 240 1760 0 0 {name=l250 lab=out}
C {lab_pin.sym} 280 1790 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 280 1760 0 1 {name=l252 lab=vss}
T {matches M24} 220 1810 0 0 0.2 0.2 {}
