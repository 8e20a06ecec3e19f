closed loop settling run, phase-domain oscillator and divider

.param tref={1/150e6} fref=150e6 nfrac={27+700/32768} fvco={fref*nfrac}
.param f0=@f0@ k1=@k1@ k2=@k2@ v0=@v0@ vlock=@vlock@ divdelay=@divdelay@
.param tfirst=@tfirst@

* supply, bias and the reference through kit inverters
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rcml1 ib_cml1 0 10k
rcml2 ib_cml2 0 10k
rcml3 ib_cml3 0 10k
vref refsrc 0 pulse(0 {vdd} 1n 40p 40p {tref/2-40p} {tref})
xref1 refb refsrc vdd 0 sg13g2_inv_2
xref2 ref refb vdd 0 sg13g2_inv_2

* modulator and retiming
vrst rstsrc 0 pwl(0 0 0.5n 0 0.54n {vdd})
xrst rst_n rstsrc vdd 0 sg13g2_buf_1
xmash vdd 0 ref rst_n m0 m1 m2 m3 mash
xretime vdd 0 fdiv m0 m1 m2 m3 p0 p1 p2 p3 phase_retime

* oscillator and divider
xosc 0 vctrl phi phase_vco fc={fvco} f0={f0} k1={k1} k2={k2} v0={v0}
xdiv vdd 0 phi p0 p1 p2 p3 fdiv phase_mmd fc={fvco} phi0={-fvco*(tfirst-divdelay)} delay={divdelay}
xvaractor vdd 0 vdd vdd vctrl ib_vco vco_core

* pfd, pump and filter
xpc vdd 0 ref fdiv lead in ib_cp en bleed_en pfd_cp
xlead leadb lead vdd 0 sg13g2_inv_1
ven en 0 {vdd}
vbleed bleed_en 0 {vdd}
vcal cal 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
xlpf vdd 0 in vctrl cal sel0 sel1 vlo vmid vhi lpf

.ic v(phi)=0 v(xpc.up)=0 v(xpc.dn)=0
+ v(in)={vlock} v(vctrl)={vlock} v(xlpf.zero)={vlock}

* pfd flops clear
* a kit flop's slave latch (net5 follows q, net2 is its complement) can rest set at the
* operating point whatever up and dn are given, so the latch itself is preset
.ic v(xpc.xpfd.x1.net5)=0 v(xpc.xpfd.x1.net2)={vdd} v(xpc.xpfd.x2.net5)=0 v(xpc.xpfd.x2.net2)={vdd}

.options klu

* the transient is started and paused from benches/loop.py through ngspice's pipe mode
.control
save v(ref) v(fdiv) v(vctrl) v(xpc.up) v(xpc.dn) v(xpc.xpfd.qup) v(xpc.xpfd.qdn)
set wr_singlescale
set wr_vecnames
set numdgt=15
set noaskquit
.endc
.end
