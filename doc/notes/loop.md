# Closed loop

## Runs

The whole loop on transistors takes far longer than a corner may take in CI (see CPU time below), so the loop bench runs the two-run scheme at each corner, and the whole transistor run at tt is kept as `make loop-full`.

| run | oscillator and divider | other blocks | length | judged on |
|---|---|---|---|---|
| settling run | phase-domain models fitted at the corner (`spice/behavioural.spice`) | transistor pfd, cp, lpf, bias; modulator in co-simulation | 2.7 µs | lock from the phase record |
| transistor check | transistors (`spice/vco.spice`, `cml_buf`, `spice/mmd.spice`, `retime_dff`) | transistors; modulator in co-simulation | 10 reference cycles from lock, twice | count and sign of the correction |
| whole transistor run (`make loop-full`) | transistors | transistors | 2.7 µs | lock from the phase record |

Every run starts from a defined state. The filter nodes (`in`, `zero`, `vctrl`) are preset to the lock voltage of the fitted oscillator, the PFD starts with both flops clear, and the modulator is held in reset for the first 0.5 ns, during which it puts out 11 (a division by 27). The first divider edge is placed t_off + 0.5 ns = 1.83 ns after the first reference edge in the settling run and in the whole run, and t_off ± 0.5 ns in the two check runs. The initial error that a run shows is measured from its waveforms and printed.

## Bench

`benches/loop.py` is the command bench `loop`. It reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, inlines the SPICE levels, links the modulator's compiled model into each run folder, and writes its own `.spiceinit`. The steps at a corner are:

1. Oscillator fit. Bands 0 and 15 are run at 0.6 V, and the band nearest the target (N f_ref = 4.0532 GHz) is chosen from 1/f², which is close to linear in the band code. That band is run at 0.45, 0.6 and 0.75 V, and a quadratic through the three frequencies gives the model's tuning curve and the lock voltage. A lock voltage outside 0.45 to 0.75 V moves to the next band.
2. Probe. The transistor deck runs for 14 ns with the reference held back. It gives the time of the first divider edge from the preset state and the divider delay (input clock edge to fdiv, traced back through c3, c2, c1 and the CML cell output).
3. In parallel (at most three ngspice processes): the settling run and the two check runs.

The settling run is judged by `measure.lock.judge_lock` with a 16-cycle window and a 1 ps band, after the modulator's accumulated quantisation error is removed. The division counts for that correction are read from the divider periods (each period rounded to whole oscillator periods at N f_ref). A check run passes its count when every division cycle holds 16 + p input periods, with p read from the retiming flops 1 ns after the edge that starts the cycle. Its correction has the right sign when the mean net pump charge per reference cycle is positive with the divider edge preset late and negative with it preset early. The first cycle is left out of that mean, because the pump's replica loop is still settling from the operating point (8 fC in the first cycle against 71 fC in the second with the edge 1.81 ns late).

| figure | run | meaning |
|---|---|---|
| loop.locked | both runs | 1 when loop.settle_locked, loop.transistor_count_ok and loop.transistor_correction_ok are all 1 |
| loop.settle_locked | settling run | 1 when settled to 1 ps, held 0.5 µs, no slip |
| loop.crossings | settling run | held cycles with the divider edge before the reference edge |
| loop.offset_ns | settling run | mean lag of fdiv over the held window |
| loop.initial_error_ns | settling run | lag of the first cycle |
| loop.settled_ns | settling run | start of the held window |
| loop.slips | settling run | cycles with no or two divider edges, or a jump over half a period |
| loop.transistor_count_ok | check runs | 1 when every division cycle counted right |
| loop.transistor_correction_ok | check runs | 1 when the mean charge per cycle corrects the preset error |
| loop.fit_* | fit and probe | band, lock voltage, K_vco and divider delay used by the models |

## Phase-domain models

`phase_vco` integrates the frequency deviation from a fixed fc into a 1 nF capacitor, so its node holds the oscillator phase in cycles relative to fc·t. The deviation stays within a few cycles over a run, which keeps the integration and Newton tolerances far below 1 ps.

`phase_mmd` holds the threshold of the next edge modulo 64 cycles. The edge is a tanh of the phase past that threshold. About 1 ns after each edge a windowed track-and-hold adds 16 + p to the rounded threshold, and about 1.5 ns after the edge a second one copies the sum back. Both round their input, so the small analog error of a held value never reaches the edge time. The retiming flops are XSPICE flip-flops (`phase_retime`).

In an open-loop run at a fixed control voltage (2 µs, tt, 5 ps steps) every division count was exact and the edges stayed within 0.03 ps rms of the ideal times. With a 20 ps step limit the error at the output of the kit buffer was 0.33 ps rms, and a 10 ps RC on a 10 pF capacitor ahead of the buffer holds the rendered edge within 0.06 ps rms even with a 100 ps limit.

## Failures met

