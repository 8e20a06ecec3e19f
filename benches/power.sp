whole ip power in lock

.include spice/coil.spice
.include spice/vco.spice
.include spice/mmd.spice
.include spice/mash.spice

* band 8 and 0.686 V are the fitted lock point at tt
.param tref={1/150e6} vlock=0.686

* one supply, each block through its own zero-volt source
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
voscillator vdd vdd_oscillator 0
vdivider_buffer vdd vdd_divider_buffer 0
voutput_buffer vdd vdd_output_buffer 0
vdivider vdd vdd_divider 0
vretiming vdd vdd_retiming 0
vpfd_pump vdd vdd_pfd_pump 0
vfilter vdd vdd_filter 0
vconverter vdd vdd_converter 0
vcorrector vdd vdd_corrector 0
vduty_detector vdd vdd_duty_detector 0

* The reference and word drivers, the logic's pin loads and the serializer
* load stand for parts outside the ip, so they run from a supply of their own.
vbench bench 0 {vdd}

* bias
vpd pd 0 0
xbias vdd_bias 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias

* reference through kit inverters
* The reference starts at once, because the divider's first edge from the
* operating point then lags it by about the locked 1.3 ns.
vref refpulse 0 pulse(0 {vdd} 0 40p 40p {tref/2-40p} {tref})
xref1 refb refpulse bench 0 sg13g2_inv_2
xref2 ref refb bench 0 sg13g2_inv_2

* modulator
vrst rstsrc 0 pwl(0 0 0.5n 0 0.54n {vdd})
xrst rst_n rstsrc bench 0 sg13g2_buf_1
xmash bench 0 ref rst_n m0 m1 m2 m3 mash

* retiming
xr0 vdd_retiming 0 m0 fdiv p0 retime_dff
xr1 vdd_retiming 0 m1 fdiv p1 retime_dff
xr2 vdd_retiming 0 m2 fdiv p2 retime_dff
xr3 vdd_retiming 0 m3 fdiv p3 retime_dff

* register bits through kit inverters
vhigh high 0 {vdd}
xlow low high bench 0 sg13g2_inv_1
xb0 band0 high bench 0 sg13g2_inv_1
xb1 band1 high bench 0 sg13g2_inv_1
xb2 band2 high bench 0 sg13g2_inv_1
xb3 band3 low bench 0 sg13g2_inv_1
xt0 trim0 high bench 0 sg13g2_inv_1
xt1 trim1 high bench 0 sg13g2_inv_1
xt2 trim2 high bench 0 sg13g2_inv_1
xt3 trim3 high bench 0 sg13g2_inv_1
xt4 trim4 high bench 0 sg13g2_inv_1
xt5 trim5 low bench 0 sg13g2_inv_1

* oscillator and buffers
xvco vdd_oscillator 0 outp outn vctrl ib_vco band0 band1 band2 band3 vco
xbufdiv vdd_divider_buffer 0 outp outn clkp clkn ib_cml1 cml_buf
xbufout vdd_output_buffer 0 outp outn outbp outbn ib_cml3 cml_buf
ikick outp outn pulse(0 5m 0 20p 20p 100p 1)

* divider
xmmd vdd_divider 0 clkp clkn p0 p1 p2 p3 fdiv ib_cml2 0 mmd

* pfd, pump and filter
xpc vdd_pfd_pump 0 ref fdiv lead in ib_cp en bleed_en pfd_cp
xlead leadb lead bench 0 sg13g2_inv_1
ven en 0 {vdd}
vbleed bleed_en 0 {vdd}
vcal cal 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
xlpf vdd_filter 0 in vctrl cal sel0 sel1 vlo vmid vhi lpf

* output path
xconverter vdd_converter 0 outbp outbn clk clkb 0 output_converter
xdcc vdd_corrector 0 clk clkb clk_out clk_outb trim0 trim1 trim2 trim3 trim4 trim5 dcc
xdet vdd_duty_detector 0 clk_out clk_outb lean cmp 0 duty_det
vlean lean 0 0
xsync_load cmp 0 cap_cmim w=1.2u l=1.2u m=1

