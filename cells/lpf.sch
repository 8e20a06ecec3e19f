v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=in}
C {opin.sym} -200 120 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -200 160 0 0 {name=p5 lab=cal}
C {ipin.sym} -200 200 0 0 {name=p6 lab=sel0}
C {ipin.sym} -200 240 0 0 {name=p7 lab=sel1}
C {ipin.sym} -200 280 0 0 {name=p8 lab=vlo}
C {ipin.sym} -200 320 0 0 {name=p9 lab=vmid}
C {ipin.sym} -200 360 0 0 {name=p10 lab=vhi}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=52.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=zero}
T {R1 13.6 kohm, bias resistor width} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=24.95u l=24.95u m=41 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=vdd}
T {C1 38.4 pF, 41 units of 0.94 pF, to vdd like the tank} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=in}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=vdd}
T {C2 1.0 pF} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R3 w=1u l=34.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=in}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=vctrl}
T {R3 9.0 kohm, 17.5 MHz with C3 and 0.71 pF of varactors} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=vctrl}
C {lab_pin.sym} 1040 30 0 1 {name=l10 lab=vdd}
T {C3 0.25 pF, small because all behind R3 adds to C2 at the crossover} 980 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 0 0 0 {name=l11 lab=sel0}
C {lab_pin.sym} 1340 0 0 1 {name=l12 lab=sel0_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 220 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 220 0 0 {name=l13 lab=sel1}
C {lab_pin.sym} 40 220 0 1 {name=l14 lab=sel1_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 220 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 200 200 0 0 {name=l15 lab=sel1}
C {lab_pin.sym} 200 240 0 0 {name=l16 lab=sel0_n}
C {lab_pin.sym} 320 220 0 1 {name=l17 lab=low}
T {01 selects vlo} 200 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 520 220 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 200 0 0 {name=l18 lab=sel0}
C {lab_pin.sym} 460 240 0 0 {name=l19 lab=sel1_n}
C {lab_pin.sym} 580 220 0 1 {name=l20 lab=high}
T {10 selects vhi} 460 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 780 220 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 200 0 0 {name=l21 lab=low}
C {lab_pin.sym} 720 240 0 0 {name=l22 lab=high}
C {lab_pin.sym} 840 220 0 1 {name=l23 lab=middle}
T {00 and 11 select vmid} 720 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 220 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1000 220 0 0 {name=l24 lab=low}
C {lab_pin.sym} 1080 220 0 1 {name=l25 lab=low_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 220 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 220 0 0 {name=l26 lab=high}
C {lab_pin.sym} 1340 220 0 1 {name=l27 lab=high_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 440 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 440 0 0 {name=l28 lab=middle}
C {lab_pin.sym} 40 440 0 1 {name=l29 lab=middle_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 440 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 440 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 300 440 0 1 {name=l31 lab=cal_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 440 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 440 0 0 {name=l32 lab=cal_n}
C {lab_pin.sym} 560 440 0 1 {name=l33 lab=cal_on}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l34 lab=vlo}
C {lab_pin.sym} 760 440 0 0 {name=l35 lab=low}
C {lab_pin.sym} 800 470 0 1 {name=l36 lab=preset}
C {lab_pin.sym} 800 440 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l38 lab=vlo}
C {lab_pin.sym} 1020 440 0 0 {name=l39 lab=low_n}
C {lab_pin.sym} 1060 470 0 1 {name=l40 lab=preset}
C {lab_pin.sym} 1060 440 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l42 lab=vmid}
C {lab_pin.sym} 1280 440 0 0 {name=l43 lab=middle}
C {lab_pin.sym} 1320 470 0 1 {name=l44 lab=preset}
C {lab_pin.sym} 1320 440 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l46 lab=vmid}
C {lab_pin.sym} -20 660 0 0 {name=l47 lab=middle_n}
C {lab_pin.sym} 20 690 0 1 {name=l48 lab=preset}
C {lab_pin.sym} 20 660 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l50 lab=vhi}
C {lab_pin.sym} 240 660 0 0 {name=l51 lab=high}
C {lab_pin.sym} 280 690 0 1 {name=l52 lab=preset}
C {lab_pin.sym} 280 660 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l54 lab=vhi}
C {lab_pin.sym} 500 660 0 0 {name=l55 lab=high_n}
C {lab_pin.sym} 540 690 0 1 {name=l56 lab=preset}
C {lab_pin.sym} 540 660 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l58 lab=preset}
C {lab_pin.sym} 760 660 0 0 {name=l59 lab=cal_on}
C {lab_pin.sym} 800 690 0 1 {name=l60 lab=in}
C {lab_pin.sym} 800 660 0 1 {name=l61 lab=vss}
T {0.5 kohm at mid-rail} 720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l62 lab=preset}
C {lab_pin.sym} 1020 660 0 0 {name=l63 lab=cal_n}
C {lab_pin.sym} 1060 690 0 1 {name=l64 lab=in}
C {lab_pin.sym} 1060 660 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l66 lab=preset}
C {lab_pin.sym} 1280 660 0 0 {name=l67 lab=cal_on}
C {lab_pin.sym} 1320 690 0 1 {name=l68 lab=zero}
C {lab_pin.sym} 1320 660 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M10 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l70 lab=preset}
C {lab_pin.sym} -20 880 0 0 {name=l71 lab=cal_n}
C {lab_pin.sym} 20 910 0 1 {name=l72 lab=zero}
C {lab_pin.sym} 20 880 0 1 {name=l73 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=C4 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 1 {name=l74 lab=in}
C {lab_pin.sym} 260 910 0 1 {name=l75 lab=vss}
T {wire load 30f} 200 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=C5 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l76 lab=vctrl}
C {lab_pin.sym} 520 910 0 1 {name=l77 lab=vss}
T {wire 50f} 460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=C6 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 780 850 0 1 {name=l78 lab=zero}
C {lab_pin.sym} 780 910 0 1 {name=l79 lab=vss}
T {wire 20f} 720 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 880 0 0 {name=C7 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 1 {name=l80 lab=preset}
C {lab_pin.sym} 1040 910 0 1 {name=l81 lab=vss}
T {wire 20f} 980 930 0 0 0.2 0.2 {}
