achillea-clock duty-cycle corrector: trim search on the detector at 4.05 GHz

* tank amplitude (differential peak) is the oscillator bench's least swing at each corner's supply
.param f=4.05e9 tank={vdd < 1.17 ? 0.50 : (vdd > 1.23 ? 1.01 : 0.77)}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 lean=0
.param held_out=0.6 held_outb=0.6 held_ib=0.59 held_tail=0.355 held_gate_p=0.6 held_gate_n=0.6

* supply and bias
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_vco ib_cp ib_cml1 ib_cml2 ib_cml3 vlo vmid vhi bias
rspare_vco ib_vco 0 6k
rspare_cp ib_cp 0 6k
rspare_cml1 ib_cml1 0 6k
rspare_cml2 ib_cml2 0 6k

* tank as a sine behind its loss at resonance (Q = 10, 1 nH)
vtank_p tank_p 0 sin({vdd} {tank/2} {f})
vtank_n tank_n 0 sin({vdd} {-tank/2} {f})
rtank_p tank_p tp 127
rtank_n tank_n tn 127

* output path
xbuf vdd 0 tp tn bp bn ib_cml3 cml_buf
xconv vdd 0 bp bn cp cn 0 output_converter
xdcc vdd 0 cp cn out outb trim0 trim1 trim2 trim3 trim4 trim5 dcc
xdet vdd 0 out outb lean cmp 0 duty_det

* trim code and lean, static levels from the logic
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}
vtrim4 trim4 0 {b4*vdd}
vtrim5 trim5 0 {b5*vdd}
vlean lean 0 {lean*vdd}

* serializer clock input on each side: four flip-flop clock stages and a wire
* The clock pin of sg13g2_dfrbp_1 is an inverter of the sg13g2_inv_1 size, so each flop is
* represented by that inverter with its inner clock node's load, at a small part of the flop's cost.
xclk1 clk1 out vdd 0 sg13g2_inv_1
xclk2 clk2 out vdd 0 sg13g2_inv_1
xclk3 clk3 out vdd 0 sg13g2_inv_1
xclk4 clk4 out vdd 0 sg13g2_inv_1
xclkb1 clkb1 outb vdd 0 sg13g2_inv_1
xclkb2 clkb2 outb vdd 0 sg13g2_inv_1
xclkb3 clkb3 outb vdd 0 sg13g2_inv_1
xclkb4 clkb4 outb vdd 0 sg13g2_inv_1
xclk1_load clk1 0 cap_cmim w=1.4u l=1.4u m=1
xclk2_load clk2 0 cap_cmim w=1.4u l=1.4u m=1
xclk3_load clk3 0 cap_cmim w=1.4u l=1.4u m=1
xclk4_load clk4 0 cap_cmim w=1.4u l=1.4u m=1
xclkb1_load clkb1 0 cap_cmim w=1.4u l=1.4u m=1
xclkb2_load clkb2 0 cap_cmim w=1.4u l=1.4u m=1
xclkb3_load clkb3 0 cap_cmim w=1.4u l=1.4u m=1
xclkb4_load clkb4 0 cap_cmim w=1.4u l=1.4u m=1
xwire out 0 cap_cmim w=2.6u l=2.6u m=1
xwireb outb 0 cap_cmim w=2.6u l=2.6u m=1

* comparator load: the synchroniser's data pin
xsync_load cmp 0 cap_cmim w=1.2u l=1.2u m=1

* In place of the logic's 32-cycle wait, each code runs a short transient for the averages that
* the detector's capacitors would settle to, and the decisions start with the capacitors preset.
* The CML buffer's bias and the converter's coupling capacitors take about 5 ns to settle after
* the clock starts, so their nodes are preset from a first, long run at code 32.
.ic v(xdet.avg_out)={held_out} v(xdet.avg_outb)={held_outb} v(ib_cml3)={held_ib} v(xbuf.tail)={held_tail}
+ v(xconv.gate_p)={held_gate_p} v(xconv.gate_n)={held_gate_n}
+ v(xconv.split_p)={held_gate_p} v(xconv.join_p)={held_gate_p} v(xconv.split_n)={held_gate_n} v(xconv.join_n)={held_gate_n}

.options method=trap

.control
set num_threads=1
set numdgt=10

