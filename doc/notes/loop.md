# Closed loop

## Runs

The whole loop on transistors takes far longer than a corner may take in CI (see CPU time below), so the loop bench runs the two-run scheme at each corner, and the whole transistor run at tt is kept as `make loop-full`.

| run | oscillator and divider | other blocks | length | judged on |
|---|---|---|---|---|
| settling run | phase-domain models fitted at the corner (`spice/behavioural.spice`) | transistor pfd_cp (PFD and pump), lpf, bias; modulator in co-simulation | until it has held lock 0.5 µs, at most 3.3 µs | lock from the phase record |
| transistor check | transistors (`spice/vco.spice`, `cml_buf`, `spice/mmd.spice`, `retime_dff`) | transistors; modulator in co-simulation | 10 reference cycles from lock, first divider edge late | count and sign of the correction |
| whole transistor run (`make loop-full`) | transistors | transistors | 2.7 µs | lock from the phase record |

Every run starts from a defined state. The filter nodes (`in`, `zero`, `vctrl`) are preset to the lock voltage of the fitted oscillator, the PFD starts with both flops clear (the settling deck presets the slave latch of each flip-flop, and the transistor deck clears a set down flop with a reference pulse, see Failures met), and the modulator is held in reset for the first 0.5 ns, during which it puts out 11 (a division by 27). The first divider edge is placed t_off + 0.5 ns = 1.83 ns after the first reference edge in the settling run and the check, which the divider model's output buffer and the reference inverters turn into a measured first lag of about 1.887 ns in the settling run. The whole run starts from that measured lag: a first-cycle run of the settling deck (`settle_first`, 3.9 ns) gives the reference chain's delay and the settling run's first lag, and the whole run's reference is placed so that the probe's first divider edge follows it by the same lag. The initial error that a run shows is measured from its waveforms and printed.

## Bench

The command bench `loop` is `benches/model.py loop`, the same script as the model bench. It fits the oscillator, then measures the blocks that the model's step response reads (the charge curve with the bleed, the filter and the divider delay, see the model notes) while it runs the loop from `benches/loop.py`, and compares the two. The loop part reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, inlines the SPICE levels, links the modulator's compiled model into each run folder, and writes its own `.spiceinit`. The PFD and pump are one cell, `pfd_cp` (instance `xpc`), in both loop decks. Their presets and records name its inner nets as in the schematic (`xpc.xpfd.x1.net5`, `xpc.xpfd.qup`), and `cell_net` gives the flat form of the extracted netlist (`xpc.xpfd_x1_net5`) when `$SIGNOFF_NETLIST` holds no `.subckt pfd`. The schematics lost their estimated wire loads with the combined cell, and the extracted layout will bring the real ones. The steps at a corner are:

1. Oscillator fit. Bands 0 and 15 are run at 0.6 V, and the band nearest the target (N f_ref = 4.0532 GHz) is chosen from 1/f², which is close to linear in the band code. That band is run at 0.45, 0.6 and 0.75 V, and a quadratic through the three frequencies gives the model's tuning curve and the lock voltage. Each frequency is run at 5 and at 2.5 ps and extrapolated to f(2.5 ps) + (f(2.5 ps) − f(5 ps))/3, because trap reads the oscillator low by about (ωh)²/12. A lock voltage outside 0.45 to 0.75 V moves to the next band. When that band was tried already, the target lies between the two bands' windows, and the band whose lock voltage lies nearer its window is taken if it is within 0.03 V of it.
2. Probe. The transistor deck runs for 14 ns with the reference held back. It gives the time of the first divider edge from the preset state and the divider delay (input clock edge to fdiv, traced back through c3, c2, c1 and the CML cell output).
3. In parallel: the settling run and the check run.

The settling run is judged by `measure.lock.judge_lock` with a 16-cycle window and a 1 ps band, after the modulator's accumulated quantisation error is removed. The division counts for that correction are read from the divider periods (each period rounded to whole oscillator periods at N f_ref). A check run passes its count when every division cycle holds 16 + p input periods, with p read from the retiming flops 1 ns after the edge that starts the cycle. Its correction has the right sign when the mean net pump charge per reference cycle is positive, since the divider edge is preset late. The first cycle is left out of that mean, because the pump's replica loop is still settling from the operating point (8 fC in the first cycle against 71 fC in the second with the edge 1.81 ns late).

A second check with the edge preset 0.5 ns early was dropped to keep the bench within its CPU budget. The late check alone would also pass a pump that never leaves its up branch, but such a pump keeps the settling run, whose pfd and pump are transistors, from locking.

The settling run's phase record, the lag of fdiv at each reference edge less the modulator's accumulated error, less the run's own static offset, is compared with the model's response to the same initial error (loop.step_error_pct, defined in the model notes). `benches/loop.py` alone runs the whole transistor run (`make loop-full`).

