divider delay from the oscillator edge to fdiv, word 11 (division by 27)

.param vc=@vc@

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias

* control through the filter's output resistance
vcontrol control 0 {vc}
rcontrol control vctrl 4.72k
ccontrol vctrl 0 1.5p

* band bits and the divider word through kit inverters
vband bandsrc 0 {vdd}
vlow low 0 0
xb0 band0 @b0@ vdd 0 sg13g2_inv_1
xb1 band1 @b1@ vdd 0 sg13g2_inv_1
xb2 band2 @b2@ vdd 0 sg13g2_inv_1
xb3 band3 @b3@ vdd 0 sg13g2_inv_1
xbandn bandn bandsrc vdd 0 sg13g2_inv_1
xp0 p0 low vdd 0 sg13g2_inv_1
xp1 p1 low vdd 0 sg13g2_inv_1
xp2 p2 bandsrc vdd 0 sg13g2_inv_1
xp3 p3 low vdd 0 sg13g2_inv_1

* oscillator, buffers and divider
xvco vdd 0 outp outn vctrl ib_vco band0 band1 band2 band3 0 vco
xbufdiv vdd 0 outp outn clkp clkn ib_cml1 cml_buf
xbufout vdd 0 outp outn outbp outbn ib_cml3 cml_buf
coutp outbp 0 15f
coutn outbn 0 15f
xmmd vdd 0 clkp clkn p0 p1 p2 p3 fdiv ib_cml2 0 mmd
ikick outp outn pulse(0 5m 0 20p 20p 100p 1)

* pfd and pump as the divider's load, the pump disabled and its output held
xpc vdd 0 low fdiv lead hold ib_cp low low pfd_cp
vhold hold 0 {vc}

* The operating point of oscillator and divider together fails without a shunt, and
* with the extracted pfd_cp at tt it still failed at 1 GOhm.
.options rshunt=1e8 method=trap @solver@

* solver and preset from the first of model.py's tries that converges
@preset@

.control
save v(fdiv) v(clkp) v(clkn) v(xmmd.c1) v(xmmd.c2) v(xmmd.c3) v(xmmd.f0p) v(xmmd.f0n)
tran 5p 17n 0 5p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata divider.txt v(fdiv) v(clkp) v(clkn) v(xmmd.c1) v(xmmd.c2) v(xmmd.c3) v(xmmd.f0p) v(xmmd.f0n)
.endc
.end