* state kept in the constant plot, which outlives each run's plot
let half = 0.6
let code = 32
let weight = 32
let phase = 0
let stepped = 0
let last_down = 0
let saturated = 0
let low_reading = 0
let high_reading = 0
let known_low = vector(64)*0 - 1
let known_high = vector(64)*0 - 1
let duty_of = vector(64)*0 - 1
let duty_b_of = vector(64)*0 - 1
let interval_of = vector(64)*0 - 1
let decisions = 0
let mean_out = 0
let mean_outb = 0
let held_ib_v = 0
let held_tail_v = 0
let held_gate_p_v = 0
let held_gate_n_v = 0
let buffer_duty = 0
let buffer_swing = 0
let edge_ps = 0
let period = 1/4.05e9
let step = 5e-12
let start = 3.5e-9
let length = start + 4*period + 0.3e-9

* settling run at code 32: presets, the converter's duty and the edge rate of the corrector's input
tran 5p 5.3n 0 5p
let half[0] = 0.5*v(vdd)[0]
let t_first = 3.9e-9
let t_last = t_first + 4*period
let ib_avg = -1
let tail_avg = -1
let gate_p_avg = -1
let gate_n_avg = -1
let swing = -1
let edge_low = -1
let edge_high = -1
meas tran ib_avg avg v(ib_cml3) from=$&t_first to=$&t_last
meas tran tail_avg avg v(xbuf.tail) from=$&t_first to=$&t_last
meas tran gate_p_avg avg v(xconv.gate_p) from=$&t_first to=$&t_last
meas tran gate_n_avg avg v(xconv.gate_n) from=$&t_first to=$&t_last
let buffer_diff = v(bp) - v(bn)
meas tran swing max buffer_diff from=$&t_first to=$&t_last
let level_low = 0.4*half
let level_high = 1.6*half
meas tran edge_low when v(cp)=$&level_low rise=1 td=$&t_first
meas tran edge_high when v(cp)=$&level_high rise=1 td=$&edge_low
if ib_avg lt 0 or tail_avg lt 0 or gate_p_avg lt 0 or gate_n_avg lt 0 or swing le 0 or edge_low lt 0 or edge_high le edge_low
  echo "Error: no bias, swing or input edge in the settling run"
  quit 1
end
let n = 1
let high_buffer = 0
while n le 4
  let rise_c = -1
  let fall_c = -1
  meas tran rise_c when v(cp)=$&half rise=$&n td=$&t_first
  meas tran fall_c when v(cp)=$&half fall=1 td=$&rise_c
  if rise_c lt 0 or fall_c le rise_c
    echo "Error: converter edges missing in the settling run"
    quit 1
  end
  let high_buffer = high_buffer + fall_c - rise_c
  let n = n + 1
end
let buffer_duty[0] = 25*high_buffer/period
let buffer_swing[0] = swing
let held_ib_v[0] = ib_avg
let held_tail_v[0] = tail_avg
let held_gate_p_v[0] = gate_p_avg
let held_gate_n_v[0] = gate_n_avg
let edge_ps[0] = 1e12*(edge_high - edge_low)
destroy $curplot

* at ss and -40 C the converter's bias takes longer to settle after each start, so slow inputs
* get a later window
if edge_ps gt 50
  let start[0] = 6e-9
  let length[0] = start + 4*period + 0.3e-9
end
alterparam held_ib = $&held_ib_v
alterparam held_tail = $&held_tail_v
alterparam held_gate_p = $&held_gate_p_v
alterparam held_gate_n = $&held_gate_n_v

