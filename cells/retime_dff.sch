v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=clk}
C {opin.sym} -400 -520 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MK1p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local clocks} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MK1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MK2p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MK2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MM1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=d}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {input gate, unit} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MM1p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 240 220 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 280 250 0 1 {name=l23 lab=d}
C {lab_pin.sym} 280 220 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MM2p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 540 250 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 540 220 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MM2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 760 220 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 800 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MM3p l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 1060 250 0 1 {name=l35 lab=n3}
C {lab_pin.sym} 1060 220 0 1 {name=l36 lab=vdd}
T {weak keeper} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MM3n l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l37 lab=n3}
C {lab_pin.sym} 1280 220 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 1320 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MM4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l41 lab=n3}
C {lab_pin.sym} 1540 220 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1580 250 0 1 {name=l43 lab=n1}
C {lab_pin.sym} 1580 220 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 220 0 0 {name=MM4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 1800 220 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1840 250 0 1 {name=l47 lab=n3}
C {lab_pin.sym} 1840 220 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MS1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=n2}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=n4}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MS1p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l53 lab=n4}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 280 470 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 280 440 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MS2p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=n4}
C {lab_pin.sym} 540 470 0 1 {name=l59 lab=q}
C {lab_pin.sym} 540 440 0 1 {name=l60 lab=vdd}
T {drives a p input} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MS2n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l61 lab=q}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=n4}
C {lab_pin.sym} 800 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MS3p l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 440 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1060 470 0 1 {name=l67 lab=n5}
C {lab_pin.sym} 1060 440 0 1 {name=l68 lab=vdd}
T {weak keeper} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MS3n l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l69 lab=n5}
C {lab_pin.sym} 1280 440 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1320 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MS4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l73 lab=n5}
C {lab_pin.sym} 1540 440 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1580 470 0 1 {name=l75 lab=n4}
C {lab_pin.sym} 1580 440 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 440 0 0 {name=MS4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l77 lab=n4}
C {lab_pin.sym} 1800 440 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1840 470 0 1 {name=l79 lab=n5}
C {lab_pin.sym} 1840 440 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CW1 model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l81 lab=q}
C {lab_pin.sym} 0 690 0 1 {name=l82 lab=vss}
T {wire load 3f} -40 710 0 0 0.2 0.2 {}