* serializer clock input, four flop clock stages and a wire on each side
xserial_p1 serial_p1 clk_out bench 0 sg13g2_inv_1
xserial_p2 serial_p2 clk_out bench 0 sg13g2_inv_1
xserial_p3 serial_p3 clk_out bench 0 sg13g2_inv_1
xserial_p4 serial_p4 clk_out bench 0 sg13g2_inv_1
xserial_n1 serial_n1 clk_outb bench 0 sg13g2_inv_1
xserial_n2 serial_n2 clk_outb bench 0 sg13g2_inv_1
xserial_n3 serial_n3 clk_outb bench 0 sg13g2_inv_1
xserial_n4 serial_n4 clk_outb bench 0 sg13g2_inv_1
xserial_p1_load serial_p1 0 cap_cmim w=1.4u l=1.4u m=1
xserial_p2_load serial_p2 0 cap_cmim w=1.4u l=1.4u m=1
xserial_p3_load serial_p3 0 cap_cmim w=1.4u l=1.4u m=1
xserial_p4_load serial_p4 0 cap_cmim w=1.4u l=1.4u m=1
xserial_n1_load serial_n1 0 cap_cmim w=1.4u l=1.4u m=1
xserial_n2_load serial_n2 0 cap_cmim w=1.4u l=1.4u m=1
xserial_n3_load serial_n3 0 cap_cmim w=1.4u l=1.4u m=1
xserial_n4_load serial_n4 0 cap_cmim w=1.4u l=1.4u m=1
xwire_p clk_out 0 cap_cmim w=2.6u l=2.6u m=1
xwire_n clk_outb 0 cap_cmim w=2.6u l=2.6u m=1

* shunt as in the loop deck, where the operating point fails without it
.options rshunt=1e8 klu method=trap

.ic v(in)={vlock} v(vctrl)={vlock} v(xlpf.zero)={vlock} v(xpc.up)=0 v(xpc.dn)=0

* With the tank at rest the converter sits at its switching point, and the
* operating point of the corrector's latches behind it can fail. The converter's
* outputs are held apart for the operating point only.
.ic v(clk)=0 v(clkb)={vdd}

.control
set num_threads=1
* ngspice cuts trtol to 1 for the modulator's XSPICE device, which halves every step
set xtrtol=7
save v(vdd) v(ref) v(fdiv) v(vctrl) v(clk_out) i(vdd) i(vbias) i(voscillator) i(vdivider_buffer) i(voutput_buffer) i(vdivider) i(vretiming) i(vpfd_pump) i(vfilter) i(vconverter) i(vcorrector) i(vduty_detector)

* Two reference cycles serve, because every block draws a nearly steady
* current in lock. The first cycle, in which the tank amplitude and the pump's
* replica loop settle from the operating point, is left out.
let period = 1 / 150e6
let first = period
let last = 3 * period
let stop = last + 0.1n
tran 5p $&stop 0 5p

* divider edge against the reference in each cycle
let supply = mean(v(vdd))
let half = supply / 2
let failed = 0
let lags = vector(2)
let cycle = 0
while cycle lt 2
  let reference_edge = 0
  let divider_edge = 0
  let start = first + cycle * period
  meas tran reference_edge when v(ref)=$&half rise=1 from=$&start
  meas tran divider_edge when v(fdiv)=$&half rise=1 from=$&reference_edge
  if reference_edge lt start
    echo "power: no reference edge after $&start s"
    let failed = 1
  end
  let lags[cycle] = (divider_edge - reference_edge) * 1e9
  let cycle = cycle + 1
end
let lag = mean(lags)
if vecmin(lags) lt 0.5 or vecmax(lags) gt 2.5
  echo "power: divider edges at $&lags ns after the reference, not in lock"
  let failed = 1
end
let control = v(vctrl)[length(v(vctrl)) - 1]
echo "lag_ns = $&lag"
echo "vctrl_v = $&control"

* corrector output over 50 periods
let output_first = 0
let output_last = 0
meas tran output_first when v(clk_out)=$&half rise=1 from=$&first
meas tran output_last when v(clk_out)=$&half rise=51 from=$&first
let output = 50 / (output_last - output_first) * 1e-9
if output_first lt first or output_last gt last or output lt 3.95 or output gt 4.15
  echo "power: the corrector output does not run at the oscillator frequency"
  let failed = 1
end
echo "output_ghz = $&output"

* average supply currents
let supply_current = 1
meas tran supply_current avg i(vdd) from=$&first to=$&last
let total = -supply_current * supply * 1e3
if total le 0
  echo "power: no supply current measured"
  let failed = 1
end

let shares = 0
foreach block bias oscillator divider_buffer output_buffer divider retiming pfd_pump filter converter corrector duty_detector
  * a failed meas leaves the sentinel, which no block can draw
  let block_current = -1
  meas tran block_current avg i(v$block) from=$&first to=$&last
  if block_current lt -1e-3
    echo "power: no current measured for $block"
    let failed = 1
  else
    let share = block_current * supply * 1e3
    let shares = shares + share
    echo "{$block}_mw = $&share"
  end
end

* a block fed straight from vdd would draw outside every share
if abs(shares - total) gt 1e-3 * total
  echo "power: the shares add to $&shares mW against $&total mW"
  let failed = 1
end
if failed = 0
  echo "total_mw = $&total"
end
rusage time
.endc
.end
