# Phase detector and charge pump

## PFD

`pfd` is a tristate detector of two kit flip-flops (sg13g2_dfrbp_1) with D tied high. ref sets the up flop and fdiv the down flop. A sg13g2_nand2_1 of both outputs clears them through one sg13g2_dlygate4sd2_1, which adds the reset delay that keeps the detector out of its dead zone. The delay cell alone adds 209 ps at tt, 279 ps at the slow corner and 161 ps at the fast corner, and the resulting down pulse (the reset pulse seen by the pump) is 0.52, 0.71 and 0.39 ns wide.

Each output pair is buffered to the pump. The true output comes from Q through sg13g2_inv_2 and sg13g2_inv_4, and the complement from Q_N through sg13g2_inv_2, a pass gate (NMOS 1/0.13 µm, PMOS 2/0.13 µm, always on) and sg13g2_inv_4. Q_N leads Q by one inverter inside the flop, and the pass gate makes up that stage, so on the schematics with their former 4 fF wire loads up and upb (and dn and dnb) crossed within 9 ps at every corner with the pump as the load. The delay, pulse and skew figures in this section come from a stand-alone deck outside the project (schematics of pfd and cp with those wire loads, the kit's corner libraries, an ideal 20 µA into ib and the pump output held at 0.6 V). On the drawn cell the up pair crosses 36, 58 and 27 ps apart at tt, slow and fast and the down pair 9, 14 and 8 ps apart (pfd bench of the drawn cell's configuration, extracted; layout notes).

A third flop samples dn on the rising edge of ref and drives `lead`. lead is high when the divider edge arrived before the reference edge, which in lock only happens when the loop has lost its offset.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| ref | in | reference, rising edge active |
| fdiv | in | divider output, rising edge active |
| up, upb | out | up request and its complement |
| dn, dnb | out | down request and its complement |
| lead | out | dn sampled at the ref edge |

## Charge pump

`cp` sources and sinks I_cp = 5 × ib (100 µA for ib = 20 µA) and sinks a constant bleed of I_off = ib (20 µA). The 20 µA from the bias cell enters a diode (8/2 µm), and every NMOS mirror on its gate (vbn) uses the same 8 µm finger and 2 µm length.

Each direction is a source, a pair of steering switches and a cascode. The down source (40/2 µm, five fingers) feeds either the output cascode through the switch driven by dn or a dump cascode through the switch driven by dnb. The up side is the same with a 160/2 µm PMOS source (eight fingers of 20 µm, as drawn) and switches driven by upb and up. The dump cascodes have the gate bias and size of the output cascodes, so the source drain stays where it was when the current is steered away. Both sources therefore conduct all the time, and no node swings when a pulse starts.

Replica feedback sets the up current. A replica branch of full-size devices, with its switches held on, meets at node `rep`. An amplifier compares `rep` with `out` and drives the gate of both PMOS sources (vbp) until the replica's up and down currents are equal at the output voltage. The main branches see the same gate and drain voltages as the replica, so I_up = I_dn even where the sources and cascodes leave saturation. The amplifier has an NMOS and a PMOS input pair (8/1 µm and 16/1 µm, 10 µA tails) whose outputs are summed at vbp, so it works from 0.3 to 0.9 V of output. A 0.94 pF capacitor (25 × 25 µm) from vbp to rep splits the poles of the replica loop; it was 0.49 pF until the cell was drawn (Failures met).

The cascode gates come from weak diodes fed with 20 µA: vcn is 0.74 V and vcp 0.18 V at tt (0.86 and 0.12 V at the slow corner, 0.66 and 0.32 V at the fast corner). The low vcp leaves the up cascode in triode near 0.9 V, which is where the slow corner has only about 0.24 V for source, switch and cascode. The replica loop absorbs that.

The bleed is an 8/2 µm mirror of the diode under a 4/0.3 µm cascode on vcn. It stays in saturation down to 0.3 V at every corner (the current at 0.3 V is within 3.7% of that at 0.6 V).

en low opens the gate line of vbn, pulls it to vss and pulls vbp to vdd, so neither source nor the bleed conducts (below 20 nA at tt). bleed_en low does the same to the bleed gate alone. The bleed needs en high as well.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| up, upb | in | up request and complement from the PFD |
| dn, dnb | in | down request and complement from the PFD |
| out | inout | to the loop filter |
| ib | in | 20 µA from the bias cell into the pump's diode |
| en | in | high enables the pump and the bleed |
| bleed_en | in | high enables the bleed |

