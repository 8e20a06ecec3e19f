# Loop filter

## Design

The filter is a third-order passive network of rppd and cap_cmim between the pump output `in` and the oscillator control `vctrl`. R1 in series with C1 sets the zero, C2 on `in` the second pole, and R3 with C3 the third pole. C1, C2 and C3 return to vdd, the level on which the coil's centre tap holds the varactors' other terminal (see Supply reference). R1 has the width of the bias cell's reference resistor (1 µm), so the product of pump current and R1 tracks over process and temperature. C1 is an array of 41 unit capacitors.

| element | value | device |
|---|---|---|
| R1 (`in` to `zero`) | 13.6 kΩ | rppd w = 1 µm, l = 52.35 µm |
| C1 (`zero` to vdd) | 38.4 pF | cap_cmim 24.95 × 24.95 µm, m = 41 |
| C2 (`in` to vdd) | 1.0 pF | cap_cmim 25.77 × 25.77 µm |
| R3 (`in` to `vctrl`) | 9.0 kΩ | rppd w = 1 µm, l = 34.54 µm |
| C3 (`vctrl` to vdd) | 0.25 pF | cap_cmim 12.86 × 12.86 µm |

The cap_cmim area of C1 to C3 is 26,350 µm². The varactors of vco_core load `vctrl` with 0.84, 0.71 and 0.47 pF at 0.3, 0.6 and 0.9 V (small signal, tank nodes at vdd, tt), so they make up most of the capacitance behind R3. With C3 and its 50 fF wire load, R3 puts the R3 C3 corner near 15.5, 17.5 and 23 MHz at 0.3, 0.6 and 0.9 V. The loop crosses over near 0.9 MHz, where everything behind R3 adds to C2, so C3 is small and a change to the varactors moves the phase margin (see Phase margin).

## Calibration switch

With `cal` high, two transmission gates connect `in` and `zero` to a common node `preset`, which a second set of gates connects to one of the three bias levels. Kit inverters and NOR gates decode the select inputs. Every gate is an NMOS of 4/0.13 µm beside a PMOS of 8/0.13 µm. At 0.6 V one gate measures 1.06 kΩ at tt, 1.68 kΩ at the slow corner and 8.1 kΩ at ss, 1.14 V, -40 °C.

| sel1 | sel0 | level |
|---|---|---|
| 0 | 0 | vmid |
| 0 | 1 | vlo |
| 1 | 0 | vhi |
| 1 | 1 | vmid |

With `cal` low the filter holds its own charge. The select gates stay on, so `preset` sits at the selected level and only the two open calibration gates load the filter.

The preset settles with a time constant of about 0.3 µs, set mostly by the 5.6 kΩ source impedance of the bias cell's ladder and by C1. Going down to vmid is slower, because the replica in the bias cell cannot sink and the filter discharges through its 40 kΩ load until the replica conducts again. The sequencer must allow for the settling times below before it counts.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| in | inout | pump output |
| vctrl | out | oscillator control |
| cal | in | high connects the filter to the selected level |
| sel0, sel1 | in | level select |
| vlo, vmid, vhi | in | levels from the bias cell |

## Supply reference

The varactors of vco_core sit between the tank, whose common mode the coil's centre tap holds at vdd, and `vctrl`. With the filter's capacitors on vss, a supply change faster than the loop moved the varactor voltage by the whole change, and the oscillator was pushed by about its own gain. C1, C2 and C3 therefore return to vdd. The charge they hold keeps `in`, `zero` and `vctrl` a fixed distance below vdd, so a supply step or ripple leaves the varactor voltage where it was. The wire loads C4 to C7 stay on vss, because they stand for wiring over the substrate.

A regulated supply for the oscillator and its centre tap was the other choice and was not taken. At 1.14 V it leaves too little headroom for a tank that swings up to 1 V about its centre tap, its output stage would have to carry the 5 to 7 mA tail with more than 30 dB of rejection at 10 MHz, which costs current and a large pass device, and its own noise would reach the tank. The change of reference costs neither area nor power.

What the change does not cancel:

