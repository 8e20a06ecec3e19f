whole ip in power-down, the analog top

.include spice/coil.spice
.include spice/vco.spice
.include spice/mmd.spice
.include spice/achillea_analog.spice
.include spice/serializer_input.spice

.param tref={1/150e6}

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

* drivers and loads outside the ip
vbench bench 0 {vdd}

* the reference keeps running in power-down
vref refpulse 0 pulse(0 {vdd} 1n 40p 40p {tref/2-40p} {tref})
xref1 refb refpulse bench 0 sg13g2_inv_2
xref2 ref_in refb bench 0 sg13g2_inv_2

* The logic's pins in power-down: pd high, pump and bleed off, the filter
* switch closed to vmid, band 8, the modulator in reset with p = 11, trim
* code 32 and lean low.
vhigh high_n 0 {vdd}
xlow_n low_n high_n bench 0 sg13g2_inv_1
xpd pd low_n bench 0 sg13g2_inv_1
xpump pump_en high_n bench 0 sg13g2_inv_1
xbleed bleed_en high_n bench 0 sg13g2_inv_1
xcal cal low_n bench 0 sg13g2_inv_1
xsel0 sel0 high_n bench 0 sg13g2_inv_1
xsel1 sel1 high_n bench 0 sg13g2_inv_1
xb0 band0 high_n bench 0 sg13g2_inv_1
xb1 band1 high_n bench 0 sg13g2_inv_1
xb2 band2 high_n bench 0 sg13g2_inv_1
xb3 band3 low_n bench 0 sg13g2_inv_1
xp0 p0 low_n bench 0 sg13g2_inv_1
xp1 p1 low_n bench 0 sg13g2_inv_1
xp2 p2 high_n bench 0 sg13g2_inv_1
xp3 p3 low_n bench 0 sg13g2_inv_1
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

* logic pins and the serializer
xlead leadb lead bench 0 sg13g2_inv_1
xcmp cmp 0 cap_cmim w=1.2u l=1.2u m=1
xserial_p clk_out bench 0 serializer_input
xserial_n clk_outb bench 0 serializer_input

* shunt as in the power bench; it leaks at most 12 nA a node at 1.2 V
.options rshunt=1e8 klu method=trap

.control
set num_threads=1
save v(vdd) v(ref_in) v(clk_out) v(clk_outb) v(fdiv) v(lead) v(cmp) i(vdd) i(vbias) i(voscillator) i(vdivider_buffer) i(voutput_buffer) i(vdivider) i(vretiming) i(vpfd_pump) i(vfilter) i(vconverter) i(vcorrector) i(vduty_detector)

* Four reference cycles from the operating point in power-down, of which the
* last two are read. The pfd and lead hold the state of the operating point
* until the first reference edges clear it, and the first cycles carry that
* charge.
let period = 1 / 150e6
let start = 1n
let first = start + 2 * period
let last = start + 4 * period
tran 5p $&last 0 20p

let supply = mean(v(vdd))
let failed = 0

* average supply currents, in uW
let supply_current = 1
meas tran supply_current avg i(vdd) from=$&first to=$&last
if supply_current gt 0
  echo "power_down: no supply current measured"
  let failed = 1
end
let total = -supply_current * supply * 1e6
let shares = 0
foreach block bias oscillator divider_buffer output_buffer divider retiming pfd_pump filter converter corrector duty_detector
  * a failed meas leaves the sentinel, which no block can draw
  let block_current = -1
  meas tran block_current avg i(v$block) from=$&first to=$&last
  if block_current lt -1e-3
    echo "power_down: no current measured for $block"
    let failed = 1
  else
    let share = block_current * supply * 1e6
    let shares = shares + share
    echo "{$block}_uw = $&share"
  end
end
if abs(shares - total) gt 1e-3 * abs(total) + 1e-3
  echo "power_down: the shares add to $&shares uW against $&total uW"
  let failed = 1
end

* reference edges reach the pfd, so the run is not static by accident
let reference_edges = 0
let half = supply / 2
meas tran reference_edges when v(ref_in)=$&half rise=2 from=$&first
if reference_edges lt first
  echo "power_down: the reference does not run"
  let failed = 1
end

* each output within a tenth of the supply of its rail, or it counts as wrong
let wrong = 0
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply
foreach pin_name clk_out lead
  let level = 2
  meas tran level max v($pin_name) from=$&first to=$&last
  echo "{$pin_name}_max_v = $&level"
  if level gt low_limit
    let wrong = wrong + 1
  end
end
foreach pin_name clk_outb fdiv cmp
  let level = -1
  meas tran level min v($pin_name) from=$&first to=$&last
  echo "{$pin_name}_min_v = $&level"
  if level lt high_limit
    let wrong = wrong + 1
  end
end

if failed = 0
  let supply_ua = -supply_current * 1e6
  echo "supply_ua = $&supply_ua"
  echo "wrong_levels = $&wrong"
  echo "total_uw = $&total"
end
rusage time
.endc
.end
