v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=fdiv}
C {opin.sym} -400 -280 0 0 {name=p5 lab=up}
C {opin.sym} -400 -260 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -240 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -220 0 0 {name=p8 lab=dnb}
C {opin.sym} -400 -180 0 0 {name=p9 lab=lead}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=qup}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=qupb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 280 0 0 {name=l6 lab=fdiv}
C {lab_pin.sym} -90 300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -90 320 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 90 280 0 1 {name=l9 lab=qdn}
C {lab_pin.sym} 90 300 0 1 {name=l10 lab=qdnb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l11 lab=qup}
C {lab_pin.sym} 60 600 0 1 {name=l12 lab=rst0}
C {lab_pin.sym} -60 620 0 0 {name=l13 lab=qdn}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 250 600 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 600 0 0 {name=l14 lab=rst0}
C {lab_pin.sym} 290 600 0 1 {name=l15 lab=rstb}
T {reset delay: about 210 ps added at tt, against the dead zone} 210 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 0 0 0 {name=xu1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l16 lab=qup}
C {lab_pin.sym} 440 0 0 1 {name=l17 lab=upa}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 550 0 0 0 {name=xu2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 510 0 0 0 {name=l18 lab=upa}
C {lab_pin.sym} 590 0 0 1 {name=l19 lab=up}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 120 0 0 {name=xu3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 120 0 0 {name=l20 lab=qupb}
C {lab_pin.sym} 440 120 0 1 {name=l21 lab=upt}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=Mu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 170 0 1 {name=l22 lab=upt}
C {lab_pin.sym} 570 230 0 1 {name=l23 lab=upc}
C {lab_pin.sym} 530 200 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 570 200 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=Mu2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l26 lab=upc}
C {lab_pin.sym} 720 170 0 1 {name=l27 lab=upt}
C {lab_pin.sym} 680 200 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l29 lab=vdd}
T {pass gate stands in for the inverter that Q has after Q_N} 760 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 850 120 0 0 {name=xu4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 120 0 0 {name=l30 lab=upc}
C {lab_pin.sym} 890 120 0 1 {name=l31 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 300 0 0 {name=xd1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 300 0 0 {name=l36 lab=qdn}
C {lab_pin.sym} 440 300 0 1 {name=l37 lab=dna}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 550 300 0 0 {name=xd2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 510 300 0 0 {name=l38 lab=dna}
C {lab_pin.sym} 590 300 0 1 {name=l39 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 420 0 0 {name=xd3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 420 0 0 {name=l40 lab=qdnb}
C {lab_pin.sym} 440 420 0 1 {name=l41 lab=dnt}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 500 0 0 {name=Md1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 470 0 1 {name=l42 lab=dnt}
C {lab_pin.sym} 570 530 0 1 {name=l43 lab=dnc}
C {lab_pin.sym} 530 500 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 570 500 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=Md2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l46 lab=dnc}
C {lab_pin.sym} 720 470 0 1 {name=l47 lab=dnt}
C {lab_pin.sym} 680 500 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 720 500 0 1 {name=l49 lab=vdd}
T {pass gate stands in for the inverter that Q has after Q_N} 760 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 850 420 0 0 {name=xd4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 420 0 0 {name=l50 lab=dnc}
C {lab_pin.sym} 890 420 0 1 {name=l51 lab=dnb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 900 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 880 0 0 {name=l56 lab=ref}
C {lab_pin.sym} -90 900 0 0 {name=l57 lab=dn}
C {lab_pin.sym} -90 920 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 90 880 0 1 {name=l59 lab=lead}
C {lab_pin.sym} 90 900 0 1 {name=l60 lab=leadb}
T {lead: dn still set at the ref edge} -40 940 0 0 0.2 0.2 {}
