# Loop filter

## Design

The filter is a third-order passive network of rppd and cap_cmim between the pump output `in` and the oscillator control `vctrl`. R1 in series with C1 sets the zero, C2 on `in` the second pole, and R3 with C3 the third pole. R1 has the width of the bias cell's reference resistor (1 µm), so the product of pump current and R1 tracks over process and temperature. C1 is an array of 40 unit capacitors.

| element | value | device |
|---|---|---|
| R1 (`in` to `zero`) | 13.6 kΩ | rppd w = 1 µm, l = 52.35 µm |
| C1 (`zero` to vss) | 37.5 pF | cap_cmim 24.95 × 24.95 µm, m = 40 |
| C2 (`in` to vss) | 1.5 pF | cap_cmim 31.57 × 31.57 µm |
| R3 (`in` to `vctrl`) | 4.72 kΩ | rppd w = 1 µm, l = 17.98 µm |
| C3 (`vctrl` to vss) | 1.5 pF | cap_cmim 31.57 × 31.57 µm |

The cap_cmim area is 26,900 µm². R3 puts the R3 C3 corner at 15 MHz with C3, its 50 fF wire load and the oscillator's control input. The varactors of vco_core load `vctrl` with 0.84, 0.71 and 0.47 pF at 0.3, 0.6 and 0.9 V (small signal, tank nodes at vdd, tt), so the corner moves from about 14 to 17 MHz over the control range. A change to the varactors must keep R3 (C3 + C_vco) near 10.6 ns.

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

## Results

From `signoff sim signoff/achillea.toml filter --corner tt,slow,fast` on the schematics of lpf and bias (benches/filter.sp). Each filter in the deck drives a vco_core whose tank nodes are tied to vdd and whose bias input takes 100 µA from a bench source, so `vctrl` sees the varactors at their DC bias. The AC figures use a current into `in` with the switch off and `in` held at vmid through 10 MΩ, whose conductance is subtracted from the measured admittance. The zero and the R3 C3 corner are the -45° points of `zero`/`in` and `vctrl`/`in`. The two poles of the transimpedance from `in` current to `vctrl` are the roots of a0 + a1 s + a2 s², whose coefficients come from the AC response at 10 kHz and 3 MHz once both branch time constants are divided out. Settling is the time from the select edge (`cal` high) until both `zero` and `vctrl` are within 6 mV of the final level (vlo to vhi), or `zero` is within 6 mV of vmid (vhi to vmid).

| figure | tt | slow | fast |
|---|---|---|---|
| zero (kHz) | 306.0 | 248.1 | 380.9 |
| second pole (MHz) | 4.55 | 3.86 | 5.36 |
| third pole (MHz) | 33.8 | 28.9 | 40.0 |
| R3 C3 corner (MHz) | 19.0 | 17.0 | 21.2 |
| total capacitance (pF) | 41.0 | 45.0 | 37.0 |
| vctrl/I_in at 1 MHz (kΩ) | 12.95 | 14.21 | 11.87 |
| phase at 1 MHz (°) | -31.1 | -30.4 | -32.8 |
| preset settling, vlo to vhi (µs) | 1.26 | 1.61 | 0.98 |
| preset settling, vhi to vmid (µs) | 0.86 | 1.23 | 0.58 |
| leakage with cal low, 0.3 or 0.9 V (nA) | 0.008 | 1.3 | 0.018 |
| CPU time (s) | 18 | 18 | 19 |

These figures are from runs of the lpf schematic with R3 = 9.0 kΩ, C3 = 0.25 pF and C1 of 41 units (38.4 pF), the values that were taken back (see Phase margin), and not of the drawn filter, and of the present bias and vco_core schematics (`--out build/work/corners/filter_CORNER`). The earlier table, from the first values (40 units of C1, R3 = 4.72 kΩ, C3 = 1.5 pF), gave a second pole of 3.01, 2.49 and 3.65 MHz, an R3 C3 corner of 15.0, 12.6 and 17.9 MHz, -37° at 1 MHz and a vhi to vmid settling of 1.65, 2.62 and 1.03 µs. vmid also moved after the bias cell's replica fix (bias notes), which shortens the vhi to vmid step.