| figure | run | meaning |
|---|---|---|
| loop.locked | both runs | 1 when loop.settle_locked, loop.transistor_count_ok and loop.transistor_correction_ok are all 1 |
| loop.settle_locked | settling run | 1 when settled to 1 ps, held 0.5 µs, no slip |
| loop.crossings | settling run | held cycles with the divider edge before the reference edge |
| loop.offset_ns | settling run | mean lag of fdiv over the held window |
| loop.initial_error_ns | settling run | lag of the first cycle |
| loop.settled_ns | settling run | start of the held window |
| loop.slips | settling run | cycles with no or two divider edges, or a jump over half a period |
| loop.check_late_lag_ns, loop.check_late_charge_fc | check run | lag of the first cycle, mean net pump charge per cycle from the second |
| loop.transistor_count_ok | check run | 1 when every division cycle counted right |
| loop.transistor_correction_ok | check run | 1 when the mean charge per cycle corrects the preset error |
| loop.fit_* | fit and probe | band, lock voltage, K_vco and divider delay used by the models |
| loop.step_error_pct | settling run and model | rms difference of the two phase-step responses over the settling, in % of the initial error |

## Phase-domain models

`phase_vco` integrates the frequency deviation from a fixed fc into a 1 nF capacitor, so its node holds the oscillator phase in cycles relative to fc·t. The deviation stays within a few cycles over a run, which keeps the integration and Newton tolerances far below 1 ps.

`phase_mmd` holds the threshold of the next edge modulo 64 cycles. The edge is a tanh of the phase past that threshold. 1.5 ns after each edge a 6-bit XSPICE register loads the count plus 16 plus p (a gate adder), and a dac with a 20 ps ramp turns it into the threshold, so the threshold is an exact integer outside that ramp, and the ramp through the phase makes the falling edge smoothly in time. The retiming flops are XSPICE flip-flops (`phase_retime`).

In an open-loop run at a fixed control voltage (2 µs, tt, 5 ps steps) every division count was exact and the edges stayed within 0.03 ps rms of the ideal times. With a 20 ps step limit the error at the output of the kit buffer was 0.33 ps rms, and a 10 ps RC on a 10 pF capacitor ahead of the buffer holds the rendered edge within 0.06 ps rms even with a 100 ps limit.

## Failures met

