device noise at the bias points of the reference cycle

.param vlock=@vlock@ upset=@upset@ dnset=@dnset@ bleedon=@bleedon@

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
* reference input for the noise analyses, which need one with an ac value
vreference reference 0 dc 0 ac 1
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* pfd inputs held low, the pump state set in its flops, output held at the lock level
vlow low 0 0
ven en 0 {vdd}
vbleed bleed_en 0 {bleedon*vdd}
xpc vdd 0 low low lead out ib_cp en bleed_en pfd_cp
vsense out lock 0
vlock lock 0 {vlock}
* output current as a voltage, 1 V per A
hpump pump_current 0 vsense 1

* flop state for the preset run, and every node of its result for this one
.ic v(xpc.xpfd.x1.net5)={upset*vdd} v(xpc.xpfd.x1.net2)={(1-upset)*vdd}
+ v(xpc.xpfd.x2.net5)={dnset*vdd} v(xpc.xpfd.x2.net2)={(1-dnset)*vdd}
@nodesets@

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

* pump noise in this run's state, with every generator's share
op
let up_v = v(xpc.up)
let dn_v = v(xpc.dn)
echo "pump_state $&up_v $&dn_v"
noise v(pump_current) vreference dec 10 1k 1g 1
setplot previous
wrdata pump.txt all

* the buffer and driver once, in the run with all off
if @extras@ = 1
  * divider buffer at its crossing
  noise v(clkp,clkn) vreference lin 3 3.9g 4.2g
  setplot previous
  wrdata buffer.txt onoise_spectrum
  * divider output driver at its switching threshold, found by a sweep first
  * The 0.2 mV grid is swept only 20 mV either side of a 10 mV sweep's crossing, because
  * each of the 7000 points of a whole sweep costs a solution of the deck.
  dc vdrive 0 1.4 10m
  let half = 0.5 * v(vdd)[0]
  meas dc coarse when v(fdiv)=$&half cross=1
  let fine_start = 2e-4 * floor((coarse - 0.02) / 2e-4)
  let fine_stop = fine_start + 0.04
  dc vdrive $&fine_start $&fine_stop 0.2m
  let half = 0.5 * v(vdd)[0]
  meas dc threshold when v(fdiv)=$&half cross=1
  alter vdrive dc = $&threshold
  op
  let fdiv_v = v(fdiv)
  echo "driver_output_v $&fdiv_v"
  noise v(fdiv) vreference dec 10 1k 20g
  setplot previous
  wrdata driver.txt onoise_spectrum
end
.endc
.end
