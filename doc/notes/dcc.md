# Duty-cycle corrector and detector

## Design

The corrector (`dcc`) takes the CML-to-CMOS buffer's `outp` and drives the serializer's clock pair `out` and `outb`. Its duty is set by the logic's trim counter through `trim[5:0]`, and the detector (`duty_det`) tells the counter whether `out` is high for more than half the period.

### Corrector

The edge is moved by one current-starved inverter. Its pull-up (8 µm) takes its source from a bank of PMOS switches to vdd, and its pull-down (4 µm) from a bank of NMOS switches to vss. Each bank has an always-on part (30 units of 0.4 µm on the PMOS side, 14 units of 0.2 µm on the NMOS side) and binary units of 1 to 32 on the trim bits. Both banks are gated by the same bits: a PMOS unit conducts while its bit is low and an NMOS unit while it is high. A higher code therefore weakens the pull-up and strengthens the pull-down, the stage's output rises later and falls earlier, and after the following inversions the duty of `out` rises. No inverted trim bits are needed. The output node sees one pull-up and one pull-down drain whatever the code, so the load of the stage does not change with the trim.

A single trim stage was kept because every inverter at 4 GHz in this process adds gain to a duty error at the slow corner, where an inverter at fanout 1 takes about 37 ps (Failures met). The stage is followed by a restoring inverter (`x`, 12/7 µm), whose ratio places the balance near code 24 at tt.

`x` feeds two paths. The out side has one inverter (8/4 µm) and a driver (12/6 µm); the outb side has two inverters (8/4 µm each) and the same driver. A latch of two inverters at a quarter of the driver's size (3/1.5 µm) ties `out` and `outb` together. Each path therefore handles the duty error of the shared part the same way, and the detector sees the shared part's error as a difference between `out` and `outb`. All devices are at 0.13 µm, and each signal node from the trim stage to the drivers carries a 1 fF wire load.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| in | in | CML-to-CMOS buffer output (`outp` of `cml2cmos`) |
| out, outb | out | complementary rail-to-rail clock to the serializer |
| trim0 to trim5 | in | trim code from the logic, a higher code gives a higher duty of `out` |

The step per code depends on the edge rate, because the starved stage moves its edges in proportion to their own length. Near the code that each corner holds it is 0.21% at tt, 0.68% at the slow corner and 0.14% at the fast corner (0.5, 1.7 and 0.35 ps of edge shift). The step was set for the slow corner, since the held code lies up to one step above the detector's threshold. The range over codes 0 to 63 and the monotonicity at every carry come from 5 ns runs of the bench circuit at each code with a 2 ps step (out's duty, read at half supply):

| corner | code 0 | code 24 | code 48 | code 63 | steps at 7/8, 15/16, 31/32, 47/48 |
|---|---|---|---|---|---|
| tt | 37.8% | 49.9% | 54.6% | 59.6% | +0.56, +0.30, +0.19, +0.23% |
| slow | no toggling below code 15 (19.8% at 15) | 34.3% | 49.4% | 66.6% | none, +2.89, +0.62, +0.64% |
| fast | 42.2% | 50.1% | 53.0% | 55.7% | +0.37, +0.20, +0.12, +0.13% |

At the slow corner the chain cannot pass the narrow high pulses below code 15, so `out` stays low there. The detector reads that as a low duty, which sends the search upwards, the right way.

`outb` lags `out` by 20 ps at tt, 30 ps at the slow corner and 15 ps at the fast corner (crossing of `out` against the matching crossing of `outb` at the held code), one inverter less the pull of the latch.

### Detector

`out` and `outb` each go through 140 kΩ of rppd (0.5 × 280 µm) to 250 fF of cap_cmim (13 × 13 µm), a time constant of 36 ns at tt. rppd and cap_cmim are both low at the fast corner, where it is 29 ns, still above the 25 ns that the architecture asks for. The two branches are equal, so `out` and `outb` see the same load. The averages differ by the supply times the difference of the two duties, 2.4 mV for each 0.1% of duty when `outb` is the complement of `out`.