Junction areas are left at 0 in both schematics, so the kit models compute them from w and ng.

## Combined cell

The PFD and the pump are drawn as one layout cell, `pfd_cp` (`cells/pfd_cp.sch`). It holds one instance of each, `xpfd` and `xcp`, joined by up, upb, dn and dnb, and it is the block that LVS compares and that every bench simulates. Every deck places it as `xpc`. The symbols `cells/pfd.sym` and `cells/cp.sym` have the pin order of their schematics, and the Makefile adds `cells/` to xschem's library path so that the hierarchy is netlisted into `build/netlist/pfd_cp.spice`, which holds `pfd_cp`, `pfd` and `cp`.

The estimated wire loads of both schematics were removed with the combined cell: 1.6 × 1.6 µm cap_cmim (3.8 fF) on each of up, upb, dn and dnb, and 4 × 4 µm (24 fF) on the pump output. The extracted layout carries the real loads.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| ref | in | reference, rising edge active |
| fdiv | in | divider output, rising edge active |
| lead | out | dn sampled at the ref edge |
| out | inout | to the loop filter |
| ib | in | 20 µA from the bias cell into the pump's diode |
| en | in | high enables the pump and the bleed |
| bleed_en | in | high enables the bleed |

## Benches

`benches/mismatch.sp` holds ref and fdiv low, feeds ib from the bias cell and sets the pump's state in the PFD flops: the up flop alone, the down flop alone, or both clear with the bleed on. The slave latch of each flop is held by `.ic` through the operating point of a short transient, and each output level from 0.3 to 0.9 V in 50 mV steps is the operating point of its own transient, at which the current is read. The deck stops with an error when up and dn at an operating point, or after the latches have run free for 1 ns at the last level, are not those of the state meant. updn_pct is the worst |I_up - I_dn| over the mean of the two at the same voltage. The deck also stops when up and down currents sum to less than 40 µA anywhere, because such a pump has no mismatch to measure. ioff_ua is the bleed at 0.6 V and ioff_drop_pct its loss at 0.3 V. Only the operating point of each short transient is read, so those runs last 2 ps at a 2 ps step limit. The deck takes about 13 s of CPU a run at tt under `signoff sim` against 4 to 5 s for the former DC sweeps, because every level needs its own operating point (CI notes, Attempts on the budget).

`benches/mismatch_drawn.sp` is the same deck with the cell alone, its 20 µA from an ideal source in place of the bias cell. The configuration of the drawn cell runs it as its bench `mismatch`.

`benches/pump.sp` drives ref and fdiv at 150 MHz through kit inverters from 40 ps edges into the PFD, the pump, the bias cell and `lpf`, whose output is loaded by an idle `vco_core`. Five short runs (two reference cycles each) give the net pump charge in the second cycle at lags of 0.3, 0.8, 1.3, 1.8 and 2.5 ns. The zero of that charge is found between the bracketing points and refined by one more run. The locked run starts the filter at 0.6 V and lasts 12 cycles, and the last four give the ripple. The linear drift of vctrl over those cycles is removed before the 150 MHz component (tone_mv) and the peak-to-peak ripple are taken. The pump half and the oscillator half of the deck share only vdd, and each run holds only the half it needs (`.if` on the parameter `oscillator`, which `alterparam` and `reset` evaluate again). The oscillator, fed from its own bias cell behind 500 Ω and 2 pF, gives K_vco in the band that holds N f_ref = 27.0214 × 150 MHz = 4.0532 GHz at the corner, which is the band the loop locks in. The bench runs bands 0 and 15 at 0.6 V and picks the band from 1/f², which is close to linear in the band code (eight periods after 2 ns). It then runs that band at 0.5 and 0.7 V and puts the target's control voltage on the secant between them. A target outside 0.45 to 0.75 V moves the search to the neighbouring band, at most three times, as the loop bench's oscillator fit does. K_vco comes from two runs at the target's control voltage ±0.1 V (16 periods after 2 ns). The spur is 20 log10(K_vco V1 / (2 f_ref)). The bench prints the band and the target's control voltage (band, vtarget_v). offset_ns is the lag between the ref and fdiv edges at the PFD inputs in the locked run. The charge against lag is written to `charge.txt` in the run folder for the model.

## Results

