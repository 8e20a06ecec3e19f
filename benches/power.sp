whole ip power in lock, the analog top

.include spice/coil.spice
.include spice/vco.spice
.include spice/mmd.spice
.include spice/mash.spice
.include spice/achillea_analog.spice
.include spice/serializer_input.spice

* The lock point is the loop bench's oscillator fit at the corner: band 8 at
* 0.686 V at tt, band 11 at 0.750 V at slow and band 5 at 0.527 V at fast. The
* deck tells the corner from its supply, and fails at a temperature that is not
* that corner's, where the lock point would be wrong.
.param tref={1/150e6}
.param corner={vdd < 1.17 ? 1 : (vdd > 1.23 ? 2 : 0)}
.param corner_temp={corner == 1 ? 125 : (corner == 2 ? -40 : 27)}
.param band={corner == 1 ? 11 : (corner == 2 ? 5 : 8)}
.param vlock={corner == 1 ? 0.750 : (corner == 2 ? 0.527 : 0.686)}
.param b0={band - 2 * floor(band / 2)}
.param b1={floor(band / 2) - 2 * floor(band / 4)}
.param b2={floor(band / 4) - 2 * floor(band / 8)}
.param b3={floor(band / 8)}

* The modulator's first word reaches p0..p3 1.2 ns after t = 0, and a divider
* edge before it loads word 0, a division by 16 that puts the next divider edges
* 2 ns ahead of the reference (fast, with the tank kicked at 0). The tank is
* kicked at 2 ns instead. The reference's first edge then leads the divider's
* first edge after the kick (first_edge, as the deck prints it) by the loop
* bench's static offset at the corner (lag), and its source starts 0.09 ns
* earlier for the two inverters.
.param tkick=2n
.param first_edge={corner == 1 ? 1.646n : (corner == 2 ? 0.422n : 1.277n)}
.param lag={corner == 1 ? 1.531n : (corner == 2 ? 1.341n : 1.387n)}
.param tref0={tkick + first_edge - lag - 0.09n}

bcorner corner_known 0 v=abs(temper - corner_temp) < 1 ? 1 : 0

* for the control block
.csparam reference_start={tref0}
.csparam lock_voltage={vlock}
.csparam kick_time={tkick}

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

* The reference and register drivers, the logic's pin loads and the serializer
* load stand for parts outside the ip, so they run from a supply of their own.
vbench bench 0 {vdd}

* reference through kit inverters
vref refpulse 0 pulse(0 {vdd} {tref0} 40p 40p {tref/2-40p} {tref})
xref1 refb refpulse bench 0 sg13g2_inv_2
xref2 ref refb bench 0 sg13g2_inv_2
vref_in ref ref_in 0

* modulator
vrst rstsrc 0 pwl(0 0 0.5n 0 0.54n {vdd})
xrst rst_n rstsrc bench 0 sg13g2_buf_1
xmash bench 0 ref rst_n p0 p1 p2 p3 mash

* register bits through kit inverters: band, pump and bleed on, the filter
* switch open, trim code 32, lean and pd low
vband0 band0_n 0 {(1 - b0) * vdd}
vband1 band1_n 0 {(1 - b1) * vdd}
vband2 band2_n 0 {(1 - b2) * vdd}
vband3 band3_n 0 {(1 - b3) * vdd}
xb0 band0 band0_n bench 0 sg13g2_inv_1
xb1 band1 band1_n bench 0 sg13g2_inv_1
xb2 band2 band2_n bench 0 sg13g2_inv_1
xb3 band3 band3_n bench 0 sg13g2_inv_1
vhigh high_n 0 {vdd}
xlow_n low_n high_n bench 0 sg13g2_inv_1
xpd pd high_n bench 0 sg13g2_inv_1
xpump pump_en low_n bench 0 sg13g2_inv_1
xbleed bleed_en low_n bench 0 sg13g2_inv_1
xcal cal high_n bench 0 sg13g2_inv_1
xsel0 sel0 high_n bench 0 sg13g2_inv_1
xsel1 sel1 high_n bench 0 sg13g2_inv_1
xt0 trim0 high_n bench 0 sg13g2_inv_1
xt1 trim1 high_n bench 0 sg13g2_inv_1
xt2 trim2 high_n bench 0 sg13g2_inv_1
xt3 trim3 high_n bench 0 sg13g2_inv_1
xt4 trim4 high_n bench 0 sg13g2_inv_1
xt5 trim5 low_n bench 0 sg13g2_inv_1
xlean lean high_n bench 0 sg13g2_inv_1

* the ip
xtop vdd_bias vdd_oscillator vdd_divider_buffer vdd_output_buffer vdd_divider vdd_retiming
+ vdd_pfd_pump vdd_filter vdd_converter vdd_corrector vdd_duty_detector 0
+ ref_in clk_out clk_outb pd fdiv lead cmp band0 band1 band2 band3 p0 p1 p2 p3
+ pump_en bleed_en cal sel0 sel1 trim0 trim1 trim2 trim3 trim4 trim5 lean achillea_analog_blocks
ikick xtop.outp xtop.outn pulse(0 5m {tkick} 20p 20p 100p 1)