The comparator is a PMOS pair (two fingers of 20/1 µm, each in its own well at the tail) with an NMOS mirror (2 × 2/4 µm), a second stage of the mirror's size under a PMOS source of half the tail, and an inverter to `cmp`. A diode of 4/1 µm on 52 kΩ of rppd sets 12 µA, the tail carries four times that, and the detector draws 68 µA at tt. The inputs sit near half the supply, where the wide pair leaves the tail in saturation. `cmp` is high when the average of `out` is above that of `outb`.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| out, outb | in | the corrector's outputs |
| cmp | out | high while the duty of `out` is above 50% |

The input-referred offset is +0.64 mV at tt, +1.25 mV at the slow corner and +0.23 mV at the fast corner, with 0.73 mV of sigma over 16 mismatch seeds at tt (a DC sweep of one input against the other at 0.6 V, outside CI). 1 mV is 0.04% of duty, so the comparator takes little of the 0.6% that the design review allows the detector.

## Load

Each of `out` and `outb` drives the serializer's clock input: four clock pins of kit flip-flops and 10 fF of wire (cap_cmim, 2.6 × 2.6 µm). The clock pin of sg13g2_dfrbp_1 is an inverter of the sg13g2_inv_1 size, so each pin is that inverter with 3 fF on its output for the flop's inner clock node, at a small part of a whole flop's simulation cost. `cmp` drives 2.2 fF for the data pin of the logic's synchroniser. The unused `outn` of the CML-to-CMOS buffer carries 15 fF, about the corrector's input.

## Bench

`benches/dcc.sp` (signoff bench `dcc`) drives the output CML buffer (`cml_buf`, with `ib_cml3` from the bias cell) from a 4.05 GHz differential sine centred on the supply, through 127 Ω on each side, the tank's loss at resonance (Q = 10, 1 nH). The amplitude is the oscillator bench's least swing at each corner's supply: 0.77, 0.50 and 1.01 V differential peak at 1.2, 1.14 and 1.26 V. The buffer chain is `cml_buf`, `cml2cmos`, `dcc` and `duty_det` with the load above. The trim bits are static levels.

The deck runs the logic's trim counter in its `.control` block: a binary search from code 32, then single steps until the first reversal or an end code, each decision read from the transistor comparator. In place of the logic's 32-cycle wait, each code runs a short transient that gives the averages of `out` and `outb`, and a second short transient starts with the detector's capacitors preset to those averages (`.ic` on parameters, `alterparam` and `reset`), so the comparator decides on the settled averages as it does after the wait. Further details of the run:

- The CML buffer's bias (`ib_cml3` and the buffer's tail node) drifts for about 5 ns after the clock starts. A first run of 5.3 ns at code 32 gives their settled values, which every later run presets. The same run gives the buffer's duty and swing and the duty of `out` before trim.
- The averages come from the running integral of `out` and `outb` over four periods, read at both ends of the window (Failures met). The decision run lasts 0.3 ns after its operating point.
- The trim bits change by `alter` for the averaging run, so each code needs one `reset`. A code already decided is not run again, since it decides the same way. The search took six runs at every corner.
- The duty of `out` is read at half supply from the crossings of four periods, interpolated, in the averaging run of each code. `duty_pct` is that of the held code.
- Where the input's 20 to 80% edge is slower than 32 ps (39 ps at the slow corner against 26 ps at tt and 20 ps at the fast corner), the runs take a 2 ps step and start their window after 2.1 ns; elsewhere a 5 ps step and 0.55 ns. Against a 1 ps step, 5 ps reads the duty of `out` and `outb` within 0.02% at tt and the fast corner, and 2 ps within 0.03% at the slow corner, where 5 ps was 0.25% off.