At the crossings, each run once with the whole deck: `signoff sim signoff/achillea.toml filter --corner slow --at temp=-40` and `--corner fast --at vdd=1.14 --at temp=125`, and for the passive crossings a configuration outside the tree that includes `signoff/achillea.toml` and adds the corners ss_bcs (ss, 1.14 V, 125 °C, bcs passives) and ff_wcs (ff, 1.26 V, -40 °C, wcs passives). Runs in build/work/corners/filter_CROSSING.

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

The drawn filter has its first values (element table above). The change below raised the model's margin to 54.4° or more at every corner, but in a fresh-clone signoff run with it the loop bench's settling run at the slow corner lost its preset at the start: `vctrl` fell from 0.47 to 0.08 V within 50 ns, the loop slipped cycles before it relocked, and the bench stopped at reference edge 14 with no single divider edge. With the first values the same corner's settling run rises gently from 0.47 V and locks without a slip. The change was therefore taken back, and phase_margin stays open at the fast corner (49.95°). The cause of the collapse (the small C3 against the varactors' charge at the start of the run is the first suspect) is not found yet.

The loop crosses over near 0.9 MHz, far below the R3 C3 corner, so at the crossover the R3 branch acts as a plain capacitance C3 + C_vco beside C2. The second pole is set by R1 with C1 in series with C2 + C3 + C_vco. With the first values (C2 = C3 = 1.5 pF, R3 = 4.72 kΩ, 40 units of C1) that sum was about 3.7 pF and the second pole sat at 3.0 MHz at tt (see Failures met).

The values were chosen with the phase-domain model (model notes) before any run. The measured impedance of each corner was multiplied by the ratio of the lumped network with the new values to the network fitted to it, each with that corner's R and C scaling and varactor load, and the margin and bandwidth were evaluated from the corner's measured pump and oscillator. The ripple on `in` is a lumped estimate at tt (pump pulse and bleed into the bare network), which reads about a third above the transistor runs below.

| C1, C2, C3, R3 | margin tt, slow, fast (°) | bandwidth tt, slow, fast (MHz) | ripple on `in` (mV) |
|---|---|---|---|
| 37.5, 1.5, 1.5 pF, 4.72 kΩ (first) | 51.67, 50.16, 49.95 | 1.459, 1.680, 1.491 | 65 |
| 37.5, 1.0, 0.5 pF, 8.47 kΩ | 57.1, 56.7, 54.4 | 1.456, 1.741, 1.494 | 95 |
| 37.5, 1.5, 0.25 pF, 10.56 kΩ | 56.2, 55.4, 53.5 | 1.467, 1.755, 1.504 | 66 |
| 38.4, 1.5, 0.25 pF, 9.0 kΩ (drawn) | 57.1, 56.4, 54.4 | 1.453, 1.741, 1.489 | 66 |

A smaller C2 buys the same margin, but it raises the ripple on `in`, whose crest and trough take headroom from the up cascode at 0.9 V and from the bleed at 0.3 V (Design review, row R9). C2 therefore stays at 1.5 pF and C3 falls to 0.25 pF, so the varactors make up most of the capacitance on `vctrl`. The area given up by C3 pays for a 41st unit of C1, which lowers the zero by 2.5% and adds 0.3 to 0.5° at each corner. R3 = 9.0 kΩ puts the R3 corner at 17.5 MHz at 0.6 V rather than 15 MHz, which adds about 0.5° and raises the ripple on `vctrl` by 1.3 to 3 dB (table below). Keeping 15 MHz (R3 = 10.56 kΩ) gives 53.9° at fast.

A deck outside the project's benches checked the ripple: the pump bench's PFD, pump and bias with an idle vco_core on `vctrl`, the first and the new filter side by side, the lag fixed at the pump bench's lock lag at that corner (1.319, 1.343 and 1.320 ns), 12 reference cycles from 0.3 V and from 0.9 V, the drift taken out over the last four. Peak to peak, first values / new values (mV):

| node, start | tt | slow | fast |
|---|---|---|---|
| `in`, 0.3 V | 48.3 / 48.5 | 38.3 / 38.3 | 61.6 / 62.2 |
| `in`, 0.9 V | 50.1 / 50.4 | 39.5 / 39.9 | 63.6 / 64.5 |
| `vctrl`, 0.3 V | 4.1 / 4.7 | 2.7 / 3.3 | 6.1 / 6.8 |
| `vctrl`, 0.9 V | 4.8 / 6.8 | 3.5 / 5.2 | 7.4 / 10.3 |

