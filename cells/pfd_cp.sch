v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=fdiv}
C {opin.sym} -600 -520 0 0 {name=p5 lab=lead}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=out}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=ib}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=en}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=bleed_en}
C {pfd.sym} 0 0 0 0 {name=xpfd}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -40 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -120 40 0 0 {name=l4 lab=fdiv}
C {lab_pin.sym} 120 -80 0 1 {name=l5 lab=up}
C {lab_pin.sym} 120 -40 0 1 {name=l6 lab=upb}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=dn}
C {lab_pin.sym} 120 40 0 1 {name=l8 lab=dnb}
C {lab_pin.sym} 120 80 0 1 {name=l9 lab=lead}
T {tristate detector, 210 ps reset delay} -100 160 0 0 0.2 0.2 {}
C {cp.sym} 500 0 0 0 {name=xcp}
C {lab_pin.sym} 380 -160 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 380 -80 0 0 {name=l12 lab=up}
C {lab_pin.sym} 380 -40 0 0 {name=l13 lab=upb}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 380 40 0 0 {name=l15 lab=dnb}
C {lab_pin.sym} 380 80 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 380 120 0 0 {name=l17 lab=en}
C {lab_pin.sym} 380 160 0 0 {name=l18 lab=bleed_en}
C {lab_pin.sym} 620 -160 0 1 {name=l19 lab=out}
T {100 uA pump, 20 uA bleed} 400 240 0 0 0.2 0.2 {}
