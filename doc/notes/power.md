# Power

## Bench

`benches/power.sp` holds the analog top on transistors in lock at 27 + 700/2^15, as one instance (`xtop`) of `achillea_analog_blocks` from `spice/achillea_analog.spice`: the bias cell, the oscillator with its coil and 4-bit bank, both CML buffers, the divider, the four retiming flops, the drawn PFD and pump (`pfd_cp`), the filter, the output converter, the corrector and the duty detector. Every block of that subcircuit has a supply pin of its own, which the IP's own top (`achillea_analog`) ties to vdd. The bench feeds each of these pins from one {vdd} source through a zero-volt source, so it prints each block's power and `total_mw`, which the power row holds to at most 90 mW at tt.

The pins of the top are driven as the logic and the serializer would drive them. The parts that stand for them run from a second source, `bench`, that no figure counts.

| pin | drive or load |
|---|---|
| ref_in | 150 MHz pulse through two sg13g2_inv_2, and a zero-volt source (`vref_in`) in series with the pin |
| p0 to p3 | the modulator in co-simulation (`spice/mash.spice`) on the same reference |
| band0 to band3, trim0 to trim5, pump_en, bleed_en, cal, sel0, sel1, lean, pd | kit inverters (sg13g2_inv_1): the corner's band, trim code 32, pump and bleed on, the filter switch open, lean and pd low |
| lead | a sg13g2_inv_1 |
| cmp | its cap_cmim (1.2 × 1.2 µm) |
| clk_out, clk_outb | `serializer_input` (`spice/serializer_input.spice`) each: four flip-flop clock stages and a wire, as in the corrector bench |

Internal nets are read as `xtop.NAME` (for example `xtop.vctrl`, and `xtop.outp` for the tank kick).

### Lock point at each corner

The deck has no corner of its own. It takes the corner from the supply that the header sets (below 1.17 V slow, above 1.23 V fast, otherwise tt) and checks the header's temperature against that corner through a behavioural source on `temper`, so a run at any other supply and temperature fails. The band and the starting control voltage are the loop bench's oscillator fit (loop notes), so at slow the bench runs in band 11, which the logic's search does not keep (it keeps band 12), and the filter's nodes (`in`, `vctrl` and the R1 C1 node) start at that voltage.

| corner | band | start of vctrl (V) | divider's first edge after the kick (ns) | static offset used (ns) | reference source starts at (ns) |
|---|---|---|---|---|---|
| tt | 8 | 0.686 | 1.277 | 1.387 | 1.800 |
| slow | 11 | 0.750 | 1.646 | 1.531 | 2.025 |
| fast | 5 | 0.527 | 0.422 | 1.341 | 0.991 |

The modulator's first word reaches p0..p3 1.2 ns after t = 0 (its d_cosim delay of 1.12 ns, the dac and a buffer). A divider edge before that loads word 0 into the retiming flops, a division by 16. The tank is therefore kicked (5 mA for 100 ps) at 2 ns, when the word is already 11. The divider's first edge then follows the kick by a time that depends on the corner, which the deck prints as `first_edge_ns`, and the reference's first edge at ref_in is placed that much after the kick less the loop bench's static offset at the corner, so the PFD starts paired and close to its locked lag. After a change to any block the printed first_edge_ns is to be compared with the table and the deck's `first_edge` set again.

### Measurement

The run ends 3 reference periods and 0.1 ns after the reference source starts. Every supply current is averaged over the second and third reference cycles, and the first cycle is left out, because the tank amplitude and the pump's replica loop settle in it. The deck uses trap at a 5 ps step limit, KLU, `rshunt` of 100 MΩ and `set xtrtol=7`, with one thread.