Schematics of pfd, cp, bias, lpf and the oscillator. The mismatch rows are from `signoff sim signoff/achillea.toml mismatch`. The pump rows are from `signoff sim signoff/achillea.toml pump --corner C --out build/work/f1/pump_C` with the filter's present values (41 units of C1, C2 = 1.0 pF, R3 = 9.0 kΩ, C3 = 0.25 pF). The first filter (40 units, C2 = C3 = 1.5 pF, R3 = 4.72 kΩ) gave the figures in brackets, from a configuration outside the tree that added the same `benches/pump.sp` as bench pump_new (runs in build/work/cpu_pump/runs/pump_new_C). The bench reads the oscillator at 5 ps steps without extrapolation. The bands are those that the logic's search keeps at every corner. The loop bench locks in the same bands at tt and fast. At slow the loop's fit, which extrapolates from two step limits, takes band 11 at 0.750 V, where the gain is lower, while this bench takes band 12, the band that the IP uses, at the control voltage of its 5 ps reading.

| figure | tt | slow | fast |
|---|---|---|---|
| mismatch.updn_pct (%) | 0.23 | 0.35 | 0.50 |
| mismatch.iup_ua | 99.0 | 85.7 | 115.4 |
| mismatch.idn_ua | 99.0 | 85.8 | 115.4 |
| mismatch.ioff_ua | 19.8 | 17.1 | 23.0 |
| mismatch.ioff_drop_pct | 2.0 | 3.7 | 1.3 |
| pump.ref_spur_dbc | -56.7 (-61.3) | -57.8 (-63.1) | -54.4 (-58.4) |
| pump.band (band that holds 4.0532 GHz) | 8 | 12 | 5 |
| pump.vtarget_v (its control voltage) | 0.692 | 0.465 | 0.539 |
| pump.kvco_mhz_v (in that band, ±0.1 V) | 119.7 | 143.4 | 113.0 |
| pump.ripple_mv (peak to peak) | 8.5 (4.8) | 5.9 (3.1) | 12.3 (7.6) |
| pump.tone_mv | 3.67 (2.15) | 2.71 (1.46) | 5.04 (3.18) |
| pump.offset_ns | 1.313 (1.319) | 1.342 (1.343) | 1.312 (1.320) |
| pump bench CPU time (min, one thread, loaded machine) | 2.3 (3.5) | 1.8 (3.3) | 2.3 (4.1) |

The 20 mismatch samples at tt give updn_pct from 0.09 to 1.73%. Without samples (`signoff sim -j 1 signoff/achillea.toml mismatch --corner C --samples 0 --out build/work/corners/mismatch_C`) the mismatch bench gives 0.23, 0.35 and 0.50% again and takes 4 to 5 s of CPU a corner.

The reference spur rose by 4.0 to 5.3 dB with the filter's present values, because the smaller C2 and C3 hold `in` and `vctrl` less firmly against each pump pulse (filter notes, Phase margin), and it keeps at least 12.4 dB to the ref_spur row.

Net pump charge in the second cycle against the source lag (fC), from the same pump runs, with the first filter in brackets:

| lag (ns) | tt | slow | fast |
|---|---|---|---|
| 0.3 | -100.6 (-101.5) | -83.6 (-85.7) | -121.3 (-121.3) |
| 0.8 | -52.1 (-52.6) | -43.9 (-45.0) | -63.6 (-63.4) |
| 1.3 | -1.8 (-2.4) | -3.8 (-4.0) | -2.0 (-2.8) |
| 1.8 | 49.3 (49.0) | 36.4 (37.5) | 62.4 (60.4) |
| 2.5 | 121.0 (122.1) | 94.2 (97.2) | 153.6 (151.8) |

At the crossings, each run once: `signoff sim signoff/achillea.toml BENCH --corner slow --at temp=-40` and `--corner fast --at vdd=1.14 --at temp=125`, and for the passive crossings a configuration outside the tree that includes `signoff/achillea.toml` and adds the corners ss_bcs (ss, 1.14 V, 125 °C, bcs passives) and ff_wcs (ff, 1.26 V, -40 °C, wcs passives). Runs in build/work/corners/BENCH_CROSSING. The mismatch bench ran without samples (`--samples 0`) except at ss, 1.14 V, -40 °C, where its 20 samples also ran.

| figure | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C | ss_bcs | ff_wcs |
|---|---|---|---|---|
| mismatch.updn_pct (%) | 0.03 (samples 0.03 to 1.94) | 1.26 | 0.82 | 0.43 |

