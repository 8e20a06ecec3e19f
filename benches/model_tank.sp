oscillator noise current at points of its cycle, tank nodes held

.param vc=@vc@ swing=0

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
* reference input for the noise analyses, which need one with an ac value
vreference reference 0 dc 0 ac 1
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rcp ib_cp 0 10k
rcml1 ib_cml1 0 10k
rcml2 ib_cml2 0 10k
rcml3 ib_cml3 0 10k

* control at the lock level
vcontrol control 0 {vc}
rcontrol control vctrl 4.72k
ccontrol vctrl 0 1.5p

* band bits through kit inverters
vband bandsrc 0 {vdd}
xb0 band0 @b0@ vdd 0 sg13g2_inv_1
xb1 band1 @b1@ vdd 0 sg13g2_inv_1
xb2 band2 @b2@ vdd 0 sg13g2_inv_1
xb3 band3 @b3@ vdd 0 sg13g2_inv_1
xbandn bandn bandsrc vdd 0 sg13g2_inv_1

* tank nodes held about the centre tap at one point of the swing
xvco vdd 0 outp outn vctrl ib_vco band0 band1 band2 band3 0 vco
vholdp holdp 0 {vdd + swing/2}
vholdn holdn 0 {vdd - swing/2}
vsensep holdp outp 0
vsensen holdn outn 0
* differential noise current as a voltage, 1 V per A
hdiff diff_current 0 poly(2) vsensep vsensen 0 0.5 -0.5

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
@points@
.endc
.end
