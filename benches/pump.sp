pfd, pump and filter in lock, with the oscillator gain for the reference spur

.include spice/coil.spice
.include spice/vco.spice

.param period={1/150e6} lag=1.33n vstart=0.6 oscillator=0 vtune=0.6 b0=0 b1=0 b2=0 b3=0

vdd vdd 0 {vdd}

* The pump runs and the oscillator runs share nothing but vdd, so each run holds only its own
* half of the deck and evaluates no device of the other.
.if (oscillator == 0)

* bias for the pump
vpd pd 0 0
xbias vdd 0 pd ib_vco_unused ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco_unused ib_vco_unused 0 0.5
vcml1 ib_cml1 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* reference and divider edges through kit inverters
vref refs 0 pulse(0 {vdd} 1n 40p 40p {period/2-40p} {period})
vdiv divs 0 pulse(0 {vdd} {1n+lag} 40p 40p {period/2-40p} {period})
xref1 refb refs vdd 0 sg13g2_inv_2
xref2 ref refb vdd 0 sg13g2_inv_2
xdiv1 fdivb divs vdd 0 sg13g2_inv_2
xdiv2 fdiv fdivb vdd 0 sg13g2_inv_2

* pfd, pump and filter
xpc vdd 0 ref fdiv lead pump ib_cp en bleed_en pfd_cp
xlead leadb lead vdd 0 sg13g2_inv_1
ven en 0 {vdd}
vbleed bleed_en 0 {vdd}
vsense pump in 0
vcal cal 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
xlpf vdd 0 in vctrl cal sel0 sel1 vlo vmid vhi lpf

* filter output loaded by an idle oscillator core
xload vdd 0 vdd vdd vctrl 0 vco_core

.ic v(in)={vstart} v(vctrl)={vstart}

.else

* oscillator in the band that holds the target, from its own bias cell
vpdvco pdvco 0 0
xbiasvco vdd 0 pdvco ib_vco vco_cp vco_cml1 vco_cml2 vco_cml3 vco_lo vco_mid vco_hi bias
vvco_cp vco_cp 0 0.5
vvco_cml2 vco_cml2 0 0.5
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vtune tune_source 0 {vtune}
rtune tune_source tune 500
ctune tune 0 2p
xvco vdd 0 outp outn tune ib_vco band0 band1 band2 band3 0 vco
xbuf_div vdd 0 outp outn div_p div_n vco_cml1 cml_buf
xbuf_out vdd 0 outp outn out_p out_n vco_cml3 cml_buf
cdiv_p div_p 0 15f
cdiv_n div_n 0 15f
cout_p out_p 0 15f
cout_n out_n 0 15f
ikick outp outn pulse(0 5m 0 20p 20p 100p 1)

.endif

.options method=trap reltol=1e-4

* Both gmin methods fail on the pump's operating point after about 1600 iterations, and source
* stepping then finds it, so the operating point goes to source stepping at once.
.options gminsteps=0

.control
* values that outlive each analysis are kept in vectors made here
let period = 1/150e6
let first = 1e-9
let qstart = first + period - 1e-9
let qstop = first + 2 * period - 1e-9
let tsearch = qstop + 0.1e-9
let tstop = first + 12 * period
let wstart = first + 8 * period - 1e-9
let wstop = first + 12 * period - 1e-9
let lags = vector(5)
let lags[0] = 0.3e-9
let lags[1] = 0.8e-9
let lags[2] = 1.3e-9
let lags[3] = 1.8e-9
let lags[4] = 2.5e-9
let charges = vector(5)
let bracket = vector(4)
let lagzero = vector(2)
let locked = vector(5)
let tunes = vector(2)
let freqs = vector(2)
let target = 27.0213623 * 150e6
let found = vector(6)
let stage = 0
let tries = 0
let code = 0
let vk = 0.6
let band = 0
let vtarget = 0.6
let position = 0
let cycles = 8
let tend = 0
let tpeak = 0
let last = 0

* net charge of the second cycle against the ref to fdiv lag
echo "lag_ns charge_fc" > charge.txt
let k = 0
while k < 5
  let lagk = lags[k]
  alterparam lag = $&lagk
  reset
  tran 2p $&tsearch 0 20p
  meas tran qnet integ i(vsense) from=$&qstart to=$&qstop
  let charges[k] = qnet
  let lag_ns = lagk * 1e9
  let charge_fc = qnet * 1e15
  echo "$&lag_ns $&charge_fc" >> charge.txt
  let k = k + 1
end

* zero of the charge between the bracketing points, then once more from the nearer one
let bracket[0] = 0
let k = 0
while k < 4
  if bracket[0] = 0 and charges[k] <= 0 and charges[k + 1] > 0
    let bracket[0] = lags[k]
    let bracket[1] = lags[k + 1]
    let bracket[2] = charges[k]
    let bracket[3] = charges[k + 1]
  end
  let k = k + 1
end
if bracket[0] = 0
  echo "no zero of the pump charge between 0.3 and 2.5 ns"
  quit 1
