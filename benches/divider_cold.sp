divider moduli in band 15 at 0.9 V

.include spice/mmd.spice

.include spice/coil.spice
.include spice/vco.spice

.param vc=0.9 code=1

* a dc path at every node, without which the operating point of the dynamic flops does not converge (100 MEG fails at fast in band 15)
.option rshunt=1e7 klu

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rspare_cp ib_cp 0 6k

* oscillator at its lowest or highest setting, filter output resistance on the control
vcontrol control 0 {vc}
rcontrol control vctrl 500
ccontrol vctrl 0 2p
vband0 band0 0 {code*vdd}
vband1 band1 0 {code*vdd}
vband2 band2 0 {code*vdd}
vband3 band3 0 {code*vdd}
xvco vdd 0 tankp tankn vctrl ib_vco band0 band1 band2 band3 0 vco
ikick tankp tankn pulse(0 5m 0 20p 20p 100p 1)

* divider buffer and the output buffer as the second tank load
xbuf vdd 0 tankp tankn clkp clkn ib_cml1 cml_buf
xbufo vdd 0 tankp tankn outp outn ib_cml3 cml_buf
xout vdd 0 outp outn clk_out clk_outb 0 cml2cmos
cout clk_out 0 10f
coutb clk_outb 0 10f

* divider with its retiming flops
xmmd vdd 0 clkp clkn p0 p1 p2 p3 fdiv ib_cml2 0 mmd
xr0 vdd 0 d0 fdiv p0 retime_dff
xr1 vdd 0 d1 fdiv p1 retime_dff
xr2 vdd 0 d2 fdiv p2 retime_dff
xr3 vdd 0 d3 fdiv p3 retime_dff

* word source: ripple counter on fdiv
* XSPICE flops in place of kit flops, whose transistors took a third of the run's CPU time
* the counter is held in reset at the operating point, which does not converge with the loop closed
vrst rstb 0 pwl(0 0 3n 0 3.05n {vdd})
acounter_in [fdiv rstb] [fdiv_d rstb_d] counter_adc
areset rstb_d reset counter_inverter
ac0 qb0 fdiv_d null reset q0 qb0 counter_dff
ac1 qb1 qb0 null reset q1 qb1 counter_dff
ac2 qb2 qb1 null reset q2 qb2 counter_dff
ac3 qb3 qb2 null reset q3 qb3 counter_dff
aword [q0 q1 q2 q3] [d0 d1 d2 d3] counter_dac
.model counter_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model counter_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model counter_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p ic=0)
.model counter_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

.control
set num_threads=1
* ngspice cuts trtol to 1 in a deck with an XSPICE device, which would halve every step
set xtrtol=7
* true gmin stepping is skipped, because it never converges here and source stepping starts afresh after it
set dyngmin
save clkp clkn fdiv p0 p1 p2 p3 d0 d1 d2 d3 vdd xmmd.f0p xmmd.f0n xmmd.c1 xmmd.c2 xmmd.c3
let skip = 2
let periods = 16
let miscounts = 0
let seen = vector(16)
let dmin = 1
let dmax = 0

* longest run, a few periods past the last counted edge at the lowest frequency band 15 could have
let tstop = 2n + 412 / 4.0e9

* After 40 ns the counter reads 1 only once, after the 18th fdiv edge, which closes the last counted cycle.
* The run is paused there and goes on for 0.5 ns, which covers the drive edge after the last window down to 3 GHz.
stop when time > 40n when v(d0) > 0.8 when v(d1) < 0.4 when v(d2) < 0.4 when v(d3) < 0.4
tran 5p $&tstop 0 5p
let tnow = time[length(time) - 1]
if tnow lt tstop - 500p
  let tend = tnow + 500p
  delete all
  stop when time > $&tend
  resume
end
delete all

let half = 0.5 * mean(v(vdd))
let vin = v(clkp) - v(clkn)
let vf0 = v(xmmd.f0p) - v(xmmd.f0n)

* drive period over 256 cycles in the counted span
let ta = -1
let tb = -1
meas tran ta when vin=0 rise=1 from=20n
meas tran tb when vin=0 rise=257 from=20n
if ta lt 0 or tb lt 0
  echo "oscillator edges missing"
  quit 1
end
let period = (tb - ta) / 256

* boundaries placed half a drive period away from the drive edges
let t1 = -1
let tnext = -1
meas tran t1 when v(fdiv)=$&half rise=$&skip
meas tran tnext when vin=0 rise=1 from=$&t1
if t1 lt 0 or tnext lt 0
  echo "no divider output"
  quit 1
end
let offset = tnext - t1 - 0.5 * period

let k = skip
let dsum = 0
while k lt skip + periods
  let kn = k + 1
  let tk = -1
  let tkn = -1
  meas tran tk when v(fdiv)=$&half rise=$&k
  meas tran tkn when v(fdiv)=$&half rise=$&kn
  if tk lt 0 or tkn lt 0
    echo "divider edge $&kn missing"
    quit 1
  end

  * word loaded at this edge
  let tw = tk + 1n
  meas tran w0 find v(p0) at=$&tw
  meas tran w1 find v(p1) at=$&tw
  meas tran w2 find v(p2) at=$&tw
  meas tran w3 find v(p3) at=$&tw
  let word = (w0 gt half) + 2 * (w1 gt half) + 4 * (w2 gt half) + 8 * (w3 gt half)
  let expected = 16 + word
  let seen[word] = seen[word] + 1

  * the expected count must end the period and one more must not
  let ta = tk + offset
  let tz = tkn + offset
  let tlast = -1
  let tover = -1
  let n1 = expected + 1
  meas tran tlast when vin=0 rise=$&expected from=$&ta
  meas tran tover when vin=0 rise=$&n1 from=$&ta
  if tlast lt 0 or tover lt 0
    echo "drive edges missing after $&ta"
    quit 1
  end
  if tlast gt tz or tover le tz
    let miscounts = miscounts + 1
    let got = floor((tz - ta) / period + 0.5)
    echo "miscount at $&tk: word $&word, $&got drive periods"
  end

  * delay back through the ripple chain to the drive edge
  let tc3 = -1
  let tc2 = -1
  let tc1 = -1
  let tf0 = -1
  let tin = -1
  let w = tk - 800p
  meas tran tc3 when v(xmmd.c3)=$&half rise=last from=$&w to=$&tk
  let w = tc3 - 600p
  meas tran tc2 when v(xmmd.c2)=$&half rise=last from=$&w to=$&tc3
  let w = tc2 - 350p
  meas tran tc1 when v(xmmd.c1)=$&half rise=last from=$&w to=$&tc2
  let w = tc1 - 300p
  meas tran tf0 when vf0=0 rise=last from=$&w to=$&tc1
  let w = tf0 - period
  meas tran tin when vin=0 fall=last from=$&w to=$&tf0
  if tc3 lt 0 or tc2 lt 0 or tc1 lt 0 or tf0 lt 0 or tin lt 0
    echo "ripple edge missing before $&tk"
    quit 1
  end
  let dsum = dsum + tk - tin
  let dnow = tk - tin
  if dnow lt dmin
    let dmin = dnow
  end
  if dnow gt dmax
    let dmax = dnow
  end
  let k = k + 1
end

* every modulus
if vecmin(seen) lt 1
  echo "a word from 0 to 15 was not counted"
  quit 1
end

let fmax_ghz = 1e-9 / period
let delay_ps = dsum / periods * 1e12
let spread_ps = (dmax - dmin) * 1e12
echo "miscounts = $&miscounts"
echo "delay_ps = $&delay_ps"
echo "delay_spread_ps = $&spread_ps"
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
