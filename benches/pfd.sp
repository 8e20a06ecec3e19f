pfd edges of the drawn cell: crossing skew of each output pair, delay and reset pulse

.param period={1/150e6} lag=1.33n

vdd vdd 0 {vdd}

* bias for the pump
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
vvco ib_vco 0 0.5
vcml1 ib_cml1 0 0.5
vcml2 ib_cml2 0 0.5
vcml3 ib_cml3 0 0.5

* reference and divider edges through kit inverters, the divider at the locked lag
vref refs 0 pulse(0 {vdd} 1n 40p 40p {period/2-40p} {period})
vdiv divs 0 pulse(0 {vdd} {1n+lag} 40p 40p {period/2-40p} {period})
xref1 refb refs vdd 0 sg13g2_inv_2
xref2 ref refb vdd 0 sg13g2_inv_2
xdiv1 fdivb divs vdd 0 sg13g2_inv_2
xdiv2 fdiv fdivb vdd 0 sg13g2_inv_2

* pump output held at mid range, bleed on
xpc vdd 0 ref fdiv lead out ib_cp en bleed_en pfd_cp
xlead leadb lead vdd 0 sg13g2_inv_1
ven en 0 {vdd}
vbleed bleed_en 0 {vdd}
vout out 0 0.6

* both flops clear before the first edge
.ic v(xpc.xpfd.x1.net5)=0 v(xpc.xpfd.x1.net2)={vdd} v(xpc.xpfd.x2.net5)=0 v(xpc.xpfd.x2.net2)={vdd}

.control
set num_threads=1
tran 2p 15.7n

* second reference cycle
* a missing edge leaves its measure undefined, which voids the run
let half = 0.5 * v(vdd)[0]
let start = 1n + 1 / 150e6
meas tran ref_rise when v(ref)=$&half rise=1 from=$&start
meas tran up_rise when v(xpc.up)=$&half rise=1 from=$&start
meas tran upb_fall when v(xpc.upb)=$&half fall=1 from=$&start
meas tran dn_rise when v(xpc.dn)=$&half rise=1 from=$&start
meas tran dnb_fall when v(xpc.dnb)=$&half fall=1 from=$&start
meas tran dn_fall when v(xpc.dn)=$&half fall=1 from=$&start
meas tran up_fall when v(xpc.up)=$&half fall=1 from=$&start
meas tran upb_rise when v(xpc.upb)=$&half rise=1 from=$&start

let skew_up = 1e12 * abs(up_rise - upb_fall)
let skew_up_end = 1e12 * abs(up_fall - upb_rise)
let skew_dn = 1e12 * abs(dn_rise - dnb_fall)
let delay = 1e12 * (up_rise - ref_rise)
let pulse = 1e9 * (dn_fall - dn_rise)
let width = 1e9 * (up_fall - up_rise)
echo "skew_up_ps = $&skew_up"
echo "skew_up_end_ps = $&skew_up_end"
echo "skew_dn_ps = $&skew_dn"
echo "ref_to_up_ps = $&delay"
echo "reset_pulse_ns = $&pulse"
echo "up_width_ns = $&width"
.endc

.end