| figure | meaning |
|---|---|
| total_mw, supply_ma | every IP block together, from the main supply's current |
| bias_mw, oscillator_mw, divider_buffer_mw, output_buffer_mw, divider_mw, retiming_mw, pfd_pump_mw, filter_mw, converter_mw, corrector_mw, duty_detector_mw | each block's own supply pin |
| first_edge_ns | first divider edge after the kick |
| lag_ns | mean delay of the divider edge after the reference edge at ref_in in the two averaged cycles |
| vctrl_v | control voltage at the end of the run |
| output_ghz | frequency of clk_out over 50 periods |
| out_high_v, out_low_v, outb_high_v, outb_low_v | highest and lowest voltage of clk_out and clk_outb in the window, overshoot included |
| out_rise_ps, out_fall_ps, outb_rise_ps, outb_fall_ps | 20 to 80% of the swing above, mean of 20 edges |
| out_duty_pct | high time of clk_out at vdd/2 over 20 periods |
| skew_ps, skew_spread_ps | fall of clk_outb at vdd/2 less the rise of clk_out at vdd/2, mean and spread over 20 edges |
| ref_in_cap_ff | charge through `vref_in` in each edge (0.2 ns before to 0.5 ns after it, two rising and two falling edges) over the supply |
| ref_in_rise_ps | 20 to 80% of vdd at ref_in, as the bench's driver makes it |

The filter's capacitors return to its supply pin, so filter_mw carries their charging current as vctrl moves and can be slightly negative.

The deck prints no `total_mw`, so the row fails, when any of these checks fails:

- a supply and temperature that are not one of the three corners;
- a measure that does not complete, found by a sentinel value set before each one;
- a divider edge before the kick;
- a divider edge outside 0.5 to 2.5 ns after its reference edge, which would mean the PFD did not start paired;
- vctrl more than 50 mV from the corner's lock voltage at the end of the run;
- an output frequency more than 20 MHz from 4.0532 GHz, or fewer than 51 rising edges of clk_out in the window;
- block shares that do not add up to the main supply's power within 0.1%, which catches a block wired straight to vdd;
- no charge into ref_in at any edge.

## Results

Runs on the extracted `pfd_cp` and every other block on its schematic (signoff prints "on the schematic" whenever any cell has no layout), at tt on commit 55de41f (the cells with their power-down inputs) and at slow and fast on commit f92026b, which adds pd to the oscillator's band gates only:

```
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/achillea.toml power --corner tt --out build/signoff/power_merged_tt
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/achillea.toml power --corner slow --out build/signoff/power_final_slow
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/achillea.toml power --corner fast --out build/signoff/power_final_fast
```

The power row is held at tt only, as the locked limits file says. The slow and fast figures are reported and gate nothing.

| block | tt (mW) | share at tt (%) | slow (mW) | fast (mW) |
|---|---|---|---|---|
| oscillator (core, tank, bank and band gates) | 7.298 | 34.3 | 5.482 | 9.457 |
| divider (CML and TSPC cells, level shift, output gates) | 4.369 | 20.5 | 3.481 | 5.522 |
| corrector (`dcc`, two trim paths) | 3.322 | 15.6 | 2.717 | 3.811 |
| divider CML buffer | 1.754 | 8.2 | 1.364 | 2.222 |
| output CML buffer | 1.751 | 8.2 | 1.361 | 2.219 |
| output converter | 1.680 | 7.9 | 1.284 | 2.001 |
| PFD, pump and bleed | 0.584 | 2.7 | 0.476 | 0.710 |
| bias | 0.448 | 2.1 | 0.356 | 0.564 |
| duty detector | 0.070 | 0.3 | 0.053 | 0.095 |
| retiming flops | 0.011 | 0.1 | 0.010 | 0.013 |
| filter | -0.001 | 0.0 | -0.002 | -0.000 |
| total | 21.29 | 100 | 16.58 | 26.61 |
| supply current (mA) | 17.74 | | 14.55 | 21.12 |

The total at tt is 21.286 mW against the limit of 90 mW, and the README's 21.289 mW from the bench that wired each block itself (CI run of 49d7bc7). The runs of commit 2107f00 on the cells before their power-down inputs gave 21.295, 16.584 and 26.635 mW, with the converter 0.01 to 0.02 mW higher. The filter's share changed sign because its capacitors now see the drift of vctrl in a run placed at the static offset.

| lock figure | tt | slow | fast |
|---|---|---|---|
| first_edge_ns | 1.279 | 1.649 | 0.426 |
| lag_ns | 1.428 | 1.720 | 1.322 |
| vctrl_v (start) | 0.672 (0.686) | 0.751 (0.750) | 0.550 (0.527) |
| output_ghz | 4.0525 | 4.0513 | 4.0522 |

