device noise at the bias points of the reference cycle

.param vlock=@vlock@ upon=0 dnon=0 bleedon=1

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
* reference input for the noise analyses, which need one with an ac value
vreference reference 0 dc 0 ac 1
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* pump states through the pfd output stage, output held at the lock level
vupi upi 0 {upon*vdd}
vdni dni 0 {dnon*vdd}
xd1 upa upi vdd 0 sg13g2_inv_2
xd2 up upa vdd 0 sg13g2_inv_4
xd3 upt upa vdd 0 sg13g2_inv_2
xd4 upb upt vdd 0 sg13g2_inv_4
xd5 dna dni vdd 0 sg13g2_inv_2
xd6 dn dna vdd 0 sg13g2_inv_4
xd7 dnt dna vdd 0 sg13g2_inv_2
xd8 dnb dnt vdd 0 sg13g2_inv_4
ven en 0 {vdd}
vbleed bleed_en 0 {bleedon*vdd}
xcp vdd 0 up upb dn dnb out ib_cp en bleed_en cp
vsense out lock 0
vlock lock 0 {vlock}
* output current as a voltage, 1 V per A
hpump pump_current 0 vsense 1

* divider buffer at its crossing, inputs at the tank's common mode
vtank tank 0 {vdd}
xbuf vdd 0 tank tank clkp clkn ib_cml1 cml_buf
cbufp clkp 0 15f
cbufn clkn 0 15f

* divider output driver held at its switching threshold
vdrive drive 0 0
xdrv fdiv drive vdd 0 sg13g2_buf_4
cfdiv fdiv 0 20f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* bleed alone, up source alone, both sources (reset pulse), all off
alterparam upon=0
alterparam dnon=0
alterparam bleedon=1
reset
noise v(pump_current) vreference dec 10 1k 1g
setplot previous
wrdata pump_bleed.txt onoise_spectrum

alterparam upon=1
alterparam dnon=0
alterparam bleedon=0
reset
noise v(pump_current) vreference dec 10 1k 1g
setplot previous
wrdata pump_up.txt onoise_spectrum

alterparam upon=1
alterparam dnon=1
alterparam bleedon=0
reset
noise v(pump_current) vreference dec 10 1k 1g
setplot previous
wrdata pump_both.txt onoise_spectrum

alterparam upon=0
alterparam dnon=0
alterparam bleedon=0
reset
noise v(pump_current) vreference dec 10 1k 1g
setplot previous
wrdata pump_off.txt onoise_spectrum

* divider buffer at its crossing
noise v(clkp,clkn) vreference lin 3 3.9g 4.2g
setplot previous
wrdata buffer.txt onoise_spectrum

* divider output driver at its switching threshold, found by a sweep first
dc vdrive 0 1.4 0.2m
let half = 0.5 * v(vdd)[0]
meas dc threshold when v(fdiv)=$&half cross=1
alter vdrive dc = $&threshold
op
let fdiv_v = v(fdiv)
echo "driver_output_v $&fdiv_v"
noise v(fdiv) vreference dec 10 1k 20g
setplot previous
wrdata driver.txt onoise_spectrum
.endc
.end
