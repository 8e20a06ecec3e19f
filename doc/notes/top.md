# Analog top

## Design

`spice/achillea_analog.spice` joins every analog block of the IP into one subcircuit, `achillea_analog`, whose pins are the IP's supply and clock ports and the nets that the logic drives and reads. Its pin order is the one of the black box in `rtl/achillea_analog.sv` and of the behavioural view in `views/achillea_analog.sv`, which the IP's SystemVerilog top (`rtl/achillea.sv`) instantiates. A pytest case (`tests/test_analog_top.py`) fails when the three differ.

`achillea_analog` is a wrapper that ties the supply nets of `achillea_analog_blocks` to vdd. That subcircuit holds the blocks, each on a supply net of its own (vdd_bias, vdd_oscillator, vdd_divider_buffer, vdd_output_buffer, vdd_divider, vdd_retiming, vdd_pfd_pump, vdd_filter, vdd_converter, vdd_corrector, vdd_duty_detector), so that the power bench can meter each block while it simulates the same wiring as every other user of the top.

| instance | block | notes |
|---|---|---|
| xbias | `bias` | every bias current and the calibration levels, stopped by pd |
| xvco | `vco` (spice/vco.spice) | core, coil, bank and the bank's band inverters |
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

## Users

The power bench (`benches/power.sp`) instantiates `achillea_analog_blocks` with a metered source on each supply net. The whole transistor run (`make loop-full`, deck `benches/loop_whole.sp`) instantiates `achillea_analog` with the modulator in co-simulation on p0 to p3, the band from kit inverters, the serializer's clock input on clk_out and clk_outb (`spice/serializer_input.spice`), an inverter on lead and the synchroniser's pin load on cmp. Its probe, which finds the state that the run starts from, runs on the same deck. The loop bench's transistor check and the block benches still wire the blocks they need, because the output path would add to the check run's CPU time without changing what that run judges.

## Failures met

- Cause: the whole run's deck drove pd, the enables, the calibration switch, the trim and lean from kit inverters, and dynamic gmin stepping and source stepping both failed on the top's operating point (singular matrix at the bias ladder, build/work/optop). Fix: those static controls come from sources, as in the loop bench's transistor deck. The same deck then found its operating point by source stepping in 15 s.