- Capacitance from the filter's nodes to vss. The varactors' source and drain junctions (bulk on vss) load `vctrl` with about 0.3 pF, beside the wire loads and the bodies of R1 and R3. At 1 MHz `vctrl` follows vdd to within 3%, and at 10 MHz, where R3 and those junctions divide, to within about 16% (supply bench, small-signal run).
- The oscillator's own pushing through its tail current. The bias cell makes ib_vco proportional to vdd (bias notes), so the tail current and the amplitude follow the supply, and the amplitude moves the varactors' mean capacitance. With the control moved exactly with the supply, the static runs read about -50 MHz/V at tt, and -0.3 MHz/V with ib_vco from an ideal source. This is what is left at the lock band (see below). A tail gate filter at 150 kHz cut it to 4 to 10 MHz/V at 1 MHz and was taken back, because the lock voltage that it moved left the loop bench's transistor deck without an operating point at tt (oscillator notes, Supply).
- The calibration levels vlo, vmid and vhi are fractions of vdd, but they reach the filter only while `cal` is high, before the loop closes.
- The pump's output now moves with vdd. The up source sees a constant drain voltage, and the down source and the bleed sink see the ripple across their cascodes. The up current and the bleed both come from ib_cp, which also follows vdd, so in lock their changes of charge cancel to first order. The pump bench and the loop bench run on an ideal supply and do not see the reference at all.
- At power-up the capacitors carry `in` and `vctrl` up with vdd. The sequencer presets the filter to a bias level before its first count (logic notes).

### Pushing and supply spur

`benches/supply.py` measures the pushing at the lock band with the filter holding its charge. It takes the band and control voltage of the loop bench's oscillator fit at the corner (at slow band 11 at 0.750 V, not the search's band 12), and runs the oscillator with its bias cell, both buffers and the filter, whose capacitors return either to the supply (vdd) or to a quiet copy of it, which stands for the former return to vss. Four static runs move the supply by ±20 mV with the control held against vss or moved with the supply (central differences, 16 periods from 3 ns, 5 ps steps). A small-signal run of the same circuit at rest gives the transfer from the supply to the varactor voltage and to the tail gate at 1 and 10 MHz. The pushing at each frequency is the static pushing with the control moved with the supply, scaled by the tail gate's transfer, less K_vco times the varactor's transfer. Two transient runs check it at 10 MHz: 10 mV at 10 MHz on the supply from 4 ns, the filter's nodes released from their hold at 3 ns, and the frequency of each period fitted against a line and the ripple's sine and cosine over the period from 54 to 154 ns. The same bench runs the model bench's divider deck at ±10 mV and gives the divider delay's supply sensitivity.

The spur from 1 mV of ripple at f_m takes the oscillator's deviation Δf = pushing × 1 mV as a phase of Δf / f_m rad, through the loop's error transfer 1/(1 + G), and the divider delay's change Δτ as a phase of 2π f_vco Δτ through the closed loop, both from the model bench's parameter file of the corner (model notes). The spur is 20 log10 of half the summed phase. The model bench prints the oscillator's share (model.supply_spur_1mhz_dbc and model.supply_spur_10mhz_dbc) from the static runs and the small-signal run alone.