- Cause: the XSPICE flip-flops of `phase_retime` added their default 1 ns rise and fall delays to the 150 ps clock delay, so the word changed in the middle of the window that adds it to the threshold. Division counts of 34 and 16 followed, and the loop slipped. Fix: rise and fall delays of 1 ps.
- Cause: a 100 ps step limit placed the divider edge up to 5 ps off, because the transistor buffer's charges are below the kit's charge tolerance and never hold the step. Fix: the edge drives a 10 pF capacitor through 1 Ω before the buffer, and the settling run keeps a 20 ps limit.
- Cause: the operating point of the oscillator together with the divider failed (NaN on the CML cell nodes). Fix: `.options rshunt=1e12` in the transistor deck.
- Cause: `.ic` on the outputs of the retiming flops made the operating point fail again. Fix: the retiming flops take the state of the operating point, and the modulator's reset word sets the first word they load.
- Cause: in the transistor deck the divider output is high at the operating point, and `.ic` on the PFD outputs only forced the buffered nodes. The down flop kept a set state inside, so the first reference edge was paired with a divider edge one cycle early, the pump sank 128 µA most of each cycle, and vctrl fell from 0.71 to 0.10 V within ten cycles. `.ic` or `.nodeset` on the flops' internal nodes made the operating point fail. Fix: the probe reads the PFD state left by the operating point, and when the down flop is set a single reference pulse at 0.1 ns (inside the modulator's reset) clears it. An up flop left set stops the bench with an error. In the settling run fdiv is low at the operating point, and both flops came out clear until the filter changed (see the entry on a smaller C3 below).
- Cause: the shunt of 1 Tohm stopped being enough after small changes to the bias and PFD cells, and the operating point failed again. Fix: 1 Gohm.
- Cause: `wrdata` with its default precision wrote two time points 10 fs apart as equal times, which the edge finder refuses. Fix: `set numdgt=15` before `wrdata`.
- Cause: the bench printed its figures as `loop.NAME`, which signoff does not read (it adds the bench's name itself), and loop.locked was the settling run's alone. Fix: bare names, and loop.locked is 1 only when the settling run and both transistor checks show lock.
- Cause: the divider delay of the fitted model moved the first settling-run edge 0.98 ns later than intended, and the run started with a 2.87 ns lag. Fix: the preset phase adds the divider delay back.
- Cause: at the fast corner the settling run reached 1 ps only at 2.51 µs and held 0.19 µs of the 0.5 µs before its 2.7 µs stop, because the slow tail of the filter zero (391 kHz at fast) died away late. Fix: the settling run runs to 3.3 µs at every corner (now at most 3.3 µs: it stops once it has held lock, see CPU time).
- Cause: a check run took about 20 CPU minutes, with 51,213 time points in 76 ns (1.5 ps on average against the 5 ps limit). ngspice lowers the truncation tolerance trtol from 7 to 1 in any deck that holds an XSPICE device, and the modulator's co-simulation is one, so the oscillator's truncation error held every step to about half its length in a plain transistor deck. Fix: `set xtrtol=7` and KLU in the transistor deck, which halves its time points, and a single check run (see CPU time).
- Cause: with the divider cells resized (wider TSPC evaluate devices, a weaker CML latch) the transistor deck's operating point failed at tt with the 1 Gohm shunt, after gmin and source stepping. Fix: 100 Mohm, as in the divider bench.
- Cause: a settling run with a 50 ps step limit and `set xtrtol=7` ran in about half the CPU time, but its corrected phase error scattered by 4.4 ps rms from cycle to cycle against 0.77 ps, its windowed mean wandered by 3.4 ps over the last 0.8 µs, and it never settled to 1 ps at tt. Fix: the settling run keeps its 20 ps limit. At that limit trtol 7 holds the divider edges within 2.4 ps of trtol 1 (see CPU time).
- Cause: with trtol 7 and KLU the tt settling run stopped at 1.7166 µs with "timestep too small" on `b.xdiv.bout`. The divider model's threshold moves through `nint()` while its track-and-hold slews, and the output source can step when the rounded threshold passes the phase. Fix: the settling run went back to trtol 1 and Sparse, with which every corner has run to its end. Later the threshold was made to follow the track-and-hold itself inside its update window and to be rounded only outside it, so the falling edge is a smooth function of time (over the first microsecond at tt the divider edges moved by 0.41 ps rms, 1.5 ps at most). The settling run stays at trtol 1.
- Cause: with a smaller C3 the slow settling run lost its preset at the start (`vctrl` 0.47 to 0.08 V in 50 ns) and slipped cycles. The settling deck set `up` and `dn` but not the PFD flip-flops' slave latches, and the down flop's latch rested set at the operating point of that matrix, so `dn` stayed high about 5.5 ns a cycle. A 100 ns run at slow with that latch set reproduced the collapse, and with both latches clear the same filter held its preset (Design review, Review of the model, logic and corners, row M1). Fix: the settling deck presets the slave latch node of both flops clear (`.ic` on `net5` and `net2` inside each `sg13g2_dfrbp_1`), the run's record holds `qup` and `qdn`, and the bench stops with an error when the first point of the record shows either set. The record is first written at 0.5 ns, before the first reference edge, so such a run stops there. `tests/test_loop_settle_start.py` runs 30 ns of the settling deck at tt with the latches clear and, from a copy with the down flop preset set (`tests/cases/settle_down_flop_set.patch`), shows the bench refusing the run.
- Cause: once the fit extrapolated from two step limits, the slow corner's target fell between band 11, which reaches it at 0.7502 V, and band 12, which reaches it at 0.437 V, so the search moved from band 12 to band 11 and back and stopped with "no band locks within 0.45 to 0.75 V". Fix: when the search returns to a band it has tried, it takes the band whose lock voltage lies nearer its window, within 0.03 V of it. The slow corner's settling run now locks in band 11 at 0.7502 V instead of band 12 at 0.4701 V. The logic's search keeps band 12 at slow (its nearest band to the target at vmid), so the slow figures of this bench are for a band that the IP does not use.
- Cause: the lock plot of a whole run (`make loop-full`) checked the reference period from the record's first edge, which is the single pulse that clears the PFD's down flop (run C). Fix: `scripts/plot_lock.py` leaves out leading reference edges until one reference period follows, and fdiv edges before the first edge kept; it then drew run C's record.

## CPU time

Every run uses one ngspice thread on the schematics. CPU time is user plus system time, from `/usr/bin/time -v` around `signoff sim` for a whole bench, from ngspice's `rusage time` line in each run log, and, for the runs of the tt bench, from samples of each ngspice process's CPU time every 5 s. The machine was shared (load average 5 to 7), so wall times are longer than CPU times.

### Step size of the transistor deck

The transistor deck took 1.5 ps steps on average against its 5 ps limit. The step length follows the oscillator, in a pattern that repeats twice per oscillator period. The first 6 ns of the deck at tt (reference held back, old divider cells) gave:

| variant of the transistor deck, first 6 ns | time points | CPU (s) |
|---|---|---|
| as committed | 3,723 | 79 |
| modulator replaced by fixed words from sources | 1,979 | 40 |
| divider replaced by a fixed level | 3,758 | 49 |
| modulator's co-simulation replaced by XSPICE buffers | 3,727 | 85 |
| fixed words, plus one XSPICE pull-up and buffer on no node of the loop | 3,728 | 64 |
| trapezoidal, `xmu=0.45` | 3,473 | 81 |
| gear | 5,088 | 108 |
| `set xtrtol=7` | 1,996 | 54 |
| `set xtrtol=7`, KLU | 1,991 | 48 |
| oscillator deck of the fit alone (no XSPICE device) | 1,983 | 6 |

Any XSPICE device, even one tied to nothing, halves the step, because ngspice then lowers trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in every run log). `set xtrtol=7` restores the default of an analog deck. The load of the device models takes about 85% of the CPU time and the matrix solution the rest, so KLU gains about 10%.

The looser tolerance moves the oscillator's frequency by the error of the trapezoidal rule at 5 ps steps. The oscillator deck of the fit (band 8, 0.75 V, tt) gave:

| integration | frequency (GHz) | against 0.25 ps steps |
|---|---|---|
| trtol 7, 5 ps limit (the fit and the oscillator bench) | 4.05752 | -8.4e-4 |
| trtol 1, 5 ps limit (the check run before the fix) | 4.05978 | -2.9e-4 |
| trtol 7, 2.5 ps limit | 4.05987 | -2.7e-4 |
| 0.5 ps steps | 4.06092 | -0.1e-4 |
| 0.25 ps steps, reltol 1e-5 | 4.06098 | 0 |

