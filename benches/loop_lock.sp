closed loop on transistors

.param tref={1/150e6} tref0=@tref0@ vlock=@vlock@ clear=@clear@ tclear=@tclear@

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias

* reference through kit inverters
* The operating point, or a divider edge before the first reference edge, can
* leave the down flop of the pfd set. A single reference pulse then clears it.
vclear refsrc refpulse pulse(0 {clear*vdd} {tclear} 40p 40p 150p 1)
vref refpulse 0 pulse(0 {vdd} {tref0} 40p 40p {tref/2-40p} {tref})
xref1 refb refsrc vdd 0 sg13g2_inv_2
xref2 ref refb vdd 0 sg13g2_inv_2

* modulator and retiming
vrst rstsrc 0 pwl(0 0 0.5n 0 0.54n {vdd})
xrst rst_n rstsrc vdd 0 sg13g2_buf_1
xmash vdd 0 ref rst_n m0 m1 m2 m3 mash
xr0 vdd 0 m0 fdiv p0 retime_dff
xr1 vdd 0 m1 fdiv p1 retime_dff
xr2 vdd 0 m2 fdiv p2 retime_dff
xr3 vdd 0 m3 fdiv p3 retime_dff

* band bits through kit inverters
vband bandsrc 0 {vdd}
xbandn bandn bandsrc vdd 0 sg13g2_inv_1
xb0 band0 @b0@ vdd 0 sg13g2_inv_1
xb1 band1 @b1@ vdd 0 sg13g2_inv_1
xb2 band2 @b2@ vdd 0 sg13g2_inv_1
xb3 band3 @b3@ vdd 0 sg13g2_inv_1

* oscillator, buffers and divider
xvco vdd 0 outp outn vctrl ib_vco band0 band1 band2 band3 0 vco
xbufdiv vdd 0 outp outn clkp clkn ib_cml1 cml_buf
xbufout vdd 0 outp outn outbp outbn ib_cml3 cml_buf
coutp outbp 0 15f
coutn outbn 0 15f
xmmd vdd 0 clkp clkn p0 p1 p2 p3 fdiv ib_cml2 0 mmd
ikick outp outn pulse(0 5m 0 20p 20p 100p 1)

* pfd, pump and filter
xpc vdd 0 ref fdiv lead pump ib_cp en bleed_en pfd_cp
xlead leadb lead vdd 0 sg13g2_inv_1
ven en 0 {vdd}
vbleed bleed_en 0 {vdd}
vpump pump in 0
vcal cal 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
xlpf vdd 0 in vctrl cal sel0 sel1 vlo vmid vhi lpf

* The operating point of oscillator and divider together fails without a
* shunt on every node, and 1 Tohm and then 1 Gohm stopped being enough as the
* cells changed. 100 Mohm, as in the divider bench, leaks at most 12 nA, about
* 1e-4 of the pump current.
.options rshunt=1e8 klu

.ic v(in)={vlock} v(vctrl)={vlock} v(xlpf.zero)={vlock} v(xpc.up)=0 v(xpc.dn)=0

.control
* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device (here the
* modulator), which halves every transistor time step. 7 is its default.
set xtrtol=7
* true gmin stepping is skipped, because it never converges here and source stepping starts afresh after it
set dyngmin
set wr_singlescale
set wr_vecnames
set numdgt=15
save @save@
@pauses@
tran 5p @tstop@ 0 @tmax@
wrdata @output@ @save@
@resumes@
rusage totiter traniter tranpoints time
.endc
.end