* logic pins and the serializer
xlead leadb lead bench 0 sg13g2_inv_1
xcmp cmp 0 cap_cmim w=1.2u l=1.2u m=1
xserial_p clk_out bench 0 serializer_input
xserial_n clk_outb bench 0 serializer_input

* shunt as in the loop deck, where the operating point fails without it
.options rshunt=1e8 klu method=trap

.ic v(xtop.in)={vlock} v(xtop.vctrl)={vlock} v(xtop.xlpf.zero)={vlock} v(xtop.xpc.up)=0 v(xtop.xpc.dn)=0

* With the tank at rest the converter sits at its switching point, and the
* operating point of the corrector's latches behind it can fail. The converter's
* outputs are held apart for the operating point only.
.ic v(xtop.clk)=0 v(xtop.clkb)={vdd}

.control
set num_threads=1
* ngspice cuts trtol to 1 for the modulator's XSPICE device, which halves every step
set xtrtol=7
save v(corner_known) v(vdd) v(ref_in) v(fdiv) v(xtop.vctrl) v(clk_out) v(clk_outb) i(vref_in) i(vdd) i(vbias) i(voscillator) i(vdivider_buffer) i(voutput_buffer) i(vdivider) i(vretiming) i(vpfd_pump) i(vfilter) i(vconverter) i(vcorrector) i(vduty_detector)

* Two reference cycles serve, because every block draws a nearly steady
* current in lock. The first cycle, in which the tank amplitude and the pump's
* replica loop settle from the operating point, is left out.
let period = 1 / 150e6
let first = reference_start + period
let last = reference_start + 3 * period
let stop = last + 0.1n
tran 5p $&stop 0 5p

* divider edge against the reference in each cycle
let supply = mean(v(vdd))
let half = supply / 2
let failed = 0
if v(corner_known)[0] lt 0.5
  echo "power: no lock point for this supply and temperature"
  let failed = 1
end
let lags = vector(2)
let reference_edges = vector(2)
let cycle = 0
while cycle lt 2
  let reference_edge = 0
  let divider_edge = 0
  let start = first + cycle * period
  meas tran reference_edge when v(ref_in)=$&half rise=1 from=$&start
  meas tran divider_edge when v(fdiv)=$&half rise=1 from=$&reference_edge
  if reference_edge lt start
    echo "power: no reference edge after $&start s"
    let failed = 1
  end
  let reference_edges[cycle] = reference_edge
  let lags[cycle] = (divider_edge - reference_edge) * 1e9
  let cycle = cycle + 1
end
let lag = mean(lags)
if vecmin(lags) lt 0.5 or vecmax(lags) gt 2.5
  echo "power: divider edges at $&lags ns after the reference, not in lock"
  let failed = 1
end

* divider's first edge after the kick, which places the reference
let divider_first = 0
meas tran divider_first when v(fdiv)=$&half rise=1 from=$&kick_time
let divider_early = 0
meas tran divider_early when v(fdiv)=$&half rise=1
let first_edge = (divider_first - kick_time) * 1e9
echo "first_edge_ns = $&first_edge"
if divider_early lt divider_first - 1p
  echo "power: a divider edge at $&divider_early s, before the kick"
  let failed = 1
end

let control = v(xtop.vctrl)[length(v(xtop.vctrl)) - 1]
echo "lag_ns = $&lag"
echo "vctrl_v = $&control"
if abs(control - lock_voltage) gt 0.05
  echo "power: vctrl ended at $&control V, away from the lock point"
  let failed = 1
end

* corrector output over 50 periods, against 27 + 700/2^15 times 150 MHz
let output_first = 0
let output_last = 0
meas tran output_first when v(clk_out)=$&half rise=1 from=$&first
meas tran output_last when v(clk_out)=$&half rise=51 from=$&first
let output = 50 / (output_last - output_first) * 1e-9
if output_first lt first or output_last gt last or abs(output - 4.0532) gt 0.02
  echo "power: the corrector output does not run at the oscillator frequency"
  let failed = 1
end
echo "output_ghz = $&output"
let output_period = (output_last - output_first) / 50

* average supply currents
let supply_current = 1
meas tran supply_current avg i(vdd) from=$&first to=$&last
let total = -supply_current * supply * 1e3
let supply_ma = -supply_current * 1e3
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