end
let lagzero[0] = bracket[0] - bracket[2] * (bracket[1] - bracket[0]) / (bracket[3] - bracket[2])
let lagk = lagzero[0]
alterparam lag = $&lagk
reset
tran 2p $&tsearch 0 20p
meas tran qnet integ i(vsense) from=$&qstart to=$&qstop
if qnet > 0
  let lagzero[0] = bracket[0] - bracket[2] * (lagk - bracket[0]) / (qnet - bracket[2])
else
  let lagzero[0] = lagk - qnet * (bracket[1] - lagk) / (bracket[3] - qnet)
end

* locked run, ripple over the last four cycles with the drift taken out
let lagk = lagzero[0]
alterparam lag = $&lagk
reset
tran 2p $&tstop 0 20p
let half = 0.5 * mean(v(vdd))
meas tran tref when v(ref)=$&half rise=1 from=$&wstart
meas tran tdiv when v(fdiv)=$&half rise=1 from=$&tref
meas tran vbegin find v(vctrl) at=$&wstart
meas tran vend find v(vctrl) at=$&wstop
meas tran vlock avg v(vctrl) from=$&wstart to=$&wstop
let locked[0] = tdiv - tref
let locked[1] = vlock
let locked[4] = (vend - vbegin) / (wstop - wstart)
linearize v(vctrl)
let flat = v(vctrl) - locked[4] * (time - wstart)
let cosine = flat * cos(2 * pi * (time - wstart) / period)
let sine = flat * sin(2 * pi * (time - wstart) / period)
meas tran ca integ cosine from=$&wstart to=$&wstop
meas tran sa integ sine from=$&wstart to=$&wstop
meas tran fmax max flat from=$&wstart to=$&wstop
meas tran fmin min flat from=$&wstart to=$&wstop
let locked[2] = 2 * sqrt(ca^2 + sa^2) / (wstop - wstart)
let locked[3] = fmax - fmin

* the band that holds N f_ref: bands 0 and 15 at 0.6 V point at it, since 1/f^2 is close to linear in the code
* a band whose target lies outside 0.45 to 0.75 V gives way to its neighbour, as in the loop bench
alterparam oscillator = 1
while stage lt 6
  if stage = 1
    let code = 15
  end
  if stage = 2 or stage = 3
    let code = band
    let vk = 0.1 + 0.2 * stage
  end
  if stage = 4 or stage = 5
    let vk = vtarget - 0.1 + 0.2 * (stage - 4)
  end
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam vtune = $&vk
  reset

  * eight periods are enough to pick the band, the gain takes sixteen
  let cycles = 8 + 8 * (stage ge 4)
  let tend = 2.5n + cycles * 0.28n
  let tpeak = tend - 2.5n
  let last = cycles + 1
  tran 2p $&tend 0 5p
  let swing = v(outp) - v(outn)
  let peak = -1
  let ta = -1
  let tb = -1
  meas tran peak max swing from=$&tpeak to=$&tend
  meas tran ta when swing=0 rise=1 td=2n
  meas tran tb when swing=0 rise=$&last td=2n
  if peak lt 0.1 or ta lt 0 or tb le ta
    echo "oscillator not running in band $&code at $&vk V"
    quit 1
  end
  let found[stage] = cycles / (tb - ta)

  if stage = 1
    let position = 15 * (found[0]^-2 - target^-2) / (found[0]^-2 - found[1]^-2)
    if position lt 0 or position gt 15
      echo "target outside bands 0 to 15 at 0.6 V"
      quit 1
    end
    let band = floor(position + 0.5)
  end
  if stage = 3
    let vtarget = 0.5 + 0.2 * (target - found[2]) / (found[3] - found[2])
    if vtarget lt 0.45 or vtarget gt 0.75
      let tries = tries + 1
      let band = band + (vtarget gt 0.75) - (vtarget lt 0.45)
      if tries = 3 or band lt 0 or band gt 15
        echo "no band holds the target within 0.45 to 0.75 V"
        quit 1
      end
      let stage = 1
    end
  end
  let stage = stage + 1
end
let freqs[0] = found[4]
let freqs[1] = found[5]
let tunes[0] = vtarget - 0.1
let tunes[1] = vtarget + 0.1

let kvco = (freqs[1] - freqs[0]) / (tunes[1] - tunes[0])
if kvco <= 0
  echo "oscillator gain not positive"
  quit 1
end
let spur = 20 * log10(kvco * locked[2] * period / 2)
let kvco_mhz = kvco / 1e6
let ripple_mv = locked[3] * 1e3
let tone_mv = locked[2] * 1e3
let offset_ns = locked[0] * 1e9
let vctrl_v = locked[1]
let band_code = band
let vtarget_v = vtarget
echo "ref_spur_dbc = $&spur"
echo "kvco_mhz_v = $&kvco_mhz"
echo "ripple_mv = $&ripple_mv"
echo "tone_mv = $&tone_mv"
echo "offset_ns = $&offset_ns"
echo "vctrl_v = $&vctrl_v"
echo "band = $&band_code"
echo "vtarget_v = $&vtarget_v"
.endc

.end
