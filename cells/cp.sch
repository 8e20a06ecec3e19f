v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=dnb}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=out}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=ib}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=en}
C {ipin.sym} -600 -420 0 0 {name=p10 lab=bleed_en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 -300 0 0 {name=l1 lab=en}
C {lab_pin.sym} -360 -300 0 1 {name=l2 lab=enb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 -200 0 0 {name=l3 lab=bleed_en}
C {lab_pin.sym} -360 -200 0 1 {name=l4 lab=bleed_enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {20 uA diode, 1/5 of the pump source} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=en}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
T {enable pass gate, no dc current} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 600 30 0 1 {name=l18 lab=vss}
T {vbn filter} 630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=vbp0}
C {lab_pin.sym} 20 230 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M5 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=vbp0}
C {lab_pin.sym} 220 170 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=vbp0}
C {lab_pin.sym} 220 200 0 1 {name=l26 lab=vdd}
T {20 uA reference for tails and vcn} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=vcn}
C {lab_pin.sym} 420 170 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l29 lab=vbp0}
C {lab_pin.sym} 420 200 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l31 lab=vcn}
C {lab_pin.sym} 620 230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 620 200 0 1 {name=l34 lab=vss}
T {weak diode puts vcn about 0.35 V above vbn} 660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=vcp}
C {lab_pin.sym} 20 430 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l39 lab=vcp}
C {lab_pin.sym} 220 370 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} 220 400 0 1 {name=l42 lab=vdd}
T {weak diode keeps vcp low, so the up cascode has headroom at 0.9 V} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 400 430 0 1 {name=l44 lab=vcp}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l45 lab=vcn}
C {lab_pin.sym} 600 430 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M10 l=2u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l47 lab=ap}
C {lab_pin.sym} 20 670 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 20 700 0 1 {name=l50 lab=vdd}
T {100 uA up source} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M11 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l51 lab=bp}
C {lab_pin.sym} 220 670 0 1 {name=l52 lab=ap}
C {lab_pin.sym} 180 700 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 220 700 0 1 {name=l54 lab=vdd}
T {switch: about 20 mV at 100 uA} 260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M12 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l55 lab=bpd}
C {lab_pin.sym} 420 670 0 1 {name=l56 lab=ap}
C {lab_pin.sym} 380 700 0 0 {name=l57 lab=up}
C {lab_pin.sym} 420 700 0 1 {name=l58 lab=vdd}
T {steers the source to the dump while up is low} 460 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=M13 l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l59 lab=out}
C {lab_pin.sym} 620 670 0 1 {name=l60 lab=bp}
C {lab_pin.sym} 580 700 0 0 {name=l61 lab=vcp}
C {lab_pin.sym} 620 700 0 1 {name=l62 lab=vdd}
T {wide cascode, triode near 0.9 V} 660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M14 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=out}
C {lab_pin.sym} 20 930 0 1 {name=l64 lab=bn}
C {lab_pin.sym} -20 900 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 20 900 0 1 {name=l66 lab=vss}
T {cascode, triode near 0.3 V} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M15 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l67 lab=bnd}
C {lab_pin.sym} 220 930 0 1 {name=l68 lab=an}
C {lab_pin.sym} 180 900 0 0 {name=l69 lab=dnb}
C {lab_pin.sym} 220 900 0 1 {name=l70 lab=vss}
T {steers the source to the dump while dn is low} 260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M16 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l71 lab=bn}
C {lab_pin.sym} 420 930 0 1 {name=l72 lab=an}
C {lab_pin.sym} 380 900 0 0 {name=l73 lab=dn}
C {lab_pin.sym} 420 900 0 1 {name=l74 lab=vss}
T {switch: about 10 mV at 100 uA} 460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M17 l=2u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l75 lab=an}
C {lab_pin.sym} 620 930 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 620 900 0 1 {name=l78 lab=vss}
T {100 uA down source} 660 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M39 l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 670 0 1 {name=l80 lab=bpd}
C {lab_pin.sym} 780 700 0 0 {name=l81 lab=vcp}
C {lab_pin.sym} 820 700 0 1 {name=l82 lab=vdd}
T {dump cascode holds ap where the output cascode does} 860 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M40 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 930 0 1 {name=l84 lab=bnd}
C {lab_pin.sym} 780 900 0 0 {name=l85 lab=vcn}
C {lab_pin.sym} 820 900 0 1 {name=l86 lab=vss}
T {dump cascode holds an where the output cascode does} 860 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M18 l=2u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=apr}
C {lab_pin.sym} 20 1170 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vdd}
T {replica: full size for matching} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M19 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l93 lab=bpr}
C {lab_pin.sym} 220 1170 0 1 {name=l94 lab=apr}
C {lab_pin.sym} 180 1200 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M20 l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l97 lab=rep}
C {lab_pin.sym} 420 1170 0 1 {name=l98 lab=bpr}
C {lab_pin.sym} 380 1200 0 0 {name=l99 lab=vcp}
C {lab_pin.sym} 420 1200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M21 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l101 lab=rep}
C {lab_pin.sym} 20 1430 0 1 {name=l102 lab=bnr}
C {lab_pin.sym} -20 1400 0 0 {name=l103 lab=vcn}
C {lab_pin.sym} 20 1400 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M22 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l105 lab=bnr}
C {lab_pin.sym} 220 1430 0 1 {name=l106 lab=anr}
C {lab_pin.sym} 180 1400 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M23 l=2u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l109 lab=anr}
C {lab_pin.sym} 420 1430 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l111 lab=vbn}
C {lab_pin.sym} 420 1400 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=C5 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 600 1330 0 1 {name=l114 lab=rep}
T {miller compensation, sized on the extracted cell} 630 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M24 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l115 lab=tn}
C {lab_pin.sym} 20 1730 0 1 {name=l116 lab=vss}
C {lab_pin.sym} -20 1700 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 20 1700 0 1 {name=l118 lab=vss}
T {10 uA tail} 60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=M25 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l119 lab=na}
C {lab_pin.sym} 220 1730 0 1 {name=l120 lab=tn}
C {lab_pin.sym} 180 1700 0 0 {name=l121 lab=rep}
C {lab_pin.sym} 220 1700 0 1 {name=l122 lab=vss}
T {long pair for low offset} 260 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=M26 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l123 lab=vbp}
C {lab_pin.sym} 420 1730 0 1 {name=l124 lab=tn}
C {lab_pin.sym} 380 1700 0 0 {name=l125 lab=out}
C {lab_pin.sym} 420 1700 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=M27 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l127 lab=na}
C {lab_pin.sym} 220 1470 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 180 1500 0 0 {name=l129 lab=na}
C {lab_pin.sym} 220 1500 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M28 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l131 lab=vbp}
C {lab_pin.sym} 420 1470 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l133 lab=na}
C {lab_pin.sym} 420 1500 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M29 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l135 lab=tp}
C {lab_pin.sym} 820 1470 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l137 lab=vbp0}
C {lab_pin.sym} 820 1500 0 1 {name=l138 lab=vdd}
T {10 uA tail} 860 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M30 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l139 lab=pa}
C {lab_pin.sym} 1020 1570 0 1 {name=l140 lab=tp}
C {lab_pin.sym} 980 1600 0 0 {name=l141 lab=rep}
C {lab_pin.sym} 1020 1600 0 1 {name=l142 lab=vdd}
T {long pair for low offset} 1060 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M31 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l143 lab=vbp}
C {lab_pin.sym} 1220 1570 0 1 {name=l144 lab=tp}
C {lab_pin.sym} 1180 1600 0 0 {name=l145 lab=out}
C {lab_pin.sym} 1220 1600 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=M32 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l147 lab=pa}
C {lab_pin.sym} 1020 1830 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l149 lab=pa}
C {lab_pin.sym} 1020 1800 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M33 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l151 lab=vbp}
C {lab_pin.sym} 1220 1830 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l153 lab=pa}
C {lab_pin.sym} 1220 1800 0 1 {name=l154 lab=vss}
T {two input pairs cover the 0.3 to 0.9 V output range} 800 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l155 lab=vbp}
C {lab_pin.sym} 1420 1470 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1380 1500 0 0 {name=l157 lab=en}
C {lab_pin.sym} 1420 1500 0 1 {name=l158 lab=vdd}
T {off: source gate to vdd} 1460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l159 lab=vbn}
C {lab_pin.sym} 20 2130 0 1 {name=l160 lab=vbl}
C {lab_pin.sym} -20 2100 0 0 {name=l161 lab=bleed_en}
C {lab_pin.sym} 20 2100 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l163 lab=vbl}
C {lab_pin.sym} 220 2130 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 180 2100 0 0 {name=l165 lab=bleed_enb}
C {lab_pin.sym} 220 2100 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M37 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l167 lab=abl}
C {lab_pin.sym} 420 2130 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 380 2100 0 0 {name=l169 lab=vbl}
C {lab_pin.sym} 420 2100 0 1 {name=l170 lab=vss}
T {20 uA bleed, 0.2 of the pump} 460 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=M38 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l171 lab=out}
C {lab_pin.sym} 620 2130 0 1 {name=l172 lab=abl}
C {lab_pin.sym} 580 2100 0 0 {name=l173 lab=vcn}
C {lab_pin.sym} 620 2100 0 1 {name=l174 lab=vss}
T {bleed cascode} 660 2090 0 0 0.2 0.2 {}
