.subckt vco vdd vss outp outn vctrl ib band0 band1 band2 band3

xcoil outp outn vdd coil
xcore vdd vss outp outn vctrl ib vco_core

* band 0 is all capacitors in, so each bit is inverted
xinv0 en0 band0 vdd vss sg13g2_inv_1
xinv1 en1 band1 vdd vss sg13g2_inv_1
xinv2 en2 band2 vdd vss sg13g2_inv_1
xinv3 en3 band3 vdd vss sg13g2_inv_1

* binary bank
xbank0_0 outp outn en0 vss bank_unit
xbank1_0 outp outn en1 vss bank_unit
xbank1_1 outp outn en1 vss bank_unit
xbank2_0 outp outn en2 vss bank_unit
xbank2_1 outp outn en2 vss bank_unit
xbank2_2 outp outn en2 vss bank_unit
xbank2_3 outp outn en2 vss bank_unit
xbank3_0 outp outn en3 vss bank_unit
xbank3_1 outp outn en3 vss bank_unit
xbank3_2 outp outn en3 vss bank_unit
xbank3_3 outp outn en3 vss bank_unit
xbank3_4 outp outn en3 vss bank_unit
xbank3_5 outp outn en3 vss bank_unit
xbank3_6 outp outn en3 vss bank_unit
xbank3_7 outp outn en3 vss bank_unit

.ends vco