| figure | meaning |
|---|---|
| duty_pct | duty of the loaded `out` at the held code (rows duty_low, duty_high, duty_low_corners, duty_high_corners) |
| outb_duty_pct | duty of `outb` at the held code |
| trim_code | held code |
| decision_runs | codes simulated by the search |
| buffer_duty_pct | duty of the buffer's `outp` (the corrector's input) |
| buffer_swing_v | differential peak of the CML buffer's output |
| untrimmed_duty_pct | duty of `out` at code 32, where it toggles |
| input_edge_ps | 20 to 80% rise of the corrector's input |
| step_ps | step limit of the search runs |

## Results

Schematic netlists, `signoff sim signoff/achillea.toml dcc --corner tt --samples 20`, `--corner slow --samples 0` and `--corner fast --samples 0`, run folders build/work/dcc/final_tt, final_slow and final_fast.

| figure | tt | slow | fast |
|---|---|---|---|
| duty_pct (rows: 49 to 51) | 49.98 | 50.31 | 50.24 |
| outb_duty_pct | 49.75 | 49.32 | 49.96 |
| trim_code | 24 | 49 | 25 |
| buffer_duty_pct | 53.33 | 48.76 | 52.90 |
| buffer_swing_v | 0.564 | 0.431 | 0.642 |
| untrimmed_duty_pct | 51.48 | 40.21 | 51.06 |
| input_edge_ps | 25.9 | 39.1 | 19.7 |
| step_ps | 5 | 2 | 5 |
| CPU time of one run (s) | 13.0 | 26.0 | 14.6 |

The mismatch run at tt (20 fixed seeds) held duties of 49.40 to 50.86%, with a mean of 50.12% and a sigma of 0.47%. The held codes ran from 12 to 37 and the buffer's duty from 50.5 to 55.9%. Half the sum of the duties of `out` and `outb` at the held code, which the detector cannot see, varied with a sigma of 0.39%, so the split between `out` and `outb` sets most of the spread, and the worst sample keeps only 0.14% from the upper limit. A 2 nm change of channel length changes a 0.13 µm PMOS's current by 2.2% (0.29% for the NMOS), and the five PMOS devices of the two paths carry most of that sigma. One sample ran in 13.2 s.

CPU time is user time of ngspice alone on the deck that signoff wrote, on a shared machine with a load of 2 to 4.

The crossings, each run once (`--corner fast --samples 0 --at vdd=1.14 --at temp=125` and `--corner slow --samples 0 --at temp=-40`, folders final_cross_fast and final_cross_slow):

| figure | ff, 1.14 V, 125 °C | ss, 1.14 V, -40 °C |
|---|---|---|
| duty_pct | 50.44 | 34.66 |
| trim_code | 23 | 63 |
| buffer_duty_pct | 54.35 | 42.49 |
| buffer_swing_v | 0.420 | 0.490 |

At ss, 1.14 V and -40 °C the buffer's duty is 42.5%, the search ends at code 63, and `out` stays at 34.7%. With the oscillator's 0.58 V swing at that crossing in place of 0.50 V, code 63 gives 43.2% (5 ns runs outside the bench). The case is listed in `signoff/pending`. At ff, 1.26 V and 125 °C (`--corner fast --samples 0 --at temp=125`) the corrector holds 50.43% at code 21 from a buffer duty of 54.10%.

### Slow, cold crossing

The trim stage itself is not what changes with temperature. Driven from an ideal rail-to-rail pulse (58% high, 50 ps edges) with the bench's load, the stage and `x` give the same duty at ss, 1.14 V, -40 °C and at ss, 1.14 V, 125 °C (64.5% at code 32 at both). The input is what differs. At -40 °C the high pulse of the buffer's `outp` is 42.5% wide at half supply and peaks at 1.05 V, 90 mV below the supply, with the corrector's 12 µm of input gate on the buffer's 6/3 µm output stage. At that temperature an ss device with 0.6 V on its gate carries a third of its current at 125 °C, so the trim stage's pull-down, through the 4 µm NMOS switch, answers late to the rounded pulse. At code 32, `x` is 29.6% high from an input of 42.5% at -40 °C, and 45.6% from 48.8% at 125 °C. The balance code moves from 49 at 125 °C to beyond 63 at -40 °C (about 80 from the slope at `x`), while tt holds code 24 and its mismatch samples reach down to code 12.

