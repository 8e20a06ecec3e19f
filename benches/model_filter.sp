loop filter impedance and noise with the pump and oscillator as loads

.param vlock=@vlock@

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcml1 ib_cml1 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* pump idle on the filter input, sources steered to their dumps, bleed off
vlow low 0 0
xup upb low vdd 0 sg13g2_inv_1
xupt up upb vdd 0 sg13g2_inv_1
xdn dnb low vdd 0 sg13g2_inv_1
xdnt dn dnb vdd 0 sg13g2_inv_1
ven en 0 {vdd}
vbleed bleed_en 0 0
xcp vdd 0 up upb dn dnb in ib_cp en bleed_en cp

* filter, switch open, oscillator core at the control output with its tank at vdd
vcal cal 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
xlpf vdd 0 in vctrl cal sel0 sel1 vlo vmid vhi lpf
xvco vdd 0 vdd vdd vctrl vco_bias vco_core
ivco vdd vco_bias 100u

* The input is held at the lock level through 1 MH, a short at DC and open at
* 1 kHz and above. The inductor is noiseless and its admittance is taken out below.
vhold hold 0 {vlock}
lhold hold in 1e6
iac 0 in dc 0 ac 1

.control
ac dec 20 1k 2g
set wr_singlescale
set wr_vecnames
set numdgt=12
let zin_re = real(v(in))
let zin_im = imag(v(in))
let zout_re = real(v(vctrl))
let zout_im = imag(v(vctrl))
wrdata impedance.txt zin_re zin_im zout_re zout_im
noise v(vctrl) iac dec 10 1k 1g
setplot noise1
wrdata filter_noise.txt onoise_spectrum
.endc
.end
