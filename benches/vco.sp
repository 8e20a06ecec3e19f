achillea-clock oscillator tuning bench

.include spice/coil.spice
.include spice/vco.spice

.param vc=0.6 b0=0 b1=0 b2=0 b3=0

* supply and bias
vsupply vdd 0 {vdd}
vsense vdd vdd_vco 0
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rspare_cp ib_cp 0 6k
rspare_cml2 ib_cml2 0 6k

* control voltage, the filter's last pole as a stand-in
vcontrol control 0 {vc}
rcontrol control vctrl 500
ccontrol vctrl 0 2p

* band bits
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}

* oscillator and its two buffers
xvco vdd_vco 0 outp outn vctrl ib_vco band0 band1 band2 band3 0 vco
xbuf_div vdd 0 outp outn div_p div_n ib_cml1 cml_buf
xbuf_out vdd 0 outp outn out_p out_n ib_cml3 cml_buf
cdiv_p div_p 0 15f
cdiv_n div_n 0 15f
cout_p out_p 0 15f
cout_n out_n 0 15f

* start-up kick
ikick outp outn pulse(0 5m 0 20p 20p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn div_p div_n vsense#branch

let runs = 50
let band_code = vector(runs)
let control_v = vector(runs)
let freq_ghz = vector(runs)
let fine_ghz = vector(runs)
let swing_v = vector(runs)
let buffer_v = vector(runs)
let supply_ma = vector(runs)

* runs repeated at 2.5 ps: bands 0, 8 and 15 at 0.3 and 0.9 V, and the two gain points
let fine_run = vector(8)
let fine_run[0] = 0
let fine_run[1] = 2
let fine_run[2] = 24
let fine_run[3] = 26
let fine_run[4] = 45
let fine_run[5] = 47
let fine_run[6] = 48
let fine_run[7] = 49
let total = runs + 8

* 16 bands at 0.3, 0.6 and 0.9 V, then band 8 at 0.55 and 0.65 V, at a 5 ps limit, then the repeats
let j = 0
while j < total
  if j < runs
    let k = j
    let step = 5e-12
  else
    let k = fine_run[j - runs]
    let step = 2.5e-12
  end
  if k < 48
    let code = floor(k/3)
    let setting = 0.3 + 0.3*(k % 3)
  else
    let code = 8
    let setting = 0.55 + 0.1*(k - 48)
  end
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4) % 2
  let bit3 = floor(code/8) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam vc = $&setting
  reset
  tran $&step 5n

  * eight periods once the kick has settled
  let ta = -1
  let tb = -1
  let early_peak = -1
  let tank_peak = -1
  let buffer_peak = -1
  let isup = 1
  meas tran ta when v(outp)=v(outn) rise=1 td=2n
  meas tran tb when v(outp)=v(outn) rise=9 td=2n
  let tank_diff = v(outp) - v(outn)
  let buffer_diff = v(div_p) - v(div_n)
  meas tran early_peak max tank_diff from=2n to=3n
  meas tran tank_peak max tank_diff from=4n to=5n
  meas tran buffer_peak max buffer_diff from=4n to=5n
  meas tran isup avg vsense#branch from=4n to=5n
  if ta < 2e-9 or tb <= ta or early_peak <= 0 or tank_peak < 0.95*early_peak or buffer_peak <= 0 or isup <= 0
    echo "Error: band $&code at $&setting V gave no clean oscillation"
    quit 1
  end
  let fnow = 8/(tb - ta)/1e9
  if j < runs
    let band_code[k] = code
    let control_v[k] = setting
    let freq_ghz[k] = fnow
    let swing_v[k] = tank_peak
    let buffer_v[k] = buffer_peak
    let supply_ma[k] = isup*1e3
  else
    let fine_ghz[k] = fnow
  end
  echo "band $&code vctrl $&setting step $&step f_ghz $&fnow swing_v $&tank_peak"
  destroy $curplot
  let j = j + 1
end

* tuning table for the plot
setplot new
let run = vector(runs)
setscale run
let band = const.band_code
let vctrl = const.control_v
let f_ghz = const.freq_ghz
let swing_diff = const.swing_v
wrdata vco_tuning.txt band vctrl f_ghz swing_diff

* range, overlap and gain
* trap reads the frequency low by about (omega h)^2/12, 3 to 6 MHz here, so each repeated run
* is extrapolated to f(h/2) + (f(h/2) - f(h))/3; the other bands at 0.3 and 0.9 V take that
* correction from a quadratic in the band code through bands 0, 8 and 15
let freq_ghz = const.freq_ghz
let fine_ghz = const.fine_ghz
let f_ghz = freq_ghz
let offset = 0
while offset < 3
  let c0 = (fine_ghz[offset] - freq_ghz[offset])*4/3
  let c8 = (fine_ghz[24 + offset] - freq_ghz[24 + offset])*4/3
  let c15 = (fine_ghz[45 + offset] - freq_ghz[45 + offset])*4/3
  let b = 0
  while b < 16
    let shift = c0*(b - 8)*(b - 15)/120 - c8*b*(b - 15)/56 + c15*b*(b - 8)/105
    let f_ghz[3*b + offset] = freq_ghz[3*b + offset] + shift
    let b = b + 1
  end
  let offset = offset + 2
end
let f_ghz[48] = fine_ghz[48] + (fine_ghz[48] - freq_ghz[48])/3
let f_ghz[49] = fine_ghz[49] + (fine_ghz[49] - freq_ghz[49])/3
let fmin = f_ghz[0]
let fmax = f_ghz[47]
let overlap = 1e9
let b = 0
while b < 15
  let gap = (f_ghz[3*b + 2] - f_ghz[3*b + 3])*1e3
  if gap < overlap
    let overlap = gap
  end
  let b = b + 1
end
let kvco = (f_ghz[49] - f_ghz[48])*1e3/0.1
let tail = const.supply_ma[47]
let swing_min = vecmin(const.swing_v)
let buffer_min = vecmin(const.buffer_v)

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap"
echo "kvco_mhz_v = $&kvco"
echo "tail_ma = $&tail"
echo "swing_v = $&swing_min"
echo "buffer_swing_v = $&buffer_min"
.endc

.end
