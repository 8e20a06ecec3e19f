.subckt vco vdd vss outp outn vctrl ib band0 band1 band2 band3 pd

xcoil outp outn vdd coil
xcore vdd vss outp outn vctrl ib vco_core

* Band 0 is all capacitors in, so each bit is inverted. A unit that is in
* draws 46 uA through its plate resistors, so power-down takes every unit out.
xnor0 en0 band0 pd vdd vss sg13g2_nor2_1
xnor1 en1 band1 pd vdd vss sg13g2_nor2_1
xnor2 en2 band2 pd vdd vss sg13g2_nor2_1
xnor3 en3 band3 pd vdd vss sg13g2_nor2_1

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