- Cause: the XSPICE flip-flops of `phase_retime` added their default 1 ns rise and fall delays to the 150 ps clock delay, so the word changed in the middle of the window that adds it to the threshold. Division counts of 34 and 16 followed, and the loop slipped. Fix: rise and fall delays of 1 ps.
- Cause: a 100 ps step limit placed the divider edge up to 5 ps off, because the transistor buffer's charges are below the kit's charge tolerance and never hold the step. Fix: the edge drives a 10 pF capacitor through 1 Ω before the buffer, and the settling run keeps a 20 ps limit.
- Cause: the operating point of the oscillator together with the divider failed (NaN on the CML cell nodes). Fix: `.options rshunt=1e12` in the transistor deck.
- Cause: `.ic` on the outputs of the retiming flops made the operating point fail again. Fix: the retiming flops take the state of the operating point, and the modulator's reset word sets the first word they load.
- Cause: in the transistor deck the divider output is high at the operating point, and `.ic` on the PFD outputs only forced the buffered nodes. The down flop kept a set state inside, so the first reference edge was paired with a divider edge one cycle early, the pump sank 128 µA most of each cycle, and vctrl fell from 0.71 to 0.10 V within ten cycles. `.ic` or `.nodeset` on the flops' internal nodes made the operating point fail. Fix: the probe reads the PFD state left by the operating point, and when the down flop is set a single reference pulse at 0.1 ns (inside the modulator's reset) clears it. An up flop left set stops the bench with an error. In the settling run fdiv is low at the operating point and both flops come out clear.
- Cause: the shunt of 1 Tohm stopped being enough after small changes to the bias and PFD cells, and the operating point failed again. Fix: 1 Gohm.
- Cause: `wrdata` with its default precision wrote two time points 10 fs apart as equal times, which the edge finder refuses. Fix: `set numdgt=15` before `wrdata`.
- Cause: the bench printed its figures as `loop.NAME`, which signoff does not read (it adds the bench's name itself), and loop.locked was the settling run's alone. Fix: bare names, and loop.locked is 1 only when the settling run and both transistor checks show lock.
- Cause: the divider delay of the fitted model moved the first settling-run edge 0.98 ns later than intended, and the run started with a 2.87 ns lag. Fix: the preset phase adds the divider delay back.

## CPU time

All runs below use one ngspice thread on the schematics at tt. The machine was shared, so the wall and CPU times depend on its load (load average 5 for the first row, 17 for the second).

| run | simulated | time | per 100 ns |
|---|---|---|---|
| whole transistor deck, first part of a run | 416 ns | 25 min wall | 6.0 min |
| whole transistor deck, `make loop-full` | 127 ns | 22.8 min CPU | 17.9 min |
| settling run | 2.7 µs | 8 min wall, 203,282 time points | 0.3 min |
| transistor check run | 70 ns | 7 to 13 min wall | 10 to 19 min |

Scaled to the 2.7 µs that settling to 1 ps and a 0.5 µs hold need, the whole transistor deck takes 2.7 h at the lower rate and 8 h at the higher one, far above 25 minutes a corner. The loop bench therefore uses the two-run scheme, and the whole run is left to `make loop-full`.

## Results

Schematics, loop bench with a 2.7 µs settling run (`signoff run` of a fresh clone, read from the bench's own log).

| figure | tt | slow | fast |
|---|---|---|---|
| fit_band | 8 | 12 | 5 |
| fit_vlock_v | 0.7132 | 0.4701 | 0.5571 |
| fit_kvco_mhz_v | 117.96 | 146.03 | 113.90 |
| fit_divider_delay_ps | 979.8 | 1287.6 | 771.8 |
| settle_locked | 1 | 1 | 0 |
| slips | 0 | 0 | 0 |
| initial_error_ns | 1.8867 | 1.8898 | 1.8847 |
| crossings | 0 | 0 | 0 |
| offset_ns | 1.3899 | 1.3330 | 1.3384 |
| settled_ns | 1934.4 | 2194.4 | 2514.4 |
| check_late_lag_ns, charge (fC a cycle) | 1.8092, +34.45 | 1.7935, +36.04 | 1.8193, +48.77 |
| check_early_lag_ns, charge (fC a cycle) | 0.8092, -53.47 | 0.7934, -43.35 | 0.8194, -58.17 |
| transistor_count_ok | 1 | 1 | 1 |
| transistor_correction_ok | 1 | 1 | 1 |

At the fast corner the windowed mean still moved by 3.7 ps between 2.0 and 2.3 µs and by 1.1 ps between 2.5 and 2.7 µs, as the slow tail of the filter zero (314 kHz at tt, 391 kHz at fast) died away, so only 0.19 µs were held. The settling run alone was repeated at fast with a 3.3 µs stop (`signoff sim` of the loop bench, schematics, 264,520 time points). It settled at 2527.7 ns and held 0.767 µs with no slip and no crossing, for an offset of 1.3474 ns and an initial error of 1.8847 ns. The windowed mean then stayed within 0.5 ps of its final value from 2.7 to 3.3 µs. The first 2.7 µs of a run do not depend on its stop, so tt and slow, which settled at 1.93 and 2.19 µs, would only hold longer. The bench still stops at 2.7 µs, and the fast corner stays in `signoff/pending` until a 3.3 µs run has passed at all three corners in CI.

The lock plot (`doc/plots/lock_tt.png`) is from a `signoff sim` run of the same bench at tt, whose settling run gave the same figures as the tt column.

## Whole transistor run

`make loop-full` was started several times at tt on the schematics. The longest run reached 0.675 µs of the 2.7 µs in about 50 minutes, and the last reached 88 ns in 17 minutes at a load average near 16. The runs were stopped from outside (for a bench change, and to give the cores to fresh-clone CI runs), none reached lock, and the whole run has no lock figure yet. It is listed as open in `signoff/pending`.
