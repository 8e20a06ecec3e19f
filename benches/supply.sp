achillea-clock oscillator on its filter with a rippled supply, one run

.include spice/coil.spice
.include spice/vco.spice

.param vsup=@vsup@ vc=@vc@ ripple=@ripple@ fripple=@fripple@ track=@track@
.param release=@release@ rippleon=@rippleon@

* supply with its ripple from rippleon on
* The filter's capacitors return to vfilter, which is the supply itself (track = 1)
* or a quiet copy of it (track = 0), the second standing for a filter returned to vss.
vsupply vdd 0 dc {vsup} sin({vsup} {ripple} {fripple} {rippleon})
vfilter vfilter 0 dc {vsup} sin({vsup} {track*ripple} {fripple} {rippleon})

* bias
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rcp ib_cp 0 10k
rcml2 ib_cml2 0 10k

* band bits through kit inverters
vband bandsrc 0 {vsup}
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

* filter with its switch open
vcal cal 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
xlpf vfilter 0 in vctrl cal sel0 sel1 vlo vmid vhi lpf

* The filter's nodes are held at the control voltage until release, so that the
* varactors' charge pumping during start-up does not move them.
vhold hold 0 {vc}
vopen open 0 pwl(0 1 {release} 1 {release+10p} 0)
shold_in in hold open 0 holdswitch
shold_vctrl vctrl hold open 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e13)
.ic v(in)={vc} v(vctrl)={vc} v(xlpf.zero)={vc}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn vctrl in vdd
tran @step@ @tstop@ 0 @step@
let tank = v(outp) - v(outn)
wrdata tank.txt tank v(vctrl) v(in) v(vdd)
.endc
.end