The logic (sequencer, modulator, registers and trim counter) is not in the deck as transistors, so its power is not in the total. The flow's vectorless estimate for the routed logic is 8.15 mW at the typical view (`make flow-power`, flow notes), with an input activity of 0.1 and fdiv at 200 MHz, which would bring the IP to about 29 mW at tt.

In the runs of commit 2107f00, `signoff sim` took 130, 109 and 139 s of user time at tt, slow and fast, on a machine shared with other runs. The operating point takes about half a minute of that, and at fast it needs source stepping after dynamic and true gmin stepping fail.

The supply power in power-down comes from its own bench, `benches/power_down.sp` (analog top notes, Power-down): 78.5, 76.3 and 98.5 µW at tt, slow and fast.

## Pin electricals

From the same three runs, at trim code 32 (the corrector untrimmed) with the serializer load on each output.

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| clk_out high, low | 1.225, -0.020 | 1.099, 0.037 | 1.291, -0.028 | V |
| clk_outb high, low | 1.226, -0.019 | 1.099, 0.038 | 1.291, -0.027 | V |
| clk_out rise, fall (20 to 80%) | 45.7, 41.7 | 55.7, 49.6 | 33.2, 31.6 | ps |
| clk_outb rise, fall (20 to 80%) | 45.5, 41.9 | 55.4, 49.9 | 33.1, 31.6 | ps |
| duty of clk_out | 49.74 | 49.75 | 50.36 | % |
| fall of clk_outb after rise of clk_out (spread over 20 edges) | -0.65 (0.03) | -0.55 (0.08) | 0.86 (0.05) | ps |
| ref_in input capacitance of the analog top | 18.5 | 19.9 | 18.7 | fF |
| ref_in edge from the bench's sg13g2_inv_2 (20 to 80%) | 53.7 | 74.2 | 37.5 | ps |

At tt and fast the outputs swing from rail to rail with about 20 to 30 mV of overshoot. At slow (1.14 V) an edge of about 55 ps leaves clk_out and clk_outb about 40 mV short of each rail in a 247 ps period. The outputs cross within 1 ps of each other at every corner, because the latch between them holds them complementary.

The analog top's ref_in drives the clock pins of two sg13g2_dfrbp_1 in `pfd_cp` (the up flop and the lead flop). The kit's typical Liberty gives 2.80 fF for each clock pin, and the extracted cell has 13.8 fF of wire and coupling on ref, so the charge figure of 18.5 to 19.9 fF is the expected sum. The logic adds at most 44 fF to the IP's ref_in (datasheet, Digital timing).

### What ref_in needs

The rising edge of ref_in is the PFD's active edge. Its falling edge clocks the modulator and the logic's falling-edge flops.

The PFD's flip-flops set the shortest pulses. The kit's Liberty gives the clock pin of sg13g2_dfrbp_1 these minimum pulse widths (files under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib):

| Liberty view | high, low at 18.6 ps input transition (ns) | high and low at 0.516 ns (ns) | max transition (ns) |
|---|---|---|---|
| typ, 1.20 V, 25 °C | 0.112, 0.131 | 0.852 | 2.507 |
| slow, 1.08 V, 125 °C | 0.176, 0.214 | 0.852 | 2.507 |
| fast, 1.32 V, -40 °C | 0.077, 0.086 | 0.852 | 2.507 |

A 150 MHz reference meets these at any duty from 13% to 87% with an edge up to 0.5 ns, so the word's timing sets the duty instead. The modulator's word changes 0.45 to 1.22 ns after the falling edge at ref_in (mash notes), and the retiming flops in the analog top load it on divider edges, which lie 0.8 to 1.8 ns after a rising edge in lock. A high time between about 1.4 and 6.2 ns keeps every word change clear of them. The logic is timed with a 50% reference, and its worst half-cycle path (the recovery of the word's falling-edge copies after the register block's reset, from the rising to the falling edge) leaves 0.328 ns of setup slack at the flow's slow corner (flow notes). The high time must therefore be at least 3.0 ns (45% duty). The paths of the low half cycle were not timed apart, so a duty above 50% is covered only by the 50% timing.