A lighter corrector input helps the buffer only a little. Halving the trim stage's switches raises the input's duty at -40 °C from 42.5 to 44.4%. The buffer is outside this block.

The tries below were 5.3 ns transients of the bench circuit at fixed codes (the deck of `benches/dcc.sp` with static trim bits and no search, duty read at half supply over the last four periods, schematic netlists, outside CI), then the bench itself for the best one. A balance code is where `out` crosses 50%.

| try | balance code (tt, ss 125 °C, ss -40 °C) | step near balance (tt, ss -40 °C) | result |
|---|---|---|---|
| design as drawn | 24, 49, beyond 63 | 0.21%, no balance | `out` 34.1% at code 63 at -40 °C |
| 8/4 µm inverter ahead of the trim stage | about 59, 31, below 0 | | the error changes sign, `out` 80.9% at code 16 at -40 °C |
| trim switches halved (4/2 µm) | about 14, 41, beyond 63 | | `x` 41.2% at code 63 at -40 °C |
| PMOS always-on part 30 to 18 units | 21, 41, 61 | 0.27%, 2.5% | steps too coarse at -40 °C |
| NMOS switch 6 µm | about 16, below 32, 62 | 0.45%, 0.83% | one code of margin at -40 °C |
| NMOS switch 10 µm | about 4, not run, 51 | 0.78%, 0.74% | tt samples would reach code 0 |
| NMOS switch 8 µm, NMOS always-on part 14 to 6 units | 15, not run, 57 | 0.79%, 1.1% | steps too coarse at tt |
| NMOS switch 7 µm, NMOS always-on part 14 to 10 units | 10, 19, 59 | 1.0%, 1.1% | bench below |
| NMOS switch 7 µm | about 10, not run, 59 | 0.68%, 1.0% | as the one above at tt |
| both switches 4 µm | below 0, not run, below 32 | | `out` 69.6% at code 32 at tt |
| both switches 6 µm | below 0, not run, about 36 | | `out` 59.4% at code 16 at tt |
| both switches 6 µm, PMOS always-on part 60 units | about 1, not run, about 37 | 0.41%, | tt at the end of the range |
| both switches 6 µm, `x` at 8/10 µm | about 30, not run, beyond 32 | | `out` 9.4% at code 32 at -40 °C |
| both switches 6 µm, PMOS always-on part 60 units, `x` at 10/8.5 µm | about 8, not run, about 70 | 0.38%, 0.4% | the cold balance moves further than the tt one |
| both switches 6 µm, PMOS always-on part 60 units, first split inverters at 10/2.5 µm | about 24, not run, beyond 48 | 0.2%, | `out` 32.8% and `outb` 63.2% at code 48 at -40 °C |

Every change that brings the -40 °C balance below code 63 moves the tt balance towards code 0, where the NMOS bank is small and each code moves the duty further. The spread between the tt and the slow, cold balance stays between 42 and 49 codes in all the tries on the NMOS side.

The ratio of the two switches sets how much of the input's error at -40 °C the stage adds. At code 32 the duty of `x` at tt lies 23.4% above that at -40 °C as drawn (8/4 µm), 26.7% with 4/2 µm, 13.0% with 6/6 µm and 7.6% with 4/4 µm, because a pull-down switch as wide as the pull-up answers the rounded top of the input sooner. The step per code falls with it, since the switches then take more of the stage's resistance than the banks (0.16% of `x` a code at tt with 4/4 µm), so the distance between the tt and the cold balance stays near 35 to 47 codes. A wider `x` NMOS, used to bring the tt balance back into the range, brings the error back as well (17% with 6/6 µm switches and `x` at 8/10 µm).

