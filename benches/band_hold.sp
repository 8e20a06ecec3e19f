achillea-clock band hold, one oscillator run

.include spice/coil.spice
.include spice/vco.spice

* the supply and temperature of the condition, not of the corner
.param vsup=@vsup@ vc=@vc@

* supply and bias
vsupply vdd 0 {vsup}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rspare_cp ib_cp 0 6k
rspare_cml2 ib_cml2 0 6k

* control voltage, the filter's last pole as a stand-in
vcontrol control 0 {vc}
rcontrol control vctrl 500
ccontrol vctrl 0 2p

* band bits
vband0 band0 0 {@b0@*vsup}
vband1 band1 0 {@b1@*vsup}
vband2 band2 0 {@b2@*vsup}
vband3 band3 0 {@b3@*vsup}

* oscillator and its two buffers
xvco vdd 0 outp outn vctrl ib_vco band0 band1 band2 band3 0 vco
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
option temp=@temp@

if @dc_only@ = 1
  op
  let vmid_v = v(vmid)
  echo "vmid_v = $&vmid_v"
  quit 0
end

* the control node and the amplitude settle in about 5 ns, then eight periods are timed
* vmid is read from the transient's own operating point, which is the one op gives
save outp outn vmid
let attempt = 0
let done = 0
while done = 0
  tran 5p 8n
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=1 td=5n
  meas tran tb when v(outp)=v(outn) rise=9 td=5n
  if ta > 0 and tb > ta
    let done = 1
  else
    if attempt > 0
      echo "Error: no clean oscillation"
      quit 1
    end

    * the rfmode=1 varactors can stall the step control at a large swing, so the run is repeated once at a tighter tolerance
    option reltol=1e-4
    let attempt = 1
    destroy $curplot
  end
end

* steady amplitude
let early_peak = -1
let late_peak = -1
let tank_diff = v(outp) - v(outn)
meas tran early_peak max tank_diff from=4n to=5n
meas tran late_peak max tank_diff from=7n to=8n
if early_peak <= 0 or late_peak < 0.8*early_peak
  echo "Error: no steady oscillation"
  quit 1
end

let vmid_v = v(vmid)[0]
let f = 8/(tb - ta)/1e9
echo "vmid_v = $&vmid_v"
echo "freq_ghz = $&f"
echo "swing_v = $&late_peak"
.endc

.end