With the fix the check run integrates the oscillator exactly as the fit that set its control voltage does. The first-cycle lag is placed from the probe, which runs the same deck, so it stays within 0.1 ps (1.8091 ns at tt after the fix against 1.8092 ns before). The lag then falls by 122 ps over ten cycles instead of 162 ps, because the transistor oscillator no longer runs 2.2 MHz faster than the fit predicted, and the mean pump charge rises by about 2 fC (36.28 fC against 34.45 fC). The division counts are exact in both. A 2.5 ps limit would keep the oscillator as close to the fine result as before, with about 30% fewer points than the old deck, but the check's figures do not need it.

### Runs before and after

| run (tt) | before: time points | before: CPU | after: time points | after: CPU |
|---|---|---|---|---|
| oscillator fit (5 runs of 6 ns) | about 2,000 each | under 1 min in all | unchanged | unchanged |
| probe (14 ns) | 8,538 | not measured | 4,453 | 2.0 min |
| check run, late (76 ns) | 51,213 | 14.8 min | 26,262 | 9.4 min |
| check run, early (76 ns) | not run again, as the late run | as the late run | dropped | |
| settling run | 203,282 in 2.7 µs | not measured | 248,106 in 3.3 µs | 38.8 min |

The before columns come from the old divider cells (the check run from a separate run of the bench's deck, 885 s), the after columns from the tt bench run below (the probe from a separate run of the same deck, 122 s). The check run after the fix also took 26,332 points and 7.7 min on the old cells. Before the fix the bench was not timed as a whole, and its parts add up to about 65 CPU minutes at tt (two check runs of 14.8 min, a 2.7 µs settling run at the 9.4 ms a point measured below, the probe and the fit).

| bench (schematics) | CPU | wall |
|---|---|---|
| tt, `signoff sim signoff/achillea.toml loop --corner tt` (two workers) | 51.3 min | 42.4 min |
| slow, `signoff sim signoff/achillea.toml loop --corner slow` (one worker) | 53.1 min | 56.0 min |
| fast, `signoff sim signoff/achillea.toml loop --corner fast` (one worker) | stopped at signoff's 60 minute limit, in its check run | 60 min |

The settling run was then about three quarters of a corner. It stays at its 20 ps limit for most of each reference cycle, and each of its 248,106 points costs three Newton iterations over about 270 transistors of the pfd, pump, filter, bias and varactors (9.4 ms a point).

### Step control of the settling run

Most of the settling run's points sit at its 20 ps limit. With trtol 7, over 20 reference cycles at tt, 301 of the 385 points of a cycle are 20 ps steps, and the rest cluster around the edges. Each variant below ran the first microsecond of the tt settling deck of commit a971991 on one thread, and its fdiv lag at every reference edge was compared with the deck as it stood (trtol 1, Sparse, 20 ps).

| settling deck, first 1 µs at tt | time points | CPU (s) | lag against trtol 1, rms / max (ps) |
|---|---|---|---|
| trtol 1, 20 ps limit (as committed) | 75,243 | 814 | |
| `set xtrtol=7`, KLU, 20 ps limit | 58,586 | 598 | 1.0 / 2.4 |
| `set xtrtol=7`, KLU, 50 ps limit | 31,044 | 379 | 9.5 / 17.9 |
| `set xtrtol=7`, KLU, 100 ps limit | 23,245 | 319 | 10.9 / 20.0 |
| `set xtrtol=7`, KLU, chgtol 1e-16, 50 ps limit | 61,474 | 777 | 1.6 / 4.5 |
| `set xtrtol=7`, KLU, chgtol 1e-16, 100 ps limit | 54,259 | 724 | 14.1 / 24.8 |

A limit above 20 ps moves single divider edges by 10 to 25 ps, in a pattern that follows the modulator's word, and a tighter charge tolerance, which holds the step small through every cell's transition, costs as many points as the larger limit saves. trtol 7 with KLU at the 20 ps limit gave 22% fewer points and about 27% less CPU time. It locked at fast (`signoff sim`, settled at 2.50 µs against 2.51 µs, offset 1.3479 ns, step_error_pct 6.01), but in the fresh-clone run of commit 52bd3f7 the tt settling run stopped at 1.7166 µs with "timestep too small" on the divider model's output source, so the settling run is back at trtol 1 and Sparse (see Failures met).

### Settling run stopped at lock

Two changes cut the settling run further. Each step-control variant below ran the first microsecond of the tt settling deck of commit 58fa9b0 on one thread, seven at a time (load average 7 to 9, so the iteration counts compare better than the CPU times), and its fdiv lag at every reference edge was compared with the deck as it stood (trtol 1, Sparse, 20 ps).

| settling deck, first 1 µs at tt | time points | iterations | CPU (s) | lag against 20 ps, rms / max (ps) |
|---|---|---|---|---|
| 20 ps limit (as it stood) | 75,125 | 227,240 | 991 | |
| threshold smooth in its update window, 20 ps | 75,119 | 226,407 | 984 | 0.41 / 1.50 |
| 50 ps | 57,519 | 195,064 | 881 | 0.75 / 1.87 |
| 100 ps | 52,320 | 185,590 | 845 | 0.81 / 2.29 |
| 50 ps, KLU | 57,408 | 194,952 | 850 | 0.79 / 2.55 |
| 100 ps, KLU | 52,488 | 185,837 | 817 | 0.80 / 2.09 |
| 100 ps, KLU, smooth threshold (as committed) | 51,921 | 183,815 | 688 | 0.81 / 2.26 |
| the same with `set xtrtol=2` | 40,885 | 150,613 | 551 | 2.40 / 4.22 |
| the same with `set xtrtol=3` | 34,369 | 131,629 | 451 | 5.73 / 9.52 |

At trtol 1 the step limit moves the edges by little: a 100 ps limit stays within 2.3 ps of the 20 ps one, with 0.8 ps rms, and cycle to cycle the difference scatters by 1.06 ps rms, which the 16-cycle window of the lock judgement averages to about 0.3 ps. The 10 to 25 ps of the table above came with trtol 7. A larger step costs more Newton iterations a point (3.0 at 20 ps, 3.5 at 100 ps), so 31% fewer points are 19% fewer iterations. A looser trtol drifts by several ps within the first microsecond and was not taken.

The run also stops once it has held lock. `benches/loop.py` drives ngspice in pipe mode: the transient pauses every 0.1 µs from 1.5 µs on (`stop when`, `resume`), writes its record, and the bench's own judgement (settled to 1 ps, held 0.5 µs, no slip) decides whether it goes on, up to 3.3 µs. An error, a stopped process or a time-out fails the bench as before. Since the settled time is the first cycle from which every 16-cycle mean stays within 1 ps of the mean over the rest of the record, a shorter record can move it: at slow it came out at 2.19 µs in a run that stopped at 2.7 µs, against 2.46 µs in a run to 3.3 µs.

### Count register of the divider model

The divider model first kept its count in two windowed analog track-and-holds with a 33 ps time constant, which the solver followed in steps of about 10 ps for 600 ps of every cycle. A 6-bit XSPICE register and dac in their place gave, over the first 0.6 µs of the tt settling deck of 2cac924 (one thread, in pipe mode, /tmp runs), 24,839 time points and 91,894 iterations against 27,787 and 99,664, with the divider edges within 0.23 ps rms and 0.64 ps at most of the track-and-hold model. `LOOP_WORKERS=1 MODEL_WORKERS=1 signoff sim signoff/achillea.toml loop` at each corner (the three at once, on a machine loaded to 8 or 9) then gave:

| corner | settling run, time points / iterations, before | after | settled (ns), before / after | offset (ns) | step_error_pct | bench user time (s) |
|---|---|---|---|---|---|---|
| tt | 121,989 / 435,812 | 109,267 / 402,740 | 2074.4 / 2087.8 | 1.3907 / 1.3906 | 8.41 / 8.37 | 1454 / 1318 |
| slow | 125,730 / 444,223 | 108,826 / 401,788 | 2481.1 / 2474.4 | 1.5305 / 1.5317 | 12.46 / 12.41 | 1232 after |
| fast | 148,280 / 525,358 | 135,638 / 499,431 | 2467.7 / 2501.1 | 1.3421 / 1.3407 | 5.93 / 6.18 | 1514 after |

The figures before are the fresh-clone CI run of e53111c, and the tt bench time before is the run by hand of the CI notes (Contention). Every corner locked with no crossing, and the transistor check is unchanged, as it does not use the model.

### Whole transistor deck

The whole transistor deck took 17.9 min per 100 ns before the fix (127 ns in 22.8 min CPU at a load average of 17). The check run after the fix gives about 11.5 min CPU per 100 ns once its operating point is found, which would be about 5 hours for 2.7 µs. The two whole runs of the previous release advanced 6.1 to 7.5 ns a minute on a shared machine, and the two of this release (below) 7 to 11 ns a minute, so 2.7 µs takes 4.5 to 5 hours of wall time. Its phase record at the looser tolerance has not been compared with one at trtol 1.

## Results

The drawn PFD and pump, extracted, with the other blocks on their schematics, from the fresh-clone CI run of commit c6173af (its loop bench), beside the combined cell's schematic without wire loads, before the up sources went to eight fingers and the compensation to 0.94 pF (`signoff sim signoff/achillea.toml loop --corner C` before the layout key was added):

| figure | tt | slow | fast | tt, schematic | slow, schematic | fast, schematic |
|---|---|---|---|---|---|---|
| fit_band, fit_vlock_v | 8, 0.6864 | 11, 0.7502 | 5, 0.5273 | 8, 0.6864 | 11, 0.7502 | 5, 0.5273 |
| locked, slips, crossings | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| offset_ns | 1.3893 | 1.5310 | 1.3400 | 1.3848 | 1.4944 | 1.3460 |
| settled_ns | 2054.4 | 2627.8 | 2494.4 | 2054 | 2414 | 2574 |
| settling run stopped at (µs) | 2.6 | 3.2 | 3.0 | | | |
| check_late_lag_ns, check_late_charge_fc | 1.7902, 34.33 | 1.7686, 19.67 | 1.8063, 52.66 | 1.8067, 38.04 | 1.7922, 23.68 | 1.8171, 53.33 |
| step_error_pct | 8.70 | 12.14 | 6.34 | 7.75 | 10.78 | 6.98 |

The fast corner's settling moved from 1.67 µs to about 2.5 µs with the removal of the wire loads, before the layout, and in that schematic run the 16-cycle mean still drifted about 5 ps between 1.7 and 2.6 µs. The late check's charge keeps its sign at every corner on the drawn cell, and falls most at slow (19.7 fC).

Before the layout: schematics with their wire loads, with the filter's present values (41 units of C1, C2 = 1.0 pF, R3 = 9.0 kΩ, C3 = 0.25 pF), the oscillator fit extrapolated from two step limits and the PFD latches preset, from `LOOP_WORKERS=1 MODEL_WORKERS=1 signoff sim signoff/achillea.toml loop --corner C --out build/work/f1/loop_C`, two or three corners at a time on a shared machine (load average about 8):

| figure | tt | slow | fast |
|---|---|---|---|
| fit_band | 8 | 11 | 5 |
| fit_vlock_v | 0.6864 | 0.7502 | 0.5273 |
| fit_kvco_mhz_v | 117.38 | 113.23 | 108.74 |
| fit_divider_delay_ps | 906.2 | 1183.3 | 719.4 |
| settle_locked | 1 | 1 | 1 |
| slips | 0 | 0 | 0 |
| initial_error_ns | 1.8874 | 1.8889 | 1.8853 |
| crossings | 0 | 0 | 0 |
| offset_ns | 1.3816 | 1.4923 | 1.3561 |
| settled_ns | 1987.7 | 2434.4 | 1674.4 |
| settling run stopped at (µs) | 2.5 | 3.0 | 2.3 |
| check_late_lag_ns | 1.8067 | 1.7922 | 1.8172 |
| check_late_charge_fc | 37.90 | 23.62 | 53.08 |
| transistor_count_ok, transistor_correction_ok | 1, 1 | 1, 1 | 1, 1 |
| locked | 1 | 1 | 1 |
| step_error_pct | 8.30 | 10.77 | 5.20 |
| whole bench: CPU (min) | 31.8 | 32.4 | 31.8 |

At slow the fit now takes band 11 at 0.7502 V (see Failures met), which the logic's search does not keep. There the pump's lock lag is longer, so the offset rises to 1.49 ns and the late check's charge falls to 23.6 fC, which still has the right sign. The table below is from before these changes (first filter values, fit at 5 ps, PFD latches not preset).

Schematics, loop bench with the settling run stopped at lock and the late check run, from `signoff sim signoff/achillea.toml loop --corner C --out build/work/loop_C` (tt, slow, fast, run side by side on the tree of this release), against the fresh-clone CI run of commit a26510f, whose settling runs went to 3.3 µs at trtol 1 with a 20 ps limit.

| figure | tt | slow | fast | tt, a26510f | slow, a26510f | fast, a26510f |
|---|---|---|---|---|---|---|
| fit_band | 8 | 12 | 5 | 8 | 12 | 5 |
| fit_vlock_v | 0.7132 | 0.4701 | 0.5571 | 0.7132 | 0.4701 | 0.5571 |
| fit_kvco_mhz_v | 117.96 | 146.03 | 113.90 | 117.96 | 146.03 | 113.90 |
| fit_divider_delay_ps | 905.9 | 1183.1 | 719.3 | 905.9 | 1183.1 | 719.3 |
| settle_locked | 1 | 1 | 1 | 1 | 1 | 1 |
| slips | 0 | 0 | 0 | 0 | 0 | 0 |
| initial_error_ns | 1.8866 | 1.8902 | 1.8848 | 1.8867 | 1.8898 | 1.8847 |
| crossings | 0 | 0 | 0 | 0 | 0 | 0 |
| offset_ns | 1.3885 | 1.3328 | 1.3460 | 1.3906 | 1.3362 | 1.3456 |
| settled_ns | 1934.4 | 2187.8 | 2521.1 | 1921.1 | 2461.1 | 2514.4 |
| settling run stopped at (µs) | 2.5 | 2.7 | 3.1 | 3.3 | 3.3 | 3.3 |
| check_late_lag_ns | 1.8091 | 1.7935 | 1.8195 | 1.8091 | 1.7935 | 1.8195 |
| check_late_charge_fc | 36.28 | 37.20 | 50.84 | 36.28 | 37.20 | 50.84 |
| transistor_count_ok, transistor_correction_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| step_error_pct | 8.70 | 6.37 | 6.36 | 8.42 | 5.87 | 6.47 |
| settling run: time points | 131,291 | 131,440 | 168,817 | 248,106 | 231,887 | 264,191 |
| settling run: iterations | 464,886 | 467,792 | 594,656 | 751,412 | 719,125 | 801,295 |
| settling run: CPU (s) | 1,711 | 1,697 | 2,229 | 2,838 | 2,786 | 3,049 |
| whole bench: CPU (min) | 48.8 | 43.0 | 58.0 | not counted | not counted | not counted |

The three benches ran together with up to nine ngspice processes on eight cores, and the CI run with its whole job, so CPU times are inflated by sharing in both. The settling runs took 35% fewer iterations than in the CI run (38, 35 and 26% at tt, slow and fast). The check run and the fit are the same decks, and their figures agree to the last digit. The fresh-clone CI run of commit fd90a4a gave every loop figure of the first three columns again to its last digit, with the settling runs stopped at the same times.

The lock plot (`doc/plots/lock_tt.png`) is from the settling run of the tt column.

## Whole transistor run

`make loop-full` runs `benches/loop_whole.sp`, the analog top (`spice/achillea_analog.spice`, output path included) with the settings of the transistor deck above (trtol 7, KLU, 100 Mohm shunt), at tt for 2.7 µs and rewrites its record every 0.25 µs (`stop when` and `resume` in the deck's control block), so that a run stopped early can still be judged as far as it got. It runs the loop bench's own oscillator fit first and its probe on the same deck, then the first cycle of the settling deck (`settle_first`), and places its reference so that it starts from the settling run's measured first lag. `scripts/compare_runs.py` compares its record with a settling run's and with the model's step response over their common span. Each record is judged with the bench's own pairing and modulator correction. Every phase error is measured from the settling run's static offset, and every rms difference is given in percent of the settling run's initial error, as loop.step_error_pct is.

### Runs before the layout

Two whole runs were started at the start of the work, each on one thread in a folder of its own:

| run | cells and decks | fit | first lag (ns) | settling run and model compared |
|---|---|---|---|---|
| A | commit 64036cc: the first filter (40 units of C1, C2 = C3 = 1.5 pF, R3 = 4.72 kΩ), settling deck before the PFD latch preset | band 8, 0.6864 V, 117.38 MHz/V, divider delay 906.0 ps | 1.8869 | `LOOP_WORKERS=1 signoff sim signoff/achillea.toml loop --corner tt` and `model --corner tt` on the same tree (settled 1.92 µs, offset 1.3730 ns, step_error_pct 8.19) |
| B | commit 0b50383: the present filter and settling deck, the cells and decks of this release | band 8, 0.6864 V, 117.38 MHz/V, divider delay 906.2 ps | 1.8874 | the tt settling run and model bench of the fresh-clone CI run of commit 73e301f |

Run A was started first, because the filter of this release was chosen during the work. Its filter differs from the release's, but the oscillator, divider, pump and PFD are the same, and it compares the phase-domain models with the transistors on its own filter.

Run A, from its record at 2.0 µs (3 hours 4 minutes of CPU to 2.05 µs, 7 to 11 ns a minute beside two CI runs):

| time (µs) | whole run, lag (ns) | settling run, lag (ns) | model, lag (ns) |
|---|---|---|---|
| 0 (first cycle) | 1.8836 | 1.8869 | 1.8869 |
| 0.27 | 1.4220 | 1.4619 | 1.3977 |
| 0.53 | 1.2514 | 1.3094 | 1.2427 |
| 0.80 | 1.2906 | 1.3181 | 1.2797 |
| 1.07 | 1.3496 | 1.3596 | 1.3322 |
| 1.33 | 1.3792 | 1.3869 | 1.3594 |
| 1.60 | 1.3929 | 1.4009 | 1.3703 |
| 1.99 | 1.3986 | 1.4077 | 1.3735 |

| over 1.99 µs | rms difference (% of the initial error) | rms difference (ps) |
|---|---|---|
| whole run against the model | 4.18 | 21.5 |
| settling run against the model | 8.14 | 41.8 |
| whole run against the settling run | 5.77 | 29.6 |

Run A ran to its end at 2.7 µs (16,023 s of analysis time, 4 hours 27 minutes) and locked: `locked = 1`, no slip, no crossing, settled to 1 ps at 1.926 µs with a static offset of 1.3731 ns, against 1.921 µs and 1.3730 ns in its settling run. Every divider period is a whole count of 23 to 31 oscillator periods. Over the 2.49 µs that it shares with the settling run, the whole run differs from the model by 4.35% (22.4 ps rms), the settling run from the model by 7.86%, and the whole run from the settling run by 5.20% (26.7 ps rms). Over 1.5 µs the three figures were 4.01, 8.67 and 6.60%. It is the first whole transistor run of the loop to lock, but on the previous filter, so it does not close the whole run of this release.

Run B, from its record at 1.5 µs (2 hours 21 minutes of CPU, 2 hours 40 minutes of wall time beside run A and two CI runs):

| time (µs) | whole run, lag (ns) | settling run, lag (ns) | model, lag (ns) |
|---|---|---|---|
| 0 (first cycle) | 1.8818 | 1.8874 | 1.8874 |
| 0.27 | 1.4218 | 1.4673 | 1.3985 |
| 0.53 | 1.2785 | 1.3401 | 1.2799 |
| 0.80 | 1.3028 | 1.3396 | 1.3007 |
| 1.07 | 1.3520 | 1.3702 | 1.3396 |
| 1.33 | 1.3806 | 1.3932 | 1.3638 |
| 1.49 | 1.3915 | 1.4029 | 1.3719 |

| over 1.49 µs | rms difference (% of the initial error) | rms difference (ps) |
|---|---|---|
| whole run against the model | 3.78 | 19.1 |
| settling run against the model | 8.82 | 44.6 |
| whole run against the settling run | 7.49 | 37.9 |

Run B has no slip and no crossing, and every divider period is a whole count of 23 to 31 oscillator periods. Its record at 2.0 µs, the last written before the session ended, gives 3.95, 8.30 and 6.57% (33.2 ps rms) over 1.99 µs, and a lag of 1.4051 ns at 1.99 µs against 1.4151 ns in the settling run and 1.3813 ns in the model. Judged on that record it settled to 1 ps at 1.933 µs with a static offset of 1.3629 ns, against 1.988 µs and 1.3816 ns in the settling run, and had held 0.06 µs of the 0.5 µs that lock needs.

In both runs the whole run follows the model more closely than the settling run does. The settling run lags the whole run by 40 to 60 ps over the first 0.5 µs and by about 10 ps after 1.3 µs. Its oscillator and divider are the phase-domain models, which the other blocks share with the whole run, so the difference lies in those models. The cause was not looked into.

The earlier whole runs (commits d70ee99 and 2a22e59, oscillator fit at 5 ps, first divider edge from the probe) differed from the settling run by 116 and 106 ps rms over 1.49 µs and undershot it by 150 to 170 ps at 0.5 µs. The fit's step error (Design review, Review of the model, logic and corners, row M3) explains most of that: extrapolated from 5 and 2.5 ps, the fit reads 3 to 4 MHz higher at each point, which lowers the preset lock voltage by about 30 mV at 117 MHz/V, and the two runs now start within 3.3 ps of each other and stay within 29.6 ps rms.


Run C, on the cells and decks of commit 0feecc0 (the same cells and settling deck as run B), was started in a folder of its own at the start of the session that drew the PFD and pump, on one thread beside that work and its CI runs, and ran to its end at 2.7 µs in about 3 hours 50 minutes. It locked: `locked = 1`, no slip, no crossing, an initial error of 1.8818 ns, settled to 1 ps at 2.066 µs with a static offset of 1.3790 ns (fit band 8, 0.6864 V, 117.38 MHz/V, divider delay 906.2 ps, first lag 1.8874 ns). It was not compared with a settling run and model of the same cells, since none was kept. The make target's last step, the lock plot from the whole record, stopped with "reference edges 0 and 1 are 4.45 ns apart" (its check of the reference period meets the whole record's first cycle), so doc/plots/lock_tt.png was not redrawn from it. This is the whole run of the schematic cells with this filter; the drawn cell has no whole run yet.

### Run D, the drawn cell

Run D ran `make loop-full` on the tree of commit fe6e5ce (the extracted pfd_cp, every other block on its schematic, the modulator's co-simulation delay still 0.4 ns) in a folder of its own, on one thread beside this issue's work and its CI runs, from 18:17 to 22:08 (13,764 s of analysis time). It locked: `locked = 1`, no slip, no crossing, an initial error of 1.8857 ns, settled to 1 ps at 2.186 µs with a static offset of 1.3856 ns (fit band 8, 0.6864 V, 117.38 MHz/V, divider delay 917.6 ps, first lag 1.8913 ns). `scripts/compare_runs.py` against the tt settling run and model parameters of the fresh-clone run of ebb0d5e, whose decks and cells are the same, gives over their common 2.593 µs (390 cycles):

| comparison | rms difference, % of the initial error |
|---|---|
| settling run against the model | 8.25 |
| whole run against the model | 4.39 |
| whole run against the settling run | 5.68 (28.5 ps) |

The settling run of ebb0d5e settled at 2.054 µs with an offset of 1.3893 ns, so the phase-domain oscillator and divider put the settling 132 ns early and the offset 3.7 ps high against the transistors. The modulator's delay went to 1.12 ns after this run started (mash notes). The settling runs of the two delays differ by 20 ns in settling time and 1.4 ps in offset at tt (README, what moved), and no whole run was made with the new delay. The make target's lock plot ran from this record (doc/plots/lock_whole_tt.png).

### Run E, the analog top

Run E is the first whole run on the analog top (`benches/loop_whole.sp`), started with `make loop-full` on the tree of commit dca1908, whose cells are those of run D's tree with the modulator's delay of 1.12 ns, before the power-down inputs of the output path, the divider and the bank. Runs A to D used the loop bench's transistor deck, which wires the blocks that the loop needs and loads the output buffer with 15 fF in place of the output path. The fit and probe gave band 8, 0.6864 V, 117.38 MHz/V, a divider delay of 917.5 ps and a first lag of 1.8915 ns, as in run D. The run was held (SIGSTOP) while two fresh-clone CI runs took the machine and did not reach its end: its last record, at 1.0 µs (150 reference cycles, build/loop_full/whole/whole.txt), has every reference edge paired with one divider edge, no slip and an initial error of 1.8859 ns (run D: 1.8857 ns), and the phase error had not yet settled to 1 ps, which run D reached at 2.186 µs. Lock was not judged, and the record was not compared with a settling run or the model.

### Run F, the analog top to its end

Run F is `make loop-full` on a clone of 8f09821 (the cells of this release), started at nice 19 on one thread beside the fresh-clone CI runs of 6eac293 and 4016e4d. The fit and probe gave band 8, 0.6865 V, 117.45 MHz/V and a divider delay of 919.2 ps, and the whole run on the analog top reached 2.7 µs in about 4 hours: locked = 1, no slip, no crossing, an initial error of 1.8859 ns, settled to 1 ps at 2172.8 ns with a static offset of 1.3832 ns (build/loop_full/result.txt of that clone). The settling run at tt of the same cells settled at 2074.4 ns with an offset of 1.3905 ns. The record was not compared with the settling run or the model point by point. The plot step of `make loop-full` then stopped, because `scripts/plot_lock.py` reads v(vctrl) and the run on the top records v(xtop.xblocks.vctrl), so doc/plots/lock_whole_tt.png is still the plot of run D.
