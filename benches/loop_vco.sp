oscillator frequency at one band and control voltage

.param vc=@vc@

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rcp ib_cp 0 10k
rcml2 ib_cml2 0 10k

* control through the filter's output resistance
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

* oscillator loaded by the divider and output buffers
xvco vdd 0 outp outn vctrl ib_vco band0 band1 band2 band3 0 vco
xbufdiv vdd 0 outp outn divp divn ib_cml1 cml_buf
xbufout vdd 0 outp outn outbp outbn ib_cml3 cml_buf
cdivp divp 0 15f
cdivn divn 0 15f
coutp outbp 0 15f
coutn outbn 0 15f
ikick outp outn pulse(0 5m 0 20p 20p 100p 1)

.control
tran @step@ 6n 0 @step@
let ta = -1
let tb = -1
meas tran ta when v(outp)=v(outn) rise=1 td=3n
meas tran tb when v(outp)=v(outn) rise=11 td=3n
if ta < 3e-9 or tb <= ta
  echo "Error: no clean oscillation"
  quit 1
end
let fosc = 10/(tb - ta)
echo "oscillator_hz $&fosc"
.endc
.end
