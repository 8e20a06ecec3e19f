pump charge per reference cycle against the ref to fdiv lag

.param tref={1/150e6} vlock=@vlock@ bleedon=@bleedon@

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcml1 ib_cml1 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* reference and divider edges through kit inverters, the divider lag set cycle by cycle
vref refs 0 pulse(0 {vdd} @tfirst@ 40p 40p {tref/2-40p} {tref})
vdiv divs 0 pwl(@divpwl@)
xref1 refb refs vdd 0 sg13g2_inv_2
xref2 ref refb vdd 0 sg13g2_inv_2
xdiv1 fdivb divs vdd 0 sg13g2_inv_2
xdiv2 fdiv fdivb vdd 0 sg13g2_inv_2

* pfd and pump, the output held at the lock level
* The filter would carry each cycle's charge into the next one (C2 moves by up
* to 60 mV and relaxes over 20 ns), so the output is held for a static curve.
xpc vdd 0 ref fdiv lead pump ib_cp en bleed_en pfd_cp
xlead leadb lead vdd 0 sg13g2_inv_1
ven en 0 {vdd}
vbleed bleed_en 0 {bleedon*vdd}
vsense pump lock 0
vlock lock 0 {vlock}

* the charge figures move by several fC at the default tolerance
.options method=trap reltol=1e-4

.control
save time i(vsense) v(ref) v(fdiv) v(xpc.up) v(xpc.dn)
tran 2p @tstop@ 0 20p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata charge.txt i(vsense) v(ref) v(fdiv) v(xpc.up) v(xpc.dn)
.endc
.end