The figures below come from `SUPPLY_FIT=B,V,K SUPPLY_MODEL_PARAMETERS=build/work/model/C/spec/model/C/parameters.json signoff sim -j 1 benches/supply.toml supply --corner C --out build/work/supply/C`, on the schematics with the extracted pfd_cp in the divider runs, with the band, lock voltage and gain of the model bench's fit at the corner (`MODEL_WORKERS=1 signoff sim -j 1 signoff/achillea.toml model --corner C --out build/work/model/C`) and the loop transfers from its parameter file. The columns "vss" are the runs with the filter's return on the quiet copy of the supply, which stands for the former filter. The same bench with `SUPPLY_CELLS` naming the lpf and vco_core netlists of e53111c (`--out build/work/supply_before/C`, static runs and small-signal run only) gave the vss figures within 1%. The spurs are estimates from transistor runs and the model. Every pushing falls as the supply rises (the estimates' phases lie within 22° of 180°), and the table gives their magnitudes.

| figure, filter return on vss / vdd | tt | slow | fast |
|---|---|---|---|
| band, control voltage (V), K_vco (MHz/V) | 8, 0.6864, 117.39 | 11, 0.7502, 113.23 | 5, 0.5273, 108.74 |
| static pushing (MHz/V) | -171.36 / -50.10 | -124.68 / -17.24 | -156.91 / -43.12 |
| pushing at 1 MHz (MHz/V) | 155.00 / 41.39 | 123.04 / 12.66 | 145.79 / 40.76 |
| pushing at 10 MHz (MHz/V) | 138.88 / 63.73 | 109.14 / 32.20 | 120.17 / 59.51 |
| pushing at 10 MHz, transient run (MHz/V) | 142.44 / 54.47 | 91.46 / 16.70 | 128.53 / 52.78 |
| divider delay (ps/mV) | -1.158 | -1.700 | -0.778 |
| spur at 1 MHz, oscillator (dBc) | -21.7 / -33.2 | -23.6 / -43.4 | -21.8 / -32.9 |
| spur at 1 MHz, with the divider (dBc) | -20.4 / -28.9 | -21.5 / -32.0 | -20.9 / -29.9 |
| spur at 10 MHz, oscillator (dBc) | -42.8 / -49.6 | -45.0 / -55.6 | -44.1 / -50.2 |
| spur at 10 MHz, with the divider (dBc) | -42.8 / -50.0 | -44.9 / -56.5 | -44.0 / -50.5 |

At 10 MHz the transient runs read +0.2, -1.5 and +0.6 dB against the estimate with the return on vss and -1.4, -5.7 and -1.0 dB with the return on vdd at tt, slow and fast, so the estimate errs high where it errs. The estimate is used for the rows because it is the one that the model bench can afford at every corner.

With the return on vdd the 10 MHz spur meets -40 dBc at every corner, mostly through the varactors' junctions on `vctrl` and the tail. The 1 MHz spur does not. There the loop no longer suppresses the oscillator (|1/(1 + G)| is +0.5 dB at 1 MHz at tt), the tail's pushing reaches 1 MHz almost whole, and the divider's delay, which falls by 1.16 ps for each mV at tt, reaches the output through the closed loop at about -37 dBc on its own and adds nearly in phase with the oscillator's share. The divider's share does not depend on the filter. The model bench prints the oscillator's share (model.supply_pushing_10mhz_mhz_v, model.supply_spur_10mhz_dbc and the same at 1 MHz), and the row supply_spur_10mhz holds the 10 MHz spur to -40 dBc.

The benches that read the filter run on an ideal supply, so the return does not reach them. After the change `signoff sim -j 1 signoff/achillea.toml filter --corner tt,slow,fast --out build/work/filter` gave every figure of the Results below to the digit, the model bench (`build/work/model/C`) gave model.bw_mhz 1.427, 1.32 and 1.414, model.pm_deg 58.83, 60.3 and 55.61, model.jitter_ps 1.329, 1.426 and 1.182 and every spur and offset figure as in the fresh-clone run of 8077293, the pump bench (`--out build/work/pump/tt` and `build/work/pump/slow_fast`) gave pump.ref_spur_dbc -56.96, -58.02 and -54.74 dBc, and the loop bench at tt (`LOOP_WORKERS=1 MODEL_WORKERS=1 signoff sim -j 1 signoff/achillea.toml loop --corner tt --out build/work/loop/tt`) locked with no crossing, an offset of 1.3906 ns, settled at 2074.4 ns and a step error of 8.45%.

The ripple run of the whole loop on transistors (`SUPPLY_OFFSET_NS=1.3816 signoff sim -j 1 benches/supply.toml supply_loop --corner tt`, scripts/supply_ripple.py: the transistor check's deck started in lock, 10 mV at 10 MHz on vdd from 50 ns, the output phase from the divider buffer's crossings over four ripple periods, about 45 CPU minutes) was started with the tail gate filter described in the oscillator notes, did not get past the probe's operating point, and was not run again.

## Results

From `signoff sim signoff/achillea.toml filter --corner tt,slow,fast` on the schematics of lpf and bias (benches/filter.sp). Each filter in the deck drives a vco_core whose tank nodes are tied to vdd and whose bias input takes 100 µA from a bench source, so `vctrl` sees the varactors at their DC bias. The AC figures use a current into `in` with the switch off and `in` held at vmid through 10 MΩ, whose conductance is subtracted from the measured admittance. The zero and the R3 C3 corner are the -45° points of `zero`/`in` and `vctrl`/`in`. The two poles of the transimpedance from `in` current to `vctrl` are the roots of a0 + a1 s + a2 s², whose coefficients come from the AC response at 10 kHz and 3 MHz once both branch time constants are divided out. Settling is the time from the select edge (`cal` high) until both `zero` and `vctrl` are within 6 mV of the final level (vlo to vhi), or `zero` is within 6 mV of vmid (vhi to vmid).

| figure | tt | slow | fast |
|---|---|---|---|
| zero (kHz) | 306.0 | 248.1 | 380.9 |
| second pole (MHz) | 5.33 | 4.58 | 6.19 |
| third pole (MHz) | 42.0 | 35.5 | 50.5 |
| R3 C3 corner (MHz) | 19.0 | 17.0 | 21.2 |
| total capacitance (pF) | 40.5 | 44.4 | 36.5 |
| vctrl/I_in at 1 MHz (kΩ) | 13.20 | 14.52 | 12.07 |
| phase at 1 MHz (°) | -29.0 | -27.8 | -31.1 |
| preset settling, vlo to vhi (µs) | 1.25 | 1.59 | 0.97 |
| preset settling, vhi to vmid (µs) | 0.85 | 1.22 | 0.57 |
| leakage with cal low, 0.3 or 0.9 V (nA) | 0.008 | 1.3 | 0.018 |
| CPU time (s) | 14 | 14 | 14 |

These figures are from the schematic with the element values above (`--out build/work/f1/filter_CORNER`). With C2 = 1.5 pF and the other values as above, the filter that was taken back once (see Phase margin), the same bench gave a second pole of 4.55, 3.86 and 5.36 MHz, a third pole of 33.8, 28.9 and 40.0 MHz and -31.1, -30.4 and -32.8° at 1 MHz, 0.5 pF more total capacitance, and the zero, the R3 C3 corner and the leakage as above (settling within 0.02 µs). The first values (40 units of C1, C2 = 1.5 pF, R3 = 4.72 kΩ, C3 = 1.5 pF) gave a second pole of 3.01, 2.49 and 3.65 MHz, an R3 C3 corner of 15.0, 12.6 and 17.9 MHz, -37° at 1 MHz and a vhi to vmid settling of 1.65, 2.62 and 1.03 µs, before the bias cell's replica fix (bias notes) moved vmid and shortened that step.

The crossings below are from the filter with C2 = 1.5 pF (the values of the taken-back filter) and were not run again with C2 = 1.0 pF. At the crossings, each run once with the whole deck: `signoff sim signoff/achillea.toml filter --corner slow --at temp=-40` and `--corner fast --at vdd=1.14 --at temp=125`, and for the passive crossings a configuration outside the tree that includes `signoff/achillea.toml` and adds the corners ss_bcs (ss, 1.14 V, 125 °C, bcs passives) and ff_wcs (ff, 1.26 V, -40 °C, wcs passives). Runs in build/work/corners/filter_CROSSING.

| figure | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C | ss_bcs | ff_wcs |
|---|---|---|---|---|
| zero (kHz) | 255.5 | 369.9 | 369.9 | 255.5 |
| second pole (MHz) | 3.88 | 5.38 | 5.37 | 3.87 |
| third pole (MHz) | 28.8 | 39.8 | 39.7 | 28.8 |
| R3 C3 corner (MHz) | 16.6 | 21.9 | 21.9 | 16.5 |
| total capacitance (pF) | 45.0 | 36.9 | 36.9 | 45.0 |
| vctrl/I_in at 1 MHz (kΩ) | 13.81 | 12.19 | 12.19 | 13.81 |
| phase at 1 MHz (°) | -30.7 | -32.2 | -32.3 | -30.8 |
| preset settling, vlo to vhi (µs) | 1.72 | 1.00 | 1.13 | 1.42 |
| preset settling, vhi to vmid (µs) | 1.74 | 0.58 | 0.93 | 0.78 |
| leakage with cal low, 0.3 or 0.9 V (nA) | 0.001 | 1.6 | 1.3 | 0.018 |

The passives set the filter's time constants, so the crossings group by passive corner, and the transistors move only the settling and the leakage.

The corners move R and C together (rppd 234 to 286 Ω/sq, cap_cmim ±10%), so the zero and poles move by about ±25%. The slow-corner leakage is 1.3e-5 of the pump current and adds nothing measurable to the static phase offset.

## Phase margin

The loop crosses over near 0.9 MHz, far below the R3 C3 corner, so at the crossover the R3 branch acts as a plain capacitance C3 + C_vco beside C2. The second pole is set by R1 with C1 in series with C2 + C3 + C_vco, and the ratio of C1 to that sum bounds the phase lead between the zero and the second pole. With the first values (C2 = C3 = 1.5 pF, R3 = 4.72 kΩ, 40 units of C1) the sum was about 3.7 pF, the second pole sat at 3.0 MHz at tt, and the model gave 51.67, 50.16 and 49.95° at tt, slow and fast.

The drawn values cut the sum to about 2 pF. C3 falls to 0.25 pF, so the varactors make up most of the capacitance on `vctrl`, and C2 falls to 1.0 pF. The area given up pays for a 41st unit of C1, which lowers the zero by 2.5%. R3 = 9.0 kΩ puts the R3 C3 corner at 17.5 MHz at 0.6 V.

Every filter that has been run on the model bench, with the model's margin and bandwidth (model fitted to schematic block runs, `signoff sim signoff/achillea.toml model --corner C`):

| C1, C2, C3, R3 | margin tt, slow, fast (°) | bandwidth tt, slow, fast (MHz) | run |
|---|---|---|---|
| 37.5, 1.5, 1.5 pF, 4.72 kΩ (first) | 51.67, 50.16, 49.95 | 1.459, 1.680, 1.491 | `--out build/work/model/C`, fit at 5 ps |
| 38.4, 1.5, 0.25 pF, 9.0 kΩ (taken back) | 57.17, 56.27, 54.38 | 1.451, 1.742, 1.489 | `--out build/work/filter/model_C`, fit at 5 ps |
| 38.4, 1.0, 0.25 pF, 9.0 kΩ (drawn) | 58.92, 60.36, 55.70 | 1.430, 1.320, 1.417 | `--out build/work/f1/model_C`, fit extrapolated |

The first two rows came before the oscillator fit was extrapolated from steps of 5 and 2.5 ps (loop notes). The extrapolated fit reads the oscillator a few MHz faster, so the lock voltage falls from 0.7132 to 0.6864 V at tt and from 0.5571 to 0.5273 V at fast, and at slow the fit takes band 11 at 0.7502 V instead of band 12 at 0.4701 V, though the logic's search keeps band 12. The gain at 0.75 V is lower, which lowers the slow bandwidth to 1.32 MHz and raises its margin, so the slow column of the last row does not compare with the rows above. The filter that was taken back lost its place because the slow settling run lost its preset at the start, a fault of the settling deck's start state and not of the filter (loop notes, Failures met).

The values were chosen with the phase-domain model before any run: the measured impedance of each corner was multiplied by the ratio of the lumped network with the new values to the network fitted to it, and the margin and bandwidth were evaluated from the corner's measured pump and oscillator. From the parameter files of the drawn filter's runs, the same estimate gives 54.1° at fast for C2 = 1.5 pF with the other values drawn, 54.9° with C3 down to 0.1 pF as well, and 56.3° only with 44 units of C1, which costs 1,870 µm² and lowers the zero by a further 7%, so the loop settles more slowly. C2 was therefore reduced. These three are estimates and were not run.

A smaller C2 raises the ripple on `in`, whose crest and trough take headroom from the up cascode at 0.9 V and from the bleed at 0.3 V (Design review, row R9). A deck outside the project's benches (build/work/ripple) checked both: the pump bench's PFD, pump and bias with an idle vco_core on `vctrl`, the first and the drawn filter side by side, each with its own PFD, pump and bias cell, the lag fixed at the pump bench's lock lag at that corner (1.319, 1.343 and 1.320 ns), both PFD flops preset clear, 12 reference cycles from 0.3 V and from 0.9 V. Over the last four cycles, with the linear drift taken out, first values / drawn values:

| figure, start | tt | slow | fast |
|---|---|---|---|
| `in` peak to peak (mV), 0.3 V | 49.5 / 68.6 | 38.3 / 53.3 | 64.3 / 88.1 |
| `in` peak to peak (mV), 0.9 V | 51.4 / 70.1 | 39.6 / 54.3 | 66.3 / 89.3 |
| `vctrl` peak to peak (mV), 0.3 V | 4.6 / 7.3 | 3.0 / 5.1 | 6.8 / 10.2 |
| `vctrl` peak to peak (mV), 0.9 V | 5.0 / 9.8 | 3.3 / 6.6 | 7.8 / 14.3 |
| net pump charge a cycle (fC), 0.3 V | 0.00 / -0.40 | 4.61 / 4.25 | -0.40 / -0.69 |
| net pump charge a cycle (fC), 0.9 V | -21.61 / -21.59 | -26.22 / -25.50 | -17.17 / -17.95 |
| lowest `in` (V), 0.3 V | 0.277 / 0.267 | 0.288 / 0.282 | 0.272 / 0.260 |

The ripple on `in` rises by 36 to 39%. The net charge at a fixed lag is what a loss of headroom would move, and it moves by at most 0.8 fC, against about 130 fC in each up pulse, so neither the up cascode near 0.9 V nor the bleed near 0.3 V loses current to the larger swing. The charge near 0.9 V is about -20 fC with both filters, because the lock lag of the pump is longer there than at 0.6 V. `vctrl` sags to 0.85 to 0.87 V over those cycles, so the 0.9 V start tests crests of 0.87 to 0.91 V on `in` rather than 0.94 V. The ripple on `vctrl` about doubles near 0.9 V, where the varactors are smallest.

With the drawn values, from `signoff sim signoff/achillea.toml BENCH --corner C --out build/work/f1/BENCH_C`, on the schematics (the model bench with `MODEL_WORKERS=1`, the loop bench with `LOOP_WORKERS=1 MODEL_WORKERS=1`):

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| model.pm_deg (°) | 58.92 | 60.36 | 55.70 | model fitted to schematic block runs |
| model.bw_mhz | 1.430 | 1.320 | 1.417 | model |
| model.jitter_ps (estimate) | 1.309 | 1.370 | 1.178 | model |
| pump.ref_spur_dbc | -56.7 | -57.8 | -54.4 | pump bench |
| pump.ripple_mv, `vctrl` in lock | 8.5 | 5.9 | 12.3 | pump bench |
| loop.locked | 1 | 1 | 1 | loop bench, settling run and transistor check |
| loop.crossings | 0 | 0 | 0 | settling run |
| loop.slips | 0 | 0 | 0 | settling run |
| loop.settled_ns | 1987.7 | 2434.4 | 1674.4 | settling run |
| loop.offset_ns | 1.3816 | 1.4923 | 1.3561 | settling run |
| loop.step_error_pct | 8.30 | 10.77 | 5.20 | settling run against the model |

The pump notes give -61.3, -63.1 and -58.4 dBc and 4.8, 3.1 and 7.6 mV with the first values. The reference spur keeps at least 12.4 dB to its row. The pump bench finds its band from 5 ps readings and takes band 12 at slow, the band that the logic's search keeps, where the loop bench's fit now takes band 11 (pump notes).

With the first values and the fit at 5 ps the loop bench settled at 1934.4, 2187.8 and 2521.1 ns with offsets of 1.3885, 1.3328 and 1.3460 ns (loop notes, Results). With the drawn values fast settles 0.85 µs sooner and tt 0.05 µs later (1987.7 ns). At slow the loop bench locks in band 11 at 0.75 V, which the logic's search does not keep. There the pump's lock lag is longer (1.49 ns), and the model's step response agrees less well with the settling run (10.8% against 6.4%), though within the model_agreement row's 20%.

## Failures met

- The op-point leakage read 127 to 400 nA, and changed with unrelated instances. Cause: the AC instance in the same deck held its input with a 1 TΩ resistor, which left an ill-conditioned operating point. Fix: a 10 MΩ hold, taken out of the admittance in the pole computation. The leakage now reads 8 pA at tt.
- The transient stopped at 50 ps with a time step too small on `vmid` at ff, 1.14 V, 125 °C, while the AC input was held by a 1 MH inductor. Removing any one instance made it pass, so the inductor was replaced by the resistor above. A 1 GΩ hold was also tried and moved the AC bias point by 52 mV, because the varactors leak about 50 pA into `vctrl`.
- Preset settling was 3.05 µs at tt with a 16 µA ladder and gates of 2/4 µm. Fix: ladder current raised to 40 µA (5.6 kΩ at the taps) and the gates doubled. Settling is 1.27 µs at tt and 1.62 µs at the slow corner.
- The R3 C3 corner was 12.2 MHz with R3 = 7.07 kΩ once an estimated 0.3 pF oscillator load and the wire load were added, and the estimate proved low once vco_core existed (0.71 pF at 0.6 V). Fix: the bench loads `vctrl` with vco_core itself and R3 = 4.72 kΩ.
- ngspice's pole-zero analysis gave the zero but stopped at its iteration limit on the poles. The bench computes the poles from the AC response instead.
- The model gave a phase margin of 51.7, 50.2 and 50.0° at tt, slow and fast against at least 50°, well short of the architecture's 59 to 61°. Cause: C3 (1.5 pF) and the varactor load (0.47 to 0.84 pF) sit behind R3, whose 15 MHz corner is far above the 0.87 MHz crossover, so at the crossover they add to C2 and the second pole sat at 3.0 MHz at tt rather than near 8 MHz. A first fix (C3 0.25 pF, R3 9.0 kΩ and a 41st unit of C1, with C2 kept at 1.5 pF) gave 57.2, 56.3 and 54.4°, short at fast of the 55° that leaves 3° for extraction, and was taken back when the slow settling run slipped at its start. That slip came from a PFD flop left set by the settling deck (loop notes, Failures met). Fix: C2 1.0 pF as well, which gives 58.9, 60.4 and 55.7° and raises the ripple on `in` by about 37% with no measurable loss of pump headroom (see Phase margin).
- The oscillator's pushing at the lock band was -171 MHz/V at tt with the control held against vss (static runs of the supply bench, by hand), and 1 mV of supply ripple at 1 MHz gave a spur of about -22 dBc. Cause: C1 to C3 returned to vss, while the coil's centre tap holds the varactors' other terminal at vdd. Fix: C1 to C3 return to vdd (see Supply reference).
- With the capacitors on vdd the static pushing was still -50 MHz/V at tt. Cause: the oscillator's tail current follows vdd through ib_vco, and the tail gate filter passes it up to 12.6 MHz. A tail gate filter at 150 kHz cut the 1 MHz spur through the oscillator to -45 to -52 dBc, but was taken back for the loop deck's operating point (oscillator notes, Supply). Open: the 1 MHz spur (see Pushing and supply spur).

## Not run

No filter bench at the four crossings with C2 = 1.0 pF, no .noise of R1 and R3, no mismatch run, no transient with `cal` opening during operation (the channel charge of one gate is a few fC, below 0.2 mV on C1), and no run with the oscillator running, whose large swing changes the varactors' average capacitance on `vctrl`. For the supply reference: no transient run at 1 MHz (the 1 MHz pushing is the estimate alone), no ripple run of the whole loop on transistors, no supply figures at the crossings, and no loop bench at slow and fast after the change, whose benches run on an ideal supply and so do not see the capacitors' return.
