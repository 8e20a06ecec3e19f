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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pair} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ep}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=tp}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=dp}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {wide, mirror level near the inverter trip} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=ep}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RTp w=1u l=1.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l17 lab=tp}
C {lab_pin.sym} 1040 30 0 1 {name=l18 lab=foot_p}
T {551 ohm, with MTp the 590 ohm tail of the cell before the switch, no bias input needed} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MApp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=ep}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=fp}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vdd}
T {2:1, trip near 0.6 V} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MApn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l23 lab=fp}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=ep}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M1n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=dn}
C {lab_pin.sym} -20 220 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 20 250 0 1 {name=l29 lab=tn}
C {lab_pin.sym} 20 220 0 1 {name=l30 lab=vss}
T {pair} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l31 lab=en}
C {lab_pin.sym} 240 220 0 0 {name=l32 lab=inp}
C {lab_pin.sym} 280 250 0 1 {name=l33 lab=tn}
C {lab_pin.sym} 280 220 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M3n l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l36 lab=dn}
C {lab_pin.sym} 540 250 0 1 {name=l37 lab=dn}
C {lab_pin.sym} 540 220 0 1 {name=l38 lab=vdd}
T {wide, mirror level near the inverter trip} 480 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M4n l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 800 250 0 1 {name=l41 lab=en}
C {lab_pin.sym} 800 220 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=RTn w=1u l=1.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 190 0 1 {name=l43 lab=tn}
C {lab_pin.sym} 1040 250 0 1 {name=l44 lab=foot_n}
T {matches RTp} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MAnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1320 250 0 1 {name=l47 lab=fn}
C {lab_pin.sym} 1320 220 0 1 {name=l48 lab=vdd}
T {2:1, trip near 0.6 V} 1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MAnn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l49 lab=fn}
C {lab_pin.sym} 1540 220 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1580 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1580 220 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MOpp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l54 lab=fp}
C {lab_pin.sym} 20 470 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 20 440 0 1 {name=l56 lab=vdd}
T {drives a tspc clock, 20 fF} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MOpn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 240 440 0 0 {name=l58 lab=fp}
C {lab_pin.sym} 280 470 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MOnp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l62 lab=fn}
C {lab_pin.sym} 540 470 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 540 440 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MOnn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 760 440 0 0 {name=l66 lab=fn}
C {lab_pin.sym} 800 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CWep model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l69 lab=ep}
C {lab_pin.sym} 0 690 0 1 {name=l70 lab=vss}
T {wire load 1f} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=CWen model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 1 {name=l71 lab=en}
C {lab_pin.sym} 260 690 0 1 {name=l72 lab=vss}
T {wire load 1f} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=CWfp model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l73 lab=fp}
C {lab_pin.sym} 520 690 0 1 {name=l74 lab=vss}
T {wire load 1f} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=CWfn model=cap_cmim w=0.82u l=0.82u m=1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 1 {name=l75 lab=fn}
C {lab_pin.sym} 780 690 0 1 {name=l76 lab=vss}
T {wire load 1f} 740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MTp l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l1001 lab=foot_p}
C {lab_pin.sym} 1020 660 0 0 {name=l1002 lab=pd_b}
C {lab_pin.sym} 1060 690 0 1 {name=l1003 lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=l1004 lab=vss}
T {opens the tail in power-down, 16 um with RTp retuned keeps the tail current within 0.6% at the corners} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MTn l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l1005 lab=foot_n}
C {lab_pin.sym} 1280 660 0 0 {name=l1006 lab=pd_b}
C {lab_pin.sym} 1320 690 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l1008 lab=vss}
T {matches MTp} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=MPp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l1009 lab=vdd}
C {lab_pin.sym} 1540 660 0 0 {name=l1010 lab=pd_b}
C {lab_pin.sym} 1580 690 0 1 {name=l1011 lab=ep}
C {lab_pin.sym} 1580 660 0 1 {name=l1012 lab=vdd}
T {power-down: ep to vdd, outp high; a pull-down here would draw current through the pair} 1520 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 660 0 0 {name=MPn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l1013 lab=vdd}
C {lab_pin.sym} 1800 660 0 0 {name=l1014 lab=pd_b}
C {lab_pin.sym} 1840 690 0 1 {name=l1015 lab=en}
C {lab_pin.sym} 1840 660 0 1 {name=l1016 lab=vdd}
T {power-down: en to vdd, outn high} 1780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MIp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l1017 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l1018 lab=pd}
C {lab_pin.sym} 20 910 0 1 {name=l1019 lab=pd_b}
C {lab_pin.sym} 20 880 0 1 {name=l1020 lab=vdd}
T {pd complement, holds the switch gates against the tail's swing} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l1021 lab=pd_b}
C {lab_pin.sym} 240 880 0 0 {name=l1022 lab=pd}
C {lab_pin.sym} 280 910 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l1024 lab=vss}