* the logic's trim counter: binary search from 32 on "both high", then single steps
while phase lt 2

  * a code decided once decides the same again, so it is not run twice
  if known_low[code] lt 0
    let bit0 = code % 2
    let bit1 = floor(code/2) % 2
    let bit2 = floor(code/4) % 2
    let bit3 = floor(code/8) % 2
    let bit4 = floor(code/16) % 2
    let bit5 = floor(code/32) % 2
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    alterparam b4 = $&bit4
    alterparam b5 = $&bit5
    if decisions = 0
      reset
    else
      let level = bit0*2*half
      alter vtrim0 dc = $&level
      let level = bit1*2*half
      alter vtrim1 dc = $&level
      let level = bit2*2*half
      alter vtrim2 dc = $&level
      let level = bit3*2*half
      alter vtrim3 dc = $&level
      let level = bit4*2*half
      alter vtrim4 dc = $&level
      let level = bit5*2*half
      alter vtrim5 dc = $&level
    end

    * averages of out and outb over four periods, and their edges where they toggle
    tran $&step $&length 0 $&step

    * meas avg reads these edges a few mV off with the window's phase, so the averages
    * come from the running integral, read at both ends of the window
    let t_last = start + 4*period
    let area_out = integ(v(out))
    let area_outb = integ(v(outb))
    let out_first = -1
    let out_last = -1
    let outb_first = -1
    let outb_last = -1
    meas tran out_first find area_out at=$&start
    meas tran out_last find area_out at=$&t_last
    meas tran outb_first find area_outb at=$&start
    meas tran outb_last find area_outb at=$&t_last
    if out_first lt 0 or out_last lt out_first or outb_first lt 0 or outb_last lt outb_first
      echo "Error: no averages at code $&code"
      quit 1
    end
    let out_avg = (out_last - out_first)/(4*period)
    let outb_avg = (outb_last - outb_first)/(4*period)

    * a code where out or outb stays still is decided from the levels alone
    let n = 1
    let high_out = 0
    let high_outb = 0
    let gap = 0
    while n le 4
      let rise_o = -1
      let fall_o = -1
      let rise_b = -1
      let fall_b = -1
      meas tran rise_o when v(out)=$&half rise=$&n td=$&start
      meas tran fall_o when v(out)=$&half fall=1 td=$&rise_o
      meas tran rise_b when v(outb)=$&half rise=1 td=$&rise_o
      meas tran fall_b when v(outb)=$&half fall=1 td=$&rise_b
      if rise_o lt 0 or fall_o le rise_o or rise_b le rise_o or fall_b le rise_b
        let high_out = -1e3
      end
      let high_out = high_out + fall_o - rise_o
      let high_outb = high_outb + fall_b - rise_b
      let gap = gap + rise_b - rise_o
      let n = n + 1
    end
    if high_out gt 0
      let duty_of[code] = 25*high_out/period
      let duty_b_of[code] = 25*high_outb/period
      let interval_of[code] = 25*gap/period
    else
      * without a clock on both outputs the duties come from the averages, exact for a still
      * output, and where outb never rises after out does, the interval is at least the rest of the run
      let duty_of[code] = 100*out_avg/(2*half)
      let duty_b_of[code] = 100*outb_avg/(2*half)
      let first_rise = -1
      let later_rise_b = -1
      meas tran first_rise when v(out)=$&half rise=1 td=$&start
      if first_rise gt 0
        meas tran later_rise_b when v(outb)=$&half rise=1 td=$&first_rise
        if later_rise_b lt 0
          let interval_of[code] = 100*(length - first_rise)/period
        end
      end
    end
    let mean_out[0] = out_avg
    let mean_outb[0] = outb_avg
    destroy $curplot

    * two readings on the settled averages, lean low and lean high
    alterparam held_out = $&mean_out
    alterparam held_outb = $&mean_outb
    alterparam lean = 0
    reset
    tran 5p 10p 0 5p
    let low_reading[0] = v(cmp)[0] gt half
    destroy $curplot
    let level = 2*half
    alter vlean dc = $&level
    tran 5p 10p 0 5p
    let high_reading[0] = v(cmp)[0] gt half
    destroy $curplot
    let known_low[code] = low_reading
    let known_high[code] = high_reading
    let decisions = decisions + 1
    let difference = 1000*(mean_out - mean_outb)
    let shown_interval = interval_of[code]
    let shown_duty = duty_of[code]
    echo "step $&decisions code $&code out - outb $&difference mV readings $&low_reading $&high_reading interval $&shown_interval duty $&shown_duty"
  end

  let low_reading = known_low[code]
  let high_reading = known_high[code]
  let above = low_reading and high_reading
  let below = not low_reading and not high_reading
  if phase = 0
    if above
      let code = code - weight
    end
    if weight = 1
      let phase = 1
    else
      let weight = weight/2
      let code = code + weight
    end
  else
    if not above and not below
      let phase = 2
    else
      if stepped and above ne last_down
        let phase = 2
      else
        if (above and code = 0) or (below and code = 63)
          let saturated = 1
          let phase = 2
        else
          if above
            let code = code - 1
          else
            let code = code + 1
          end
          let stepped = 1
          let last_down = above
        end
      end
    end
  end
end

* the held code was run in the search, which read its edges
let duty = duty_of[code]
let duty_b = duty_b_of[code]
let interval = interval_of[code]
if interval lt 0
  echo "Error: no interval at the held code $&code, where out never rises or edges are missing"
  quit 1
end
let step_ps = 1e12*step

echo "duty_pct = $&duty"
echo "outb_duty_pct = $&duty_b"
echo "interval_pct = $&interval"
echo "trim_code = $&code"
echo "decision_runs = $&decisions"
echo "saturated = $&saturated"
echo "buffer_duty_pct = $&buffer_duty"
echo "buffer_swing_v = $&buffer_swing"
echo "input_edge_ps = $&edge_ps"
echo "step_ps = $&step_ps"
.endc

.end
