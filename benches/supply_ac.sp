achillea-clock supply transfer to the varactors and the oscillator's tail, small signal

.include spice/coil.spice
.include spice/vco.spice

.param vc=@vc@

* the supply and the filter's return carry the same small signal
vsupply vdd 0 dc {vdd} ac 1
vfilter vfilter 0 dc {vdd} ac @track@

* bias
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rcp ib_cp 0 10k
rcml2 ib_cml2 0 10k

* band bits through kit inverters
vband bandsrc 0 {vdd}
xb0 band0 @b0@ vdd 0 sg13g2_inv_1
xb1 band1 @b1@ vdd 0 sg13g2_inv_1
xb2 band2 @b2@ vdd 0 sg13g2_inv_1
xb3 band3 @b3@ vdd 0 sg13g2_inv_1
xbandn bandn bandsrc vdd 0 sg13g2_inv_1

* oscillator at rest, loaded by both buffers
xvco vdd 0 outp outn vctrl ib_vco band0 band1 band2 band3 0 vco
xbufdiv vdd 0 outp outn divp divn ib_cml1 cml_buf
xbufout vdd 0 outp outn outbp outbn ib_cml3 cml_buf
cdivp divp 0 15f
cdivn divn 0 15f
coutp outbp 0 15f
coutn outbn 0 15f

* filter with its switch open, its input held at the control voltage below 1 kHz
vcal cal 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
xlpf vfilter 0 in vctrl cal sel0 sel1 vlo vmid vhi lpf
vhold hold 0 {vc}
rhold hold in 10meg

.control
op
let gate_dc = v(xvco.xcore.tail_gate)
echo "tail_gate_v $&gate_dc"
ac lin 1 10 10
let gate_low = real(v(xvco.xcore.tail_gate))
set gate_low = $&gate_low
ac dec 1 1meg 10meg
let varactor = (v(outp) + v(outn)) / 2 - v(vctrl)
let gate = v(xvco.xcore.tail_gate) / $gate_low
set wr_singlescale
set wr_vecnames
set numdgt=10
let varactor_re = real(varactor)
let varactor_im = imag(varactor)
let gate_re = real(gate)
let gate_im = imag(gate)
wrdata transfer.txt varactor_re varactor_im gate_re gate_im
.endc
.end
