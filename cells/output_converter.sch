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
C {opin.sym} -400 -520 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -500 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=pd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inn}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gate_p}
T {294 fF, about 12 x the gate it drives, keeps 90% of the CML swing} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M1p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=gate_p}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=first_p}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=vdd}
T {self-biased inverter, sized against its own load for gain at ss} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2p l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=first_p}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=gate_p}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=vss}
T {2:1, input bias is its own switching point} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=Rp w=0.5u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l11 lab=first_p}
C {lab_pin.sym} 780 30 0 1 {name=l12 lab=split_p}
T {8 kohm to the switch; 4 kohm halves put the switch's capacitance on first_p and stopped the converter at ss, 1.14 V, -40 C} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M3p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=first_p}
C {lab_pin.sym} 1060 30 0 1 {name=l15 lab=second_p}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=vdd}
T {second gain stage, fanout near 1} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=second_p}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=first_p}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M5p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l22 lab=second_p}
C {lab_pin.sym} 1580 30 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1580 0 0 1 {name=l24 lab=vdd}
T {drives a trim stage input and the latch} 1520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M6p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1800 0 0 0 {name=l26 lab=second_p}
C {lab_pin.sym} 1840 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cn model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 0 250 0 1 {name=l30 lab=gate_n}
T {matches Cp} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M1n l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 240 220 0 0 {name=l32 lab=gate_n}
C {lab_pin.sym} 280 250 0 1 {name=l33 lab=first_n}
C {lab_pin.sym} 280 220 0 1 {name=l34 lab=vdd}
T {matches M1p} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M2n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l35 lab=first_n}
C {lab_pin.sym} 500 220 0 0 {name=l36 lab=gate_n}
C {lab_pin.sym} 540 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l38 lab=vss}
T {matches M2p} 480 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=Rn w=0.5u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 190 0 1 {name=l39 lab=first_n}
C {lab_pin.sym} 780 250 0 1 {name=l40 lab=split_n}
T {matches Rp} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M3n l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=first_n}
C {lab_pin.sym} 1060 250 0 1 {name=l43 lab=second_n}
C {lab_pin.sym} 1060 220 0 1 {name=l44 lab=vdd}
T {matches M3p} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M4n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l45 lab=second_n}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=first_n}
C {lab_pin.sym} 1320 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=M5n l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1540 220 0 0 {name=l50 lab=second_n}
C {lab_pin.sym} 1580 250 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1580 220 0 1 {name=l52 lab=vdd}
T {matches M5p} 1520 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=M6n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 1800 220 0 0 {name=l54 lab=second_n}
C {lab_pin.sym} 1840 250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1840 220 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 20 470 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 20 440 0 1 {name=l60 lab=vdd}
T {latch at half the driver: outp and outn cross together, so neither side's duty error passes} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 240 440 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 280 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 540 470 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 540 440 0 1 {name=l68 lab=vdd}
T {matches M7} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 760 440 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 800 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l72 lab=vss}
T {matches M8} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=Rp2 w=0.5u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 630 0 1 {name=l1001 lab=join_p}
C {lab_pin.sym} 1040 690 0 1 {name=l1002 lab=gate_p}
T {8 kohm from gate_p, which keeps the switch off the coupled node} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=M11p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l1003 lab=join_p}
C {lab_pin.sym} 1540 660 0 0 {name=l1004 lab=pd}
C {lab_pin.sym} 1580 690 0 1 {name=l1005 lab=split_p}
C {lab_pin.sym} 1580 660 0 1 {name=l1006 lab=join_p}
T {feedback switch, open in power-down; own well on join_p, which power-down takes to vdd, and no nmos, which is off at mid-rail at ss, -40 C} 1520 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 660 0 0 {name=M13p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l1007 lab=vdd}
C {lab_pin.sym} 1800 660 0 0 {name=l1008 lab=pd_b}
C {lab_pin.sym} 1840 690 0 1 {name=l1009 lab=gate_p}
C {lab_pin.sym} 1840 660 0 1 {name=l1010 lab=vdd}
T {power-down: gate_p to vdd, outp low; small, so the coupled node keeps its swing} 1780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M14p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l1011 lab=gate_p}
C {lab_pin.sym} -20 880 0 0 {name=l1012 lab=vss}
C {lab_pin.sym} 20 910 0 1 {name=l1013 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l1014 lab=vss}
T {held off, matches M14n} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 880 0 0 {name=Rn2 w=0.5u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 850 0 1 {name=l1015 lab=join_n}
C {lab_pin.sym} 1040 910 0 1 {name=l1016 lab=gate_n}
T {matches Rp2} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=M11n l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l1017 lab=join_n}
C {lab_pin.sym} 1540 880 0 0 {name=l1018 lab=pd}
C {lab_pin.sym} 1580 910 0 1 {name=l1019 lab=split_n}
C {lab_pin.sym} 1580 880 0 1 {name=l1020 lab=split_n}
T {matches M11p, well on split_n, the side that power-down takes to vdd} 1520 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 880 0 0 {name=M13n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 1 {name=l1021 lab=vdd}
C {lab_pin.sym} 1800 880 0 0 {name=l1022 lab=vdd}
C {lab_pin.sym} 1840 910 0 1 {name=l1023 lab=gate_n}
C {lab_pin.sym} 1840 880 0 1 {name=l1024 lab=vdd}
T {held off, matches M13p} 1780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M14n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l1025 lab=gate_n}
C {lab_pin.sym} 240 880 0 0 {name=l1026 lab=pd}
C {lab_pin.sym} 280 910 0 1 {name=l1027 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l1028 lab=vss}
T {power-down: gate_n to vss, outn high} 220 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l1029 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l1030 lab=pd}
C {lab_pin.sym} 20 1130 0 1 {name=l1031 lab=pd_b}
C {lab_pin.sym} 20 1100 0 1 {name=l1032 lab=vdd}
T {pd complement, static} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l1033 lab=pd_b}
C {lab_pin.sym} 240 1100 0 0 {name=l1034 lab=pd}
C {lab_pin.sym} 280 1130 0 1 {name=l1035 lab=vss}
C {lab_pin.sym} 280 1100 0 1 {name=l1036 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=Csp model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l1037 lab=split_p}
C {lab_pin.sym} 520 1130 0 1 {name=l1038 lab=join_p}
T {294 fF across the switch carries its ac current, so the switch sees a few mV and does not rectify} 480 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1320 0 0 {name=Csn model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l1039 lab=split_n}
C {lab_pin.sym} 520 1350 0 1 {name=l1040 lab=join_n}
T {matches Csp} 480 1370 0 0 0.2 0.2 {}