The bench with the NMOS switch at 7 µm and 10 always-on units (`signoff sim signoff/achillea.toml dcc` with the options below, schematic netlists, folders build/signoff/vP_tt, vP_corners and vP_fasthot, and the default folder for the crossing):

| run | duty_pct | trim_code | buffer_duty_pct |
|---|---|---|---|
| `--corner slow --samples 0 --at temp=-40` | 50.39 | 59 | 41.57 |
| `--corner tt --samples 0` | 50.40 | 10 | 53.84 |
| `--corner tt --samples 20` | 49.53 to 51.17, 4 samples above 51 | 6 to 14 | 50.96 to 56.47 |
| `--corner slow --samples 0` | 50.80 | 19 | 48.88 |
| `--corner fast --samples 0` | 50.46 | 10 | 53.36 |
| `--corner fast --samples 0 --at temp=125` | 50.94 | 9 | 54.68 |

It reaches 50% at the cold crossing but fails duty_high on the mismatch run and has less margin at every other corner, so the corrector was left as drawn. Closing the crossing needs a smaller spread of balance codes, which means a smaller duty error from the buffer at -40 °C, or a trim whose step stays near 0.4% over a wider range than six binary-weighted bits in a starved stage give.

## Failures met

- Cause: the first corrector had two starved stages and a split at fanout 2 to 3 into an sg13g2_inv_4 and 20 fF. At the slow corner it stopped toggling above code 40, and the sum of the duties of `out` and `outb` moved between 97 and 107% with the code. Fix: one trim stage, fanout near 1, the load above, and a trim strength set at the slow corner.
- Cause: a pass gate in the out side to match the outb side's extra inversion, or a latch of half to three quarters of the driver, put the sum of the two duties 3 to 5% below 100%. Fix: plain inverters on both sides and a latch of a quarter of the driver.
- Cause: the first mismatch run held 49.21 to 51.17% (two samples above 51%), with 0.5% of sigma from the split. Fix: twice the widths in the trim stage and the split (49.12 to 50.92% on the bench of that time). PMOS of 0.15 and 0.18 µm in the three inverters of the split lowered that sigma to 0.35 and 0.31% (16 seeds each, outside CI), but raised the slow corner's step to 0.8 and 1.0% a code, and at 0.15 µm its offset to -0.6%, so they were not kept.
- Cause: the comparator's first tail (2/2 µm) sat in triode with inputs at 0.6 V and gave 2 to 5 mV of offset at the slow corner. Fix: the wide pair in its own well and 4/1 µm tail devices.
- Cause: runs of under 2 ns read `out` up to 0.6% off while the CML buffer's bias drifted. Fix: the long first run and the presets.
- Cause: at the slow corner the chain needs 2 ns to settle from its operating point. With a 0.55 ns start the search held code 43, where the settled duty is 46.7% and the bench read 50.4%. Fix: the 2.1 ns start for slow inputs.
- Cause: with a 5 ps step at the slow corner the duties of `out` and `outb` were 0.25% off each, in opposite directions. Fix: the 2 ps step there.
- Cause: ngspice's `meas avg` read the difference of the averages of `out` and `outb` as 0.05, 6.1 and 5.2 mV over three windows of four periods on one run, where the running integral gives 1.9 to 2.2 mV. It shifted the held code by one or two. Fix: the running integral.
- Cause: windows anchored on `out`'s crossings failed where `out` did not toggle (ss, -40 °C). Fix: fixed windows of four periods, duty read only where `out` toggles, and the crossing measures listed in the bench's `may_fail`.
- Cause: the first bench took 16 s at tt, with two resets a code and a separate 1 ps run for the held duty. Fix: trim bits by `alter`, decided codes reused, and the held duty from its own search run, 13 s.
- Cause: at ss, 1.14 V and -40 °C the buffer's narrow, rounded high pulse (42.5%, 1.05 V peak) is widened into a larger error by the trim stage, and the balance lies beyond code 63. No fix was kept. The tries and the best one's bench figures are under Slow, cold crossing.
