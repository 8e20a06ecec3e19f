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

* pump idle on the filter input, both pfd flops clear, bleed off
vref ref 0 0
vfdiv fdiv 0 0
ven en 0 {vdd}
vbleed bleed_en 0 0
xpc vdd 0 ref fdiv lead in ib_cp en bleed_en pfd_cp

* flop state for the preset run, and every node of its result for this one
.ic v(xpc.xpfd.x1.net5)=0 v(xpc.xpfd.x1.net2)={vdd} v(xpc.xpfd.x2.net5)=0 v(xpc.xpfd.x2.net2)={vdd}
@nodesets@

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
op
let up_v = v(xpc.up)
let dn_v = v(xpc.dn)
echo "pump_state $&up_v $&dn_v"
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