* output levels at the serializer load
let pin_low = vector(2)
let pin_high = vector(2)
let pin_rise = vector(2)
let pin_fall = vector(2)
let edges = 20
let pin = 0
foreach pin_name clk_out clk_outb
  let level_low = -1
  let level_high = -1
  meas tran level_low min v($pin_name) from=$&first to=$&last
  meas tran level_high max v($pin_name) from=$&first to=$&last
  let pin_low[pin] = level_low
  let pin_high[pin] = level_high
  let low_mark = level_low + 0.2 * (level_high - level_low)
  let high_mark = level_low + 0.8 * (level_high - level_low)

  * 20 to 80% edges, each timed from its own first crossing
  let rises = vector(edges)
  let falls = vector(edges)
  let edge = 0
  while edge lt edges
    let number = edge + 1
    let rise_start = 0
    let rise_end = 0
    let fall_start = 0
    let fall_end = 0
    meas tran rise_start when v($pin_name)=$&low_mark rise=$&number from=$&first
    meas tran rise_end when v($pin_name)=$&high_mark rise=1 from=$&rise_start
    meas tran fall_start when v($pin_name)=$&high_mark fall=$&number from=$&first
    meas tran fall_end when v($pin_name)=$&low_mark fall=1 from=$&fall_start
    let rises[edge] = rise_end - rise_start
    let falls[edge] = fall_end - fall_start
    if rise_start lt first or fall_start lt first or rise_end le rise_start or fall_end le fall_start
      echo "power: edge $&number of $pin_name not measured"
      let failed = 1
    end
    let edge = edge + 1
  end
  let pin_rise[pin] = mean(rises) * 1e12
  let pin_fall[pin] = mean(falls) * 1e12
  let pin = pin + 1
end
let out_low = pin_low[0]
let out_high = pin_high[0]
let outb_low = pin_low[1]
let outb_high = pin_high[1]
let out_rise = pin_rise[0]
let out_fall = pin_fall[0]
let outb_rise = pin_rise[1]
let outb_fall = pin_fall[1]
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "outb_low_v = $&outb_low"
echo "outb_high_v = $&outb_high"
echo "out_rise_ps = $&out_rise"
echo "out_fall_ps = $&out_fall"
echo "outb_rise_ps = $&outb_rise"
echo "outb_fall_ps = $&outb_fall"

* duty of clk_out and the fall of clk_outb after each rise of clk_out
let high_times = vector(edges)
let skews = vector(edges)
let edge = 0
while edge lt edges
  let number = edge + 1
  let out_up = 0
  let out_down = 0
  let outb_down = 0
  meas tran out_up when v(clk_out)=$&half rise=$&number from=$&first
  meas tran out_down when v(clk_out)=$&half fall=1 from=$&out_up
  let search = out_up - output_period / 4
  meas tran outb_down when v(clk_outb)=$&half fall=1 from=$&search
  let high_times[edge] = out_down - out_up
  let skews[edge] = outb_down - out_up
  if out_up lt first or out_down le out_up or outb_down lt search
    echo "power: period $&number of clk_out not measured"
    let failed = 1
  end
  let edge = edge + 1
end
let duty_first = 0
let duty_last = 0
let duty_edge = edges + 1
meas tran duty_first when v(clk_out)=$&half rise=1 from=$&first
meas tran duty_last when v(clk_out)=$&half rise=$&duty_edge from=$&first
let duty = mean(high_times) * edges / (duty_last - duty_first) * 100
let skew = mean(skews) * 1e12
let skew_spread = (vecmax(skews) - vecmin(skews)) * 1e12
echo "out_duty_pct = $&duty"
echo "skew_ps = $&skew"
echo "skew_spread_ps = $&skew_spread"

* ref_in load from the charge of each reference edge
let charges = vector(4)
let ref_rises = vector(2)
let cycle = 0
while cycle lt 2
  let reference_edge = reference_edges[cycle]
  let rise_from = reference_edge - 0.2n
  let rise_to = reference_edge + 0.5n
  let fall_from = reference_edge + period / 2 - 0.2n
  let fall_to = reference_edge + period / 2 + 0.5n
  let rise_charge = 0
  let fall_charge = 0
  meas tran rise_charge integ i(vref_in) from=$&rise_from to=$&rise_to
  meas tran fall_charge integ i(vref_in) from=$&fall_from to=$&fall_to
  let charges[2 * cycle] = rise_charge
  let charges[2 * cycle + 1] = -fall_charge
  let low_mark = 0.2 * supply
  let high_mark = 0.8 * supply
  let ref_low = 0
  let ref_high = 0
  meas tran ref_low when v(ref_in)=$&low_mark rise=1 from=$&rise_from
  meas tran ref_high when v(ref_in)=$&high_mark rise=1 from=$&ref_low
  let ref_rises[cycle] = (ref_high - ref_low) * 1e12
  let cycle = cycle + 1
end
if vecmin(charges) le 0
  echo "power: no charge measured into ref_in"
  let failed = 1
end
let ref_cap = mean(charges) / supply * 1e15
let ref_rise = mean(ref_rises)
echo "ref_in_cap_ff = $&ref_cap"
echo "ref_in_rise_ps = $&ref_rise"

echo "supply_ma = $&supply_ma"
if failed = 0
  echo "total_mw = $&total"
end
rusage time
.endc
.end
