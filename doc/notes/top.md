# Analog top

## Design

`spice/achillea_analog.spice` joins every analog block of the IP into one subcircuit, `achillea_analog`, whose pins are the IP's supply and clock ports and the nets that the logic drives and reads. Its pin order is the one of the black box in `rtl/achillea_analog.sv` and of the behavioural view in `views/achillea_analog.sv`, which the IP's SystemVerilog top (`rtl/achillea.sv`) instantiates. A pytest case (`tests/test_analog_top.py`) fails when the three differ.

`achillea_analog` is a wrapper that ties the supply nets of `achillea_analog_blocks` to vdd. That subcircuit holds the blocks, each on a supply net of its own (vdd_bias, vdd_oscillator, vdd_divider_buffer, vdd_output_buffer, vdd_divider, vdd_retiming, vdd_pfd_pump, vdd_filter, vdd_converter, vdd_corrector, vdd_duty_detector), so that the power bench can meter each block while it simulates the same wiring as every other user of the top.

| instance | block | notes |
|---|---|---|
| xbias | `bias` | every bias current and the calibration levels, stopped by pd |
| xvco | `vco` (spice/vco.spice) | core, coil, bank and the bank's band gates |
| xbufdiv, xbufout | `cml_buf` | the divider's and the output path's buffers from the tank |
| xr0 to xr3 | `retime_dff` | the word p0 to p3 retimed on fdiv (nets word0 to word3) |
| xmmd | `mmd` (spice/mmd.spice) | divider, N = 16 + word |
| xpc | `pfd_cp` | the drawn PFD and pump with its bleed, ref_in straight to the PFD |
| xlpf | `lpf` | filter and its calibration switch |
| xconverter, xdcc, xdet | `output_converter`, `dcc`, `duty_det` | output path to clk_out and clk_outb |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V ± 5% |
| ref_in | in | reference, straight to the PFD's flip-flops |
| clk_out, clk_outb | out | corrected clock and its complement |
| pd | in | power-down, high stops the bias and holds the outputs (below) |
| fdiv | out | divider output, to the logic's fdiv domain |
| lead | out | the PFD's lead flop, to the logic |
| cmp | out | the duty detector's decision, to the logic's synchroniser |
| band0 to band3 | in | oscillator band, band0 the least significant |
| p0 to p3 | in | modulator word, from the logic's registered output, retimed inside on fdiv |
| pump_en, bleed_en | in | pump and bleed enables |
| cal, sel0, sel1 | in | filter calibration switch and its level (vlo, vmid, vhi) |
| trim0 to trim5 | in | corrector trim code |
| lean | in | the detector's deadband side |

## Power-down

pd high stops every bias current at the bias cell, so the oscillator, both CML buffers, the divider's CML cell and the pump stop. The cells that would still draw current or rest at an undefined level take pd themselves:

| cell | in power-down |
|---|---|
| `vco` | the band gates (sg13g2_nor2_1 of the band bit and pd) take every bank unit out, whose plate resistors draw 46 µA a unit while it is in |
| `output_converter` | opens its feedback and pulls its first inverters' inputs to the rails, so clk_out rests low and clk_outb high through the corrector (corrector notes, Power-down) |
| `duty_det` | stops its reference and holds cmp high (corrector notes) |
| `mmd`, `cml2cmos` | opens the level shift's tails and holds fdiv high with a nor gate in place of the output buffer (divider notes, Power-down) |

lead is low, because fdiv no longer sets the PFD's down flop and the lead flop samples it at each reference edge.

`benches/power_down.sp` runs the analog top from its operating point with pd high and the other pins as the logic holds them in power-down (pump and bleed off, the filter switch closed to vmid, band 8, word 11, trim code 32, lean low), with the reference running. It reads the supply power of each block and the five output levels over the third and fourth reference cycles, after the first reference edges have cleared the state that the operating point leaves in the PFD. The row power_down_levels (at most 0) counts the outputs that leave a tenth of the supply from their rail, and power_down_power reports the supply power at tt.

From `signoff sim signoff/achillea.toml power_down --corner C --out build/signoff/power_down_C` on commit f92026b (extracted pfd_cp, every other block on its schematic):

| figure | tt | slow | fast |
|---|---|---|---|
| supply power (µW) | 78.5 | 76.3 | 98.5 |
| supply current (µA) | 65.4 | 66.9 | 78.1 |
| divider (µW) | 52.3 | 44.1 | 64.1 |
| PFD and pump (µW) | 20.1 | 19.5 | 27.9 |
| oscillator (µW) | 2.6 | 7.2 | 2.7 |
| every other block (µW) | 3.5 | 5.4 | 3.8 |
| clk_out, lead highest (mV) | 0.0, 42 | 0.0, 41 | 0.0, 53 |
| clk_outb, fdiv, cmp lowest (V) | 1.200, 1.194, 1.200 | 1.140, 1.135, 1.140 | 1.260, 1.255, 1.260 |

Almost all of the divider's share is in its CML cell (`div23_cml`), which has no pd input (divider notes, Power-down). The PFD and pump's share was not broken down further. The reference runs through the PFD's flip-flops during the run, and at the operating point, before any edge, the cell drew 11.2 µA at tt (build/work/pdop). The logic's own power in power-down, with its ref domain held in reset but clocked, is not in these figures.

## Users

The power bench (`benches/power.sp`) instantiates `achillea_analog_blocks` with a metered source on each supply net. The whole transistor run (`make loop-full`, deck `benches/loop_whole.sp`) instantiates `achillea_analog` with the modulator in co-simulation on p0 to p3, the band from kit inverters, the serializer's clock input on clk_out and clk_outb (`spice/serializer_input.spice`), an inverter on lead and the synchroniser's pin load on cmp. Its probe, which finds the state that the run starts from, runs on the same deck. The loop bench's transistor check and the block benches still wire the blocks they need, because the output path would add to the check run's CPU time without changing what that run judges.

## Failures met

- Cause: the whole run's deck drove pd, the enables, the calibration switch, the trim and lean from kit inverters, and dynamic gmin stepping and source stepping both failed on the top's operating point (singular matrix at the bias ladder, build/work/optop). Fix: those static controls come from sources, as in the loop bench's transistor deck. The same deck then found its operating point by source stepping in 15 s.
