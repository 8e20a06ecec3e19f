v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=pd}
C {opin.sym} -200 120 0 0 {name=p4 lab=ib_vco}
C {opin.sym} -200 160 0 0 {name=p5 lab=ib_cp}
C {opin.sym} -200 200 0 0 {name=p6 lab=ib_cml1}
C {opin.sym} -200 240 0 0 {name=p7 lab=ib_cml2}
C {opin.sym} -200 280 0 0 {name=p8 lab=ib_cml3}
C {opin.sym} -200 320 0 0 {name=p9 lab=vlo}
C {opin.sym} -200 360 0 0 {name=p10 lab=vmid}
C {opin.sym} -200 400 0 0 {name=p11 lab=vhi}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=pd}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=pdb}
T {power-down inverter} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R1 w=1u l=153.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=ladder1}
T {vref = vdd/3, 10 uA, 1 um wide for matching} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R2 w=1u l=153.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=ladder1}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=vref}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R3 w=1u l=153.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=vref}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=ladder0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=ladder0}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {80 ohm, 0.1% of vref} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=tail_bias}
C {lab_pin.sym} 1320 30 0 1 {name=l15 lab=tail_bias}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M3 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=tail_bias}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {long channel as load, about 4 uA} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 240 220 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 280 250 0 1 {name=l23 lab=tail_bias}
C {lab_pin.sym} 280 220 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M5 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l26 lab=tail_bias}
C {lab_pin.sym} 540 250 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 540 220 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M6 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 760 220 0 0 {name=l30 lab=vr}
C {lab_pin.sym} 800 250 0 1 {name=l31 lab=amp}
C {lab_pin.sym} 800 220 0 1 {name=l32 lab=vdd}
T {n-well at vdd to block a drain diode path in power-down} 720 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M7 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1020 220 0 0 {name=l34 lab=vref}
C {lab_pin.sym} 1060 250 0 1 {name=l35 lab=pg}
C {lab_pin.sym} 1060 220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M8 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l37 lab=amp}
C {lab_pin.sym} 1280 220 0 0 {name=l38 lab=amp}
C {lab_pin.sym} 1320 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M9 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=pg}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=amp}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 240 440 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 280 470 0 1 {name=l47 lab=pg}
C {lab_pin.sym} 280 440 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 520 470 0 1 {name=l50 lab=pg}
T {dominant pole, 0.6 pF} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M11 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 760 440 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 800 470 0 1 {name=l53 lab=source0}
C {lab_pin.sym} 800 440 0 1 {name=l54 lab=vdd}
T {10 uA unit} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M12 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l55 lab=source0}
C {lab_pin.sym} 1020 440 0 0 {name=l56 lab=vr}
C {lab_pin.sym} 1060 470 0 1 {name=l57 lab=vr}
C {lab_pin.sym} 1060 440 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=R4 w=1u l=51.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 410 0 1 {name=l59 lab=vr}
C {lab_pin.sym} 1300 470 0 1 {name=l60 lab=ref1}
T {R1 geometry, 3 x 13.3 kohm} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R5 w=1u l=51.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 1 {name=l61 lab=ref1}
C {lab_pin.sym} 0 690 0 1 {name=l62 lab=ref2}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=R6 w=1u l=51.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 630 0 1 {name=l63 lab=ref2}
C {lab_pin.sym} 260 690 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=R7 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 630 0 1 {name=l65 lab=vr}
C {lab_pin.sym} 520 690 0 1 {name=l66 lab=pc}
T {cascode gate filter} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 1 {name=l67 lab=pc}
C {lab_pin.sym} 780 690 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M13 l=4u w=16u ng=4 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 660 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 1060 690 0 1 {name=l71 lab=source_vco}
C {lab_pin.sym} 1060 660 0 1 {name=l72 lab=vdd}
T {100 uA} 980 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M14 l=0.5u w=8u ng=2 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l73 lab=source_vco}
C {lab_pin.sym} 1280 660 0 0 {name=l74 lab=pc}
C {lab_pin.sym} 1320 690 0 1 {name=l75 lab=ib_vco}
C {lab_pin.sym} 1320 660 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M15 l=4u w=16u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l78 lab=pg}
C {lab_pin.sym} 20 910 0 1 {name=l79 lab=source_cp}
C {lab_pin.sym} 20 880 0 1 {name=l80 lab=vdd}
T {20 uA} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=M16 l=0.5u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l81 lab=source_cp}
C {lab_pin.sym} 240 880 0 0 {name=l82 lab=pc}
C {lab_pin.sym} 280 910 0 1 {name=l83 lab=ib_cp}
C {lab_pin.sym} 280 880 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M17 l=4u w=16u ng=4 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 500 880 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 540 910 0 1 {name=l87 lab=source_cml1}
C {lab_pin.sym} 540 880 0 1 {name=l88 lab=vdd}
T {50 uA} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=M18 l=0.5u w=8u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l89 lab=source_cml1}
C {lab_pin.sym} 760 880 0 0 {name=l90 lab=pc}
C {lab_pin.sym} 800 910 0 1 {name=l91 lab=ib_cml1}
C {lab_pin.sym} 800 880 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=M19 l=4u w=16u ng=4 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1020 880 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 1060 910 0 1 {name=l95 lab=source_cml2}
C {lab_pin.sym} 1060 880 0 1 {name=l96 lab=vdd}
T {50 uA} 980 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=M20 l=0.5u w=8u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l97 lab=source_cml2}
C {lab_pin.sym} 1280 880 0 0 {name=l98 lab=pc}
C {lab_pin.sym} 1320 910 0 1 {name=l99 lab=ib_cml2}
C {lab_pin.sym} 1320 880 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M21 l=4u w=16u ng=4 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 20 1130 0 1 {name=l103 lab=source_cml3}
C {lab_pin.sym} 20 1100 0 1 {name=l104 lab=vdd}
T {50 uA} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=M22 l=0.5u w=8u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l105 lab=source_cml3}
C {lab_pin.sym} 240 1100 0 0 {name=l106 lab=pc}
C {lab_pin.sym} 280 1130 0 1 {name=l107 lab=ib_cml3}
C {lab_pin.sym} 280 1100 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 500 1100 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 540 1130 0 1 {name=l111 lab=vmid}
C {lab_pin.sym} 540 1100 0 1 {name=l112 lab=vss}
T {varactor replica at the varactor length, 25 uA} 460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1100 0 0 {name=R8 w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1070 0 1 {name=l113 lab=vmid}
C {lab_pin.sym} 780 1130 0 1 {name=l114 lab=mid0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l115 lab=mid0}
C {lab_pin.sym} 1020 1100 0 0 {name=l116 lab=pdb}
C {lab_pin.sym} 1060 1130 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1060 1100 0 1 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1100 0 0 {name=R9 w=0.5u l=14.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1070 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1300 1130 0 1 {name=l120 lab=vhi}
T {40 uA ladder for preset settling} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=R10 w=0.5u l=14.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 1 {name=l121 lab=vhi}
C {lab_pin.sym} 0 1350 0 1 {name=l122 lab=cal_mid}
C {sg13g2_pr/rppd.sym} 260 1320 0 0 {name=R11 w=0.5u l=14.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1290 0 1 {name=l123 lab=cal_mid}
C {lab_pin.sym} 260 1350 0 1 {name=l124 lab=vlo}
C {sg13g2_pr/rppd.sym} 520 1320 0 0 {name=R12 w=0.5u l=14.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1290 0 1 {name=l125 lab=vlo}
C {lab_pin.sym} 520 1350 0 1 {name=l126 lab=cal0}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=M25 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l127 lab=cal0}
C {lab_pin.sym} 760 1320 0 0 {name=l128 lab=pdb}
C {lab_pin.sym} 800 1350 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1320 0 0 {name=C3 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 1 {name=l131 lab=pg}
C {lab_pin.sym} 1040 1350 0 1 {name=l132 lab=vss}
T {wire load 20f} 980 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1320 0 0 {name=C4 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 1 {name=l133 lab=pc}
C {lab_pin.sym} 1300 1350 0 1 {name=l134 lab=vss}
T {wire 20f} 1240 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=C5 model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l135 lab=vr}
C {lab_pin.sym} 0 1570 0 1 {name=l136 lab=vss}
T {wire 10f} -60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1540 0 0 {name=C6 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1510 0 1 {name=l137 lab=ib_vco}
C {lab_pin.sym} 260 1570 0 1 {name=l138 lab=vss}
T {wire 30f} 200 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1540 0 0 {name=C7 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1510 0 1 {name=l139 lab=ib_cp}
C {lab_pin.sym} 520 1570 0 1 {name=l140 lab=vss}
T {wire 30f} 460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1540 0 0 {name=C8 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1510 0 1 {name=l141 lab=ib_cml1}
C {lab_pin.sym} 780 1570 0 1 {name=l142 lab=vss}
T {wire 30f} 720 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1540 0 0 {name=C9 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 1 {name=l143 lab=ib_cml2}
C {lab_pin.sym} 1040 1570 0 1 {name=l144 lab=vss}
T {wire 30f} 980 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1540 0 0 {name=C10 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 1 {name=l145 lab=ib_cml3}
C {lab_pin.sym} 1300 1570 0 1 {name=l146 lab=vss}
T {wire 30f} 1240 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C11 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l147 lab=vlo}
C {lab_pin.sym} 0 1790 0 1 {name=l148 lab=vss}
T {wire 30f} -60 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1760 0 0 {name=C12 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1730 0 1 {name=l149 lab=vmid}
C {lab_pin.sym} 260 1790 0 1 {name=l150 lab=vss}
T {wire 30f} 200 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1760 0 0 {name=C13 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l151 lab=vhi}
C {lab_pin.sym} 520 1790 0 1 {name=l152 lab=vss}
T {wire 30f} 460 1810 0 0 0.2 0.2 {}