Both filters saw the same schematics of pfd, cp, bias and vco_core. The ripple on `in` moves by at most 1.4%. The ripple on `vctrl` rises most at 0.9 V, where the varactors are smallest and the R3 corner highest.

With the new values, from `signoff sim signoff/achillea.toml BENCH --corner C --out build/work/filter/BENCH_C` (the model bench with `MODEL_WORKERS=1`), the margin comes within 0.1° of the estimate above:

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| model.pm_deg (°) | 57.17 | 56.27 | 54.38 | model fitted to schematic block runs |
| model.bw_mhz | 1.451 | 1.742 | 1.489 | model |
| model.jitter_ps (estimate) | 1.310 | 1.417 | 1.186 | model |
| pump.ref_spur_dbc | -59.5 | -60.6 | -57.2 | pump bench, schematic |
| pump.ripple_mv, `vctrl` in lock | 6.1 | 4.2 | 8.8 | pump bench, schematic |

The pump notes give -61.1, -63.3 and -58.1 dBc and 4.8, 3.1 and 7.6 mV with the first values, from the pump bench as it stood then. The reference spur keeps at least 15 dB of margin at every corner. A stand-alone run of the filter bench's tt deck with the first values gives 3.07 MHz for the second pole, 15.5 MHz for the R3 C3 corner and 0.87 µs of vhi to vmid settling, so the shorter vhi to vmid settling in Results comes from the bias cell and not from the new values.

The loop bench at the fast corner (`LOOP_WORKERS=1 signoff sim signoff/achillea.toml loop --corner fast --out build/work/filter/loop_fast`, with the tree's 3.3 µs settling run and its one transistor check run) settles to 1 ps at 2.52 µs and holds for 0.77 µs with no slip and no crossing (static offset 1.346 ns). The bench itself gave no figures, because with one worker on a loaded machine it ran past its 60-minute limit during the check run (the settling run alone took 52 minutes), so these figures were read from the settling run's record with the bench's own lock judgement. With the first values the settling run reached 1 ps at 2.51 µs (loop notes). The check run at fast was stopped by that limit, and the loop bench at tt was not run.

## Failures met

- The op-point leakage read 127 to 400 nA, and changed with unrelated instances. Cause: the AC instance in the same deck held its input with a 1 TΩ resistor, which left an ill-conditioned operating point. Fix: a 10 MΩ hold, taken out of the admittance in the pole computation. The leakage now reads 8 pA at tt.
- The transient stopped at 50 ps with a time step too small on `vmid` at ff, 1.14 V, 125 °C, while the AC input was held by a 1 MH inductor. Removing any one instance made it pass, so the inductor was replaced by the resistor above. A 1 GΩ hold was also tried and moved the AC bias point by 52 mV, because the varactors leak about 50 pA into `vctrl`.
- Preset settling was 3.05 µs at tt with a 16 µA ladder and gates of 2/4 µm. Fix: ladder current raised to 40 µA (5.6 kΩ at the taps) and the gates doubled. Settling is 1.27 µs at tt and 1.62 µs at the slow corner.
- The R3 C3 corner was 12.2 MHz with R3 = 7.07 kΩ once an estimated 0.3 pF oscillator load and the wire load were added, and the estimate proved low once vco_core existed (0.71 pF at 0.6 V). Fix: the bench loads `vctrl` with vco_core itself and R3 = 4.72 kΩ.
- ngspice's pole-zero analysis gave the zero but stopped at its iteration limit on the poles. The bench computes the poles from the AC response instead.
- The model gave a phase margin of 51.7, 50.2 and 50.0° at tt, slow and fast against at least 50°, well short of the architecture's 59 to 61°. Cause: C3 (1.5 pF) and the varactor load (0.47 to 0.84 pF) sit behind R3, whose 15 MHz corner is far above the 0.87 MHz crossover, so at the crossover they add to C2 and the second pole sat at 3.0 MHz at tt rather than near 8 MHz. Attempted fix: C3 0.25 pF, R3 9.0 kΩ and a 41st unit of C1, with C2 kept at 1.5 pF for the ripple on `in` (see Phase margin). The model gave 57.2, 56.3 and 54.4°, but the slow settling run then slipped cycles at its start, so the change was taken back and the row is open.

## Not run

No .noise of R1 and R3, no mismatch run, no transient with the pump attached or with `cal` opening during operation (the channel charge of one gate is a few fC, below 0.2 mV on C1), and no run with the oscillator running, whose large swing changes the varactors' average capacitance on `vctrl`.