The earlier pump bench at ff, 1.14 V, 125 °C, with K_vco from band 8 and before the PFD pass gates were widened, gave -57.6 dBc with K_vco = 138.5 MHz/V and 1.363 ns of offset.

Not run: the pump bench with mismatch samples and the pump bench with its band search at the four crossings. The figures of this section are from the schematics; the drawn cell's are in the layout notes and the README.

### Combined cell without wire loads

The tables above come from the separate pfd and cp schematics with their wire loads. The combined cell without them gave the figures below (schematic). The mismatch rows are from `signoff sim signoff/achillea.toml mismatch --corner C --samples 0`, the 20 samples from the same command at tt without `--samples`, and the pump rows from `signoff sim signoff/achillea.toml pump --corner tt`. The mismatch_drawn rows come from a deck for the drawn cell alone, with an ideal 20 µA into ib, run by hand on the schematic netlist of `pfd_cp` with the kit's corner libraries. That deck was replaced before the layout landed: the drawn cell's configuration now runs benches/mismatch.sp with the bias cell's schematic feeding ib (Design review, Review of the drawn PFD and pump, row X6).

| figure | tt | slow | fast |
|---|---|---|---|
| mismatch.updn_pct (%) | 0.228 | 0.354 | 0.506 |
| mismatch.iup_ua | 99.04 | 85.72 | 115.44 |
| mismatch.idn_ua | 99.03 | 85.78 | 115.42 |
| mismatch.ioff_ua | 19.75 | 17.15 | 23.00 |
| mismatch.ioff_drop_pct | 2.03 | 3.70 | 1.28 |
| mismatch_drawn.updn_pct (%) | 0.230 | 0.676 | 0.444 |
| mismatch_drawn.iup_ua, idn_ua | 97.94, 97.94 | 100.07, 100.14 | 96.27, 96.26 |
| mismatch_drawn.ioff_ua, ioff_drop_pct | 19.53, 2.00 | 20.06, 4.20 | 19.16, 1.04 |
| pump.ref_spur_dbc | -56.5 | | |
| pump.ripple_mv, tone_mv | 8.64, 3.74 | | |
| pump.offset_ns | 1.313 | | |

The 20 mismatch samples at tt give updn_pct from 0.12 to 2.69% (sample 15), against 0.09 to 1.73% before. They are other draws: the PFD's devices now come before the pump's in the netlist, and with the same seed the former deck and cells give 0.57%. The drawn-block deck fed an ideal 20 µA at every corner, so its currents stayed near 96 to 100 µA, where the bias cell's current moves those of the mismatch deck from 86 to 115 µA. The tone rose by 2% and the spur by 0.2 dB without the 24 fF on the pump output.

### Bench run time

Device evaluation sets the bench's CPU time, at 4 to 6 ms a Newton iteration for the whole deck. A copy of the earlier deck with `rusage` after every analysis (build/work/cpu_pump/exp/pump0, tt) took 646 s of CPU in 13 runs:

| runs | Newton iterations | share |
|---|---|---|
| five lag runs and the refining run | 33 100, of which 10 700 in operating points | 26% |
| locked run, 12 cycles | 20 700 | 16% |
| six oscillator runs | 75 500 | 58% |

Two things set that cost. Every run evaluated both halves of the deck, although the oscillator was off in the pump runs and the pump idled in the oscillator runs. The oscillator runs take steps of 1.3 to 2.3 ps at reltol = 1e-4, so they paid for the PFD, pump, filter and bias at every step. And each operating point of the pump half took about 1 780 iterations, because dynamic and true gmin stepping both failed before source stepping found it. Each run now holds only its own half, and `.options gminsteps=0` sends the operating point to source stepping after the direct attempt (about 190 iterations, and node voltages equal to eight digits in an operating point run of the earlier deck, build/work/cpu_pump/exp/op). The step limits, reltol and every run of the bench are as before.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ref_spur_dbc | -61.338 | -61.336 | -63.127 | -63.116 | -58.456 | -58.443 |
| kvco_mhz_v | 119.70 | 119.72 | 143.17 | 143.37 | 112.84 | 112.96 |
| ripple_mv | 4.823 | 4.821 | 3.135 | 3.135 | 7.569 | 7.575 |
| tone_mv | 2.1485 | 2.1487 | 1.4620 | 1.4618 | 3.1760 | 3.1771 |
| offset_ns | 1.3186 | 1.3188 | 1.3427 | 1.3426 | 1.3191 | 1.3195 |
| vctrl_v | 0.59854 | 0.59858 | 0.59981 | 0.59979 | 0.59781 | 0.59787 |
| band | 8 | 8 | 12 | 12 | 5 | 5 |
| vtarget_v | 0.69167 | 0.69160 | 0.46459 | 0.46471 | 0.53867 | 0.53887 |
| CPU time (s) | 646 | 212 | 425 | 197 | 637 | 244 |

