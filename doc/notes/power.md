# Power

## Bench

`benches/power.sp` holds the whole IP on transistors at tt, in lock at 27 + 700/2^15: the bias cell, the oscillator with its coil and 4-bit bank, both CML buffers, the divider (`spice/mmd.spice`), the four retiming flops, the PFD with the pump and bleed (`pfd_cp`), the filter, and the output path of `output_converter`, `dcc` at trim code 32 and `duty_det` with `lean` low. The corrector drives the serializer's clock input, which is modelled as four flip-flop clock stages (sg13g2_inv_1 with its inner node's load) and a wire on each of out and outb, the same load as in the corrector bench.

One {vdd} source feeds every block through a zero-volt source of its own, so the deck prints the power of each block and `total_mw`, which the power row holds to at most 90 mW at tt. The parts that stand for what lies outside the IP run from a second source, `bench`, that no figure counts. These are the reference's two inverters, the modulator's output buffers, the kit inverters that drive the band and trim bits, the load of the logic's pins and the serializer load.

| figure | meaning |
|---|---|
| total_mw | every IP block together, from the main supply's current |
| bias_mw, oscillator_mw, divider_buffer_mw, output_buffer_mw, divider_mw, retiming_mw, pfd_pump_mw, filter_mw, converter_mw, corrector_mw, duty_detector_mw | each block's own supply |
| lag_ns | mean delay of the divider edge after the reference edge in the two averaged cycles |
| vctrl_v | control voltage at the end of the run |
| output_ghz | frequency of the corrector's out over 50 periods |

The loop is started near its lock point without a phase preset. Band 8 is set and the filter's nodes (`in`, `vctrl` and the R1 C1 node) start at 0.686 V, the oscillator fit's lock voltage at tt (loop notes). Pump and bleed are enabled, the modulator runs in co-simulation (`spice/mash.spice`) and the reference starts at t = 0. The divider's first edge from the operating point then comes about 1.2 ns after the first reference edge, close to the locked lag of 1.33 ns. A 5 mA, 100 ps kick starts the tank.

The run is 20.1 ns long. Every supply current is averaged over the second and third reference cycles (6.667 to 20.0 ns), and the first cycle is left out because the tank amplitude and the pump's replica loop settle in it. The deck uses trap at a 5 ps step limit, KLU, `rshunt` of 100 MΩ and `set xtrtol=7` as the transistor loop deck does, with one thread.

The deck prints no `total_mw`, so the row fails, when any of these checks fails:

- a measure that does not complete, found by a sentinel value set before each one;
- a divider edge outside 0.5 to 2.5 ns after its reference edge, which would mean the PFD did not start paired;
- an output frequency outside 3.95 to 4.15 GHz, or fewer than 51 rising edges of out in the window;
- block shares that do not add up to the main supply's power within 0.1%, which catches a block wired straight to vdd.

## Results

Figures at tt from `signoff sim signoff/achillea.toml power --corner tt --samples 0 --out build/signoff/power_final` on commit 68178d6, which simulates the extracted `pfd_cp` and every other block on its schematic. The output path is the schematic of `output_converter`, `dcc` at trim code 32 and `duty_det`. Every figure below is printed by that run, and the power bench of the fresh-clone CI runs of 0e53175 and 8077293 printed every one of them again.

| block | power (mW) | share (%) |
|---|---|---|
| oscillator (core, tank, bank and band inverters) | 7.291 | 34.2 |
| divider (CML and TSPC cells, level shift, output buffer) | 4.368 | 20.5 |
| corrector (`dcc`, two trim paths) | 3.321 | 15.6 |
| divider CML buffer | 1.754 | 8.2 |
| output CML buffer | 1.751 | 8.2 |
| output converter | 1.690 | 7.9 |
| PFD, pump and bleed | 0.582 | 2.7 |
| bias | 0.448 | 2.1 |
| duty detector | 0.071 | 0.3 |
| retiming flops | 0.011 | 0.1 |
| filter | 0.0003 | 0.0 |
| total | 21.29 | 100 |

The total is 21.3 mW against the limit of 90 mW. In the same run lag_ns was 1.224, vctrl_v 0.6852 and output_ghz 4.053. The output path of the first design (a mirror-loaded `cml2cmos` and one trim path) took 1.49 mW in its converter and 2.56 mW in its corrector in the same bench, so the matched paths add about 1 mW.

The logic (sequencer, modulator, registers and trim counter) is not in the deck as transistors, so its power is not in the total. The flow's vectorless estimate for the routed logic is 8.15 mW at the typical view (`make flow-power`, flow notes), with an input activity of 0.1 and fdiv at 200 MHz, which would bring the IP to about 29 mW.

A whole run of the bench took 2.0 CPU minutes with the extracted cell and 1.5 with the schematic (user time of `signoff sim` on a machine shared with other runs). The operating point takes about half a minute of that.

## Averaging window

The deck of the first design (its mirror-loaded converter and one trim path) was run by hand for seven reference cycles to see how far two cycles stand from a settled figure. The total power of each cycle was:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| total (mW) | 20.34 | 20.27 | 20.20 | 20.15 | 20.11 | 20.08 |
| oscillator (mW) | 7.32 | 7.26 | 7.21 | 7.16 | 7.12 | 7.09 |
| vctrl at the cycle's end (V) | 0.679 | 0.666 | 0.655 | 0.646 | 0.639 | 0.634 |

From cycle 1 on the divider falls by 0.02 mW and every other block stays within 0.01 mW. The oscillator's supply current keeps falling, by less each cycle, while the control voltage drifts down (the loop corrects it only over microseconds), and these two effects were not separated. The two-cycle figure of the bench therefore reads about 0.2 mW above cycles 5 and 6, on the side of the limit that is safe. Averaged over cycles 1 to 6 the total is 20.19 mW. The run took 4.3 CPU minutes.

## Failures met

- Cause: with the reference started at 1 ns, the divider's first edge came only 0.19 ns after it, so each up pulse was far shorter than the locked 1.33 ns and the bleed pulled vctrl from 0.686 to 0.568 V in four cycles. Fix: the reference starts at t = 0, which gives a lag of 1.23 ns, and the deck fails when a lag lies outside 0.5 to 2.5 ns.
- Cause: with the corrector in the deck, gmin stepping, true gmin stepping and source stepping all failed, and ngspice's transient operating point had not finished after ten minutes. With the tank at rest the output CML buffer is balanced, `cml2cmos` sits at its switching point and the corrector's inverters and latch sit at theirs. Fix: `.ic v(clk)=0` holds the corrector's input low for the operating point, after which source stepping converges.
- Cause: `echo "$block"_mw` in a `foreach` loop printed the quotes into the figure's name, and `$block_mw` names another variable. Fix: `echo "{$block}_mw = ..."`.

## Not run

The bench runs at tt only, as the row asks. No run covers the slow or fast corner, a mismatch sample, or the IP with the logic as transistors.
