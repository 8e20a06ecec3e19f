divider moduli and delay

.include spice/mmd.spice

.param fin=3.6g
.param swing=0.35 edge=30p

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcp ib_cp 0 0.5
vcml1 ib_cml1 0 0.5
vcml3 ib_cml3 0 0.5

* differential clock at cml levels through the buffer's load resistance
vckp ckp 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
vckn ckn 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
rckp ckp clkp 300
rckn ckn clkn 300

* divider with its retiming flops
xmmd vdd 0 clkp clkn p0 p1 p2 p3 fdiv ib_cml2 mmd
xr0 vdd 0 d0 fdiv p0 retime_dff
xr1 vdd 0 d1 fdiv p1 retime_dff
xr2 vdd 0 d2 fdiv p2 retime_dff
xr3 vdd 0 d3 fdiv p3 retime_dff

* word source: ripple counter on fdiv through kit buffers
* the counter is held in reset at the operating point, which does not converge with the loop closed
vrst rstb 0 pwl(0 0 1n 0 1.05n {vdd})
xc0 q0 qb0 fdiv qb0 rstb vdd 0 sg13g2_dfrbp_1
xc1 q1 qb1 qb0 qb1 rstb vdd 0 sg13g2_dfrbp_1
xc2 q2 qb2 qb1 qb2 rstb vdd 0 sg13g2_dfrbp_1
xc3 q3 qb3 qb2 qb3 rstb vdd 0 sg13g2_dfrbp_1
xd0 d0 q0 vdd 0 sg13g2_buf_1
xd1 d1 q1 vdd 0 sg13g2_buf_1
xd2 d2 q2 vdd 0 sg13g2_buf_1
xd3 d3 q3 vdd 0 sg13g2_buf_1

.control
set num_threads=1
let skip = 2
let periods = 16
let miscounts = 0
let delays = vector(2)
let freqs = vector(2)
let drives = vector(2)
let drives[0] = 3.6e9
let drives[1] = 4.6e9
let runs = 0
while runs < 2
  let drive = drives[runs]
  alterparam fin = $&drive
  reset
  let tstop = 470 / drive
  tran 5p $&tstop 0 5p

  let half = 0.5 * mean(v(vdd))
  let vin = v(clkp) - v(clkn)
  let vf0 = v(xmmd.f0p) - v(xmmd.f0n)

  * input period from 64 rising edges
  let ta = -1
  let tb = -1
  meas tran ta when vin=0 rise=20
  meas tran tb when vin=0 rise=84
  if ta < 0 or tb < 0
    echo "input clock edges missing"
    quit 1
  end
  let period = (tb - ta) / 64
  let freqs[runs] = 1 / period

  * boundaries placed half an input period away from the input edges
  let t1 = -1
  let tnext = -1
  meas tran t1 when v(fdiv)=$&half rise=$&skip
  meas tran tnext when vin=0 rise=1 from=$&t1
  if t1 < 0 or tnext < 0
    echo "no divider output"
    quit 1
  end
  let offset = tnext - t1 - 0.5 * period

  let k = skip
  let dsum = 0
  while k < skip + periods
    let kn = k + 1
    let tk = -1
    let tkn = -1
    meas tran tk when v(fdiv)=$&half rise=$&k
    meas tran tkn when v(fdiv)=$&half rise=$&kn
    if tk < 0 or tkn < 0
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

    * the expected count must end the period and one more must not
    let ta = tk + offset
    let tz = tkn + offset
    let tlast = -1
    let tover = -1
    let n1 = expected + 1
    meas tran tlast when vin=0 rise=$&expected from=$&ta
    meas tran tover when vin=0 rise=$&n1 from=$&ta
    if tlast < 0 or tover < 0
      echo "input edges missing after $&ta"
      quit 1
    end
    if tlast > tz or tover <= tz
      let miscounts = miscounts + 1
      let got = floor((tz - ta) / period + 0.5)
      echo "miscount at $&tk: word $&word, $&got input periods"
    end

    * delay back through the ripple chain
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
    let w = tc1 - 250p
    meas tran tf0 when vf0=0 rise=last from=$&w to=$&tc1
    let w = tf0 - 0.7 * period
    meas tran tin when vin=0 rise=last from=$&w to=$&tf0
    if tc3 < 0 or tc2 < 0 or tc1 < 0 or tf0 < 0 or tin < 0
      echo "ripple edge missing before $&tk"
      quit 1
    end
    let dsum = dsum + tk - tin
    let k = k + 1
  end
  let delays[runs] = dsum / periods
  let runs = runs + 1
end

let fmin_ghz = vecmin(freqs) / 1e9
let fmax_ghz = vecmax(freqs) / 1e9
let delay_ps = mean(delays) * 1e12
echo "miscounts = $&miscounts"
echo "delay_ps = $&delay_ps"
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