The runs before are the copy with `rusage` at tt and build/work/corners/pump_C at slow and fast (the same cells and deck). With the gmin option alone (build/work/cpu_pump/runs/pump_gmin_tt) every figure at tt was equal to its last printed digit and the bench took 599 s. Leaving each half out moves the steps that ngspice takes in the other, so K_vco moves by up to 0.14%, the charge points by up to 0.06 fC and the spur by up to 0.013 dB, which is far inside the ref_spur row.

`signoff sim signoff/achillea.toml pump --corner tt --out build/work/cpu_pump/final/pump_tt` gave the same figures as the tt run after, in 234 s of CPU.

## Failures met

- Cause: on the extracted cell, with the wiring of vbp (165 fF) and rep (68 fF) and the 0.49 pF compensation, the filter impedance that the model bench fits showed a bump near 30 MHz at tt, and the fit missed its 10% tolerance (10.8%, against 5.7% on the schematic). A larger compensation capacitor removes the bump, so it is taken as the replica loop's peaking. Fix: 0.94 pF, which gave 2.5% on the same deck with only the capacitor changed (1.35 pF gave 1.7%).

- Cause: with the PFD in the mismatch deck, a `.nodeset` on the slave latches of its flops had no effect. A node set is kept only while Newton's first attempt runs, and the operating point of the pump with its bias needs gmin or source stepping, which both flops came out of clear. Fix: each level is the operating point of a transient, during which `.ic` holds the latches through every stepping method, and the deck checks up and dn at that point and after 1 ns of free running.
- Cause: the first pump switched each source on its own drain. While off, the drain of the PMOS source rose to vdd, and on every up pulse its charge went to the output, about 100 fC a cycle. The zero of the net charge fell to a lag of 0.38 ns instead of 1.33 ns, which would have removed the offset. Fix: each source is steered between the output cascode and a dump cascode of the same bias, so the source drains stay put.
- Cause: the pump diode was one 8 µm finger and the down source 40 µm in eight 5 µm fingers, so the narrow-width effect gave 88 µA instead of 100 µA. Fix: every mirror on vbn uses 8 µm fingers and the same 2 µm length.
- Cause: with 20/1 µm and 80/1 µm sources, the worst of 20 mismatch samples was 3.3%. Fix: 40/2 µm and 160/2 µm sources, which bring it to 1.7%.
- Cause: the oscillator in the pump bench stopped with "timestep too small" on its control node at the fast corner, and the default tolerance also moved the charge figures by several fC. Fix: the pump deck runs with reltol = 1e-4.
- Cause: vectors that the deck made with `let` during one analysis were gone once the next analysis started. Fix: every value that outlives an analysis is kept in a vector made before the first one.
- Cause: the mismatch deck first stopped whenever either current fell below 50 µA, so a pump with a broken replica loop gave no figure instead of a failing one. Fix: it stops only when up and down together carry less than 40 µA.
- Cause: Q_N leads Q by one inverter inside the kit flop, and with a 0.5/1 µm pass gate the complement outputs lagged by 20 ps at tt and 32 ps at the slow corner. Fix: a 1/2 µm pass gate, which leaves at most 9 ps.

## Fault

`tests/faults/cp_replica_pair_swapped.patch` swaps the gates of the amplifier's PMOS input pair in the schematic and in the layout script alike, so that half of the amplifier feeds back with the wrong sign. Since the cell is drawn, a slip in the schematic alone would change only the LVS reference and not the extracted netlist that the benches simulate. Applied to a copy of the schematics before the cell was drawn, the mismatch bench gave updn_pct = 200% at tt, 137% at the slow corner and 200% at the fast corner, against 0.23 to 0.50% without it. With the slip in the layout script too, on the extracted cell, the fault run of `signoff run signoff/achillea.toml --only faults` gave 197.9 to 200% at the three corners.