Every loop, spur, jitter and power figure was simulated with the reference through two sg13g2_inv_2, which gives the edges in the table above (37 to 74 ps at ref_in). A slower edge was not simulated. It would add its own delay to the PFD's and turn the reference's noise into more jitter through its slope, and the jitter figures take the reference as noiseless.

## Averaging window

The deck of the first design (its mirror-loaded converter and one trim path, every block wired in the bench) was run by hand for seven reference cycles to see how far two cycles stand from a settled figure. The total power of each cycle was:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| total (mW) | 20.34 | 20.27 | 20.20 | 20.15 | 20.11 | 20.08 |
| oscillator (mW) | 7.32 | 7.26 | 7.21 | 7.16 | 7.12 | 7.09 |
| vctrl at the cycle's end (V) | 0.679 | 0.666 | 0.655 | 0.646 | 0.639 | 0.634 |

From cycle 1 on the divider falls by 0.02 mW and every other block stays within 0.01 mW. The oscillator's supply current keeps falling, by less each cycle, while the control voltage drifts down (the loop corrects it only over microseconds), and these two effects were not separated. The two-cycle figure of the bench therefore reads about 0.2 mW above cycles 5 and 6, on the side of the limit that is safe. Averaged over cycles 1 to 6 the total is 20.19 mW. The run took 4.3 CPU minutes.

## Failures met

- Cause: on the analog top at fast, with the tank kicked and the reference started at t = 0, the divider's first edge came at 0.71 ns, before the modulator's first word (1.2 ns). The retiming flops loaded word 0, the divider divided by 16, and its next edge came 3.9 ns later, 2.1 ns before the next reference edge. The PFD then paired every divider edge with the following reference edge (lag 4.52 ns), the down pulses took vctrl from 0.527 to 0.287 V in three cycles, and the deck printed no total_mw. The operating point itself converged (source stepping), and its PFD flops were clear. At tt the first edge came at 1.28 ns, 79 ps after the word, so tt passed by that margin only, and at slow a lag of 1.74 ns against the locked 1.53 ns took vctrl from 0.750 to 0.767 V in three cycles, which the former checks did not catch. Fix: the tank is kicked at 2 ns, the reference is placed from the divider's first edge after the kick and the corner's static offset, and the deck fails on a divider edge before the kick and on vctrl more than 50 mV from the lock voltage.
- Cause: the reference at fast was first placed from the divider's first edge with the tank kicked at t = 0 (0.712 ns). Kicked at 2 ns, the first edge follows the kick by 0.422 ns, so the lag was 1.03 ns and vctrl ended 31 mV low. Fix: the deck prints first_edge_ns, and each corner's first_edge is that figure.
- Cause: the first version of the skew measure looked for the fall of clk_outb from 1/24 of the reference period (278 ps) before the rise of clk_out, more than one output period, so it found the fall one period early (-247 ps). Fix: the search starts a quarter of the measured output period before the rise.
- Cause: `let` on a circuit vector before the transient fails, so the reference's start could not come from a source's voltage. Fix: `.csparam` hands the reference start, the kick time and the lock voltage to the control block.
- Cause: with the reference started at 1 ns (first design's bench), the divider's first edge came only 0.19 ns after it, so each up pulse was far shorter than the locked 1.33 ns and the bleed pulled vctrl from 0.686 to 0.568 V in four cycles. Fix: the reference is placed from the divider's edge, and the deck fails when a lag lies outside 0.5 to 2.5 ns.
- Cause: with the corrector in the deck, gmin stepping, true gmin stepping and source stepping all failed, and ngspice's transient operating point had not finished after ten minutes. With the tank at rest the output CML buffer is balanced, the converter sits at its switching point and the corrector's inverters and latch sit at theirs. Fix: `.ic` holds the converter's outputs (`xtop.clk` low, `xtop.clkb` high) for the operating point, after which source stepping converges.
- Cause: `echo "$block"_mw` in a `foreach` loop printed the quotes into the figure's name, and `$block_mw` names another variable. Fix: `echo "{$block}_mw = ..."`.

## Not run

No mismatch sample, no run with the logic as transistors, and no run at a supply or temperature other than the three corners (the deck refuses one). The refusal at another temperature was checked on a small deck with the same behavioural source, not by a whole run. The ref_in duty limits are derived from the timing figures above and were not simulated.
