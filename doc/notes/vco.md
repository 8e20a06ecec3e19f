# Oscillator notes

## Design

The tank is the coil model in `spice/coil.spice` (1.01 nH differential and Q = 10 at 4 GHz, read from an AC run of the model alone) with the centre tap on vdd. `vco_core` holds the NMOS cross-coupled pair (80 µm, 0.13 µm), a 400 µm by 0.5 µm tail mirrored 1:50 from ib_vco through a 21 kΩ, 0.6 pF gate filter, two MOS varactors (sg13_lv_nmos, rfmode=1, 116 µm each, gate on the tank, source and drain on vctrl) and a 0.90 pF fixed capacitor across the tank that centres the bands. `spice/vco.spice` adds 15 `bank_unit` cells in binary groups of 1, 2, 4 and 8 behind sg13g2_nor2_1 gates of the band bit and `pd`, so band 0 has every capacitor in and is the lowest frequency. A unit that is in draws about 46 µA at 1.2 V through its two plate resistors to the tank, so the oscillator's supply current carries 46 µA for each unit in (322 µA at band 8), and `pd` takes every unit out. Benches tie `pd` to ground. A deck that uses `spice/vco.spice` must also include `spice/coil.spice`.

A bank unit is a 68 fF cap_cmim on each side with a 20 µm switch between the bottom plates and two small pull-downs, all gated by en. Two 52 kΩ rppd resistors tie the bottom plates to the tank nodes. While en is low they hold the plates at vdd, so the tank swing cannot forward-bias the switch junctions. The unit has no vdd pin, which is why the tank nodes supply that bias.

`cml_buf` is an NMOS pair (8 µm) with 400 Ω rppd loads and a 1.5 mA tail mirrored 1:30 from its ib. Its inputs sit at the tank's DC level of vdd.

Junction areas are left at 0 in every schematic, so the kit models compute them from w and ng. Estimated wire loads are small cap_cmim devices labelled as such (40 fF on each tank node, 5 fF on each buffer output, 2 fF on each bank bottom plate).

The varactors load vctrl as before the last resizing (m = 58), so the filter's allowance for the oscillator input still holds. The coil's substrate network returns to node 0, because its port list has no vss.

## Bench

`benches/vco.sp` feeds the oscillator from the bias cell, drives vctrl through 500 Ω with 2 pF to ground, and loads each of two buffers with 15 fF per side. A 5 mA, 100 ps current kick across the tank starts it. Each run lasts 5 ns at a 5 ps step, and the frequency is taken over 8 periods after 2 ns. A run in which the tank amplitude falls between 2 to 3 ns and 4 to 5 ns, or any measure fails, stops the deck with an error. The bench sweeps 16 bands at 0.3, 0.6 and 0.9 V and band 8 at 0.55 and 0.65 V, and writes `vco_tuning.txt` in its run folder. `scripts/plot_tuning.py` turns that table into `doc/plots/tuning_tt.png`.

Trap reads an LC oscillator's frequency low by about (ωh)²/12, which is 3 to 6 MHz here at the 5 ps step. The bench therefore repeats eight runs at 2.5 ps (bands 0, 8 and 15 at 0.3 and 0.9 V, and band 8 at 0.55 and 0.65 V) and extrapolates each to f(2.5 ps) + (f(2.5 ps) − f(5 ps))/3. fmin_ghz, fmax_ghz and kvco_mhz_v come from extrapolated runs. For overlap_mhz the other bands at 0.3 and 0.9 V take their correction from a quadratic in the band code through bands 0, 8 and 15. The correction is larger at 0.3 V (3.9 to 5.8 MHz) than at 0.9 V (2.6 to 4.0 MHz), so it narrows the overlap by about 1.5 to 2 MHz. In a tt run that repeated every band pair of the overlap at 2.5 ps (build/work/vco/vco_tt_allpairs_run.log), the correction of bands 1 to 11 lay within 0.09 MHz of a straight line through bands 0 and 8. `vco_tuning.txt` and the tuning plot keep the 5 ps readings.

The bench's CPU time is set by its 50 runs at 5 ps. In a copy of the tt deck with `rusage` after every run (build/work/cpu_pump/exp/vco0, the first 20 runs), a run took 1 032 to 1 566 time points at 3.2 Newton iterations a point, and its operating point converged directly in about 270 iterations (6% of the run). The 5 ps limit binds over most of each run and is the 50 steps a period that the frequency needs. Every run is needed by a row or by the tuning plot, and the last nanosecond holds the windows of the swing and supply figures, so the 50 runs were left as they were, and the 2.5 ps runs were limited to the eight that the extrapolation needs.

The band-hold bench's earlier deck timed the same oscillator after 7 ns instead of 2 ns. In its runs at tt, with the supply and temperature of its two conditions, the frequency after 2 ns was 0.25 to 1.5 MHz above that after 7 ns at control voltages from 0.51 to 0.83 V, and within 0.05 MHz at 0.35 V (build/work/cpu_pump/runs/bh_old_tt). In one such run (hot_high, band 8 at 0.68 V, build/work/cpu_pump/probe) vctrl stood 3.4 mV above its source just after the kick and settled 0.4 mV below it over about 4 ns, and the amplitude rose by 2% between 2 and 5 ns. The figures of this bench therefore read up to about 1.5 MHz above the later frequency where the control voltage is high, which is small against the margins of its rows.

| figure | meaning |
|---|---|
| fmin_ghz | band 0 at 0.3 V |
| fmax_ghz | band 15 at 0.9 V |
| overlap_mhz | least f(b, 0.9 V) - f(b+1, 0.3 V) |
| kvco_mhz_v | band 8, 0.55 to 0.65 V |
| tail_ma | oscillator supply current at band 15, where no bank bias current flows |
| swing_v | least differential peak amplitude over the sweep |
| buffer_swing_v | least differential peak at the divider buffer output |

## Results

Schematic, `signoff sim signoff/achillea.toml vco --corner CORNER --out build/work/vco/vco_CORNER`, with the extrapolated frequencies. The 5 ps readings of the same runs, which are what the bench gave before the 2.5 ps runs were added, are in brackets.

| figure | tt | slow | fast |
|---|---|---|---|
| fmin_ghz (row: at most 3.95) | 3.755 (3.751) | 3.613 (3.609) | 3.885 (3.880) |
| fmax_ghz (row: at least 4.15) | 4.347 (4.343) | 4.235 (4.231) | 4.453 (4.450) |
| overlap_mhz (row: at least 20) | 30.0 (32.3) | 26.6 (26.6) | 30.6 (32.7) |
| kvco_mhz_v | 121.6 (124.0) | 138.0 (142.7) | 112.5 (116.3) |
| tail_ma | 5.75 | 4.66 | 6.83 |
| swing_v | 0.77 | 0.50 | 1.01 |
| buffer_swing_v | 0.59 | 0.46 | 0.66 |
| CPU time (min) | 4.5 | 3.9 | 4.8 |

The CPU time is user plus system time of `signoff sim` on a shared machine (load average about 8). The deck as it was before, with the 50 runs at 5 ps alone, took 3.1 min at tt on the same machine at the same time (build/work/vco/old_tt, run by hand on the tt deck that signoff wrote), so the eight 2.5 ps runs add about 45%. The 5 ps gain overstates the extrapolated one by 2 to 3%, because the correction grows towards low control voltage.

The crossings, each run once with the whole deck before the 2.5 ps runs were added, so their frequencies are 5 ps readings (`signoff sim signoff/achillea.toml vco --corner slow --at temp=-40` and `--corner fast --at vdd=1.14 --at temp=125`). `--at` sets the supply and temperature but not the passive corners, so the two passive crossings use a configuration outside the tree that includes `signoff/achillea.toml` and adds the corners ss_bcs (ss, 1.14 V, 125 °C, bcs passives) and ff_wcs (ff, 1.26 V, -40 °C, wcs passives), run with `--corner ss_bcs` and `--corner ff_wcs`. Runs in build/work/corners/vco_CROSSING.

| figure | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C | ss_bcs | ff_wcs |
|---|---|---|---|---|
| fmin_ghz (row: at most 3.95) | 3.615 | 3.892 | 3.926 | 3.593 |
| fmax_ghz (row: at least 4.15) | 4.237 | 4.470 | 4.520 | 4.177 |
| overlap_mhz (row: at least 20) | 27.3 | 37.7 | 34.8 | 26.7 |
| kvco_mhz_v | 134.9 | 138.3 | 129.1 | 120.4 |
| tail_ma | 4.99 | 5.78 | 5.54 | 5.90 |
| swing_v | 0.58 | 0.79 | 0.79 | 0.74 |
| buffer_swing_v | 0.54 | 0.54 | 0.54 | 0.63 |
| CPU time (min, loaded machine) | 5.8 | 5.1 | 5.2 | 5.4 |

Every row holds at the four crossings. The narrowest margins are fmin_ghz at ss_bcs (24 MHz under 3.95 GHz) and fmax_ghz at ff_wcs (27 MHz over 4.15 GHz), both set by the passive corner of the bank and fixed capacitors. At the three corners above the extrapolation raised fmin_ghz by 3.9 to 4.6 MHz and fmax_ghz by 3.2 to 3.8 MHz and narrowed the overlap by up to 2.3 MHz, so at ss_bcs about 20 MHz of margin would be left and at ff_wcs about 30 MHz. The crossings were not run again.

## Gain at the lock point

K_vco depends on the tank amplitude, because the varactor's C-V step is about as wide as the swing. The bias cell makes ib_vco proportional to vdd/R (85.6, 101 and 119 µA at slow, tt and fast), so the tail current and the amplitude follow it. Band 8, local gain scaled by (4.053 GHz / f)^3 to the frequency of the loop rows, from bench runs before the last bank resizing (62 fF units), which did not touch the varactors:

| corner | amplitude (V) | 0.45 to 0.6 V | 0.6 to 0.75 V |
|---|---|---|---|
| tt | 0.94 | 124 | 124 |
| slow | 0.69 | 157 | 141 |
| fast | 1.15 | 107 | 108 |

At slow the gain exceeds the 140 MHz/V budget, and at fast it sits near the 110 MHz/V floor. The pump current times R1 moves the other way by -5% and +5%, which narrows the spread of the loop gain only a little.

An amplitude loop was tried in place of the fixed mirror. Two source followers on the tank charge a hold capacitor, a divider of that level is compared with a follower replica biased at vdd, and an NMOS pair steers part of ib_vco away from the tail diode. With a 1:85 tail, the amplitude settled at 0.9 to 1.13 V over the three corners, and the scaled gain at band 8 came within ±6% of its mean. It was not kept, for three reasons. The loop needs about 6 ns to settle, which doubles the bench time. Its start-up overshoot (1.5 V at fast) stalls ngspice's step control on the rfmode=1 varactors unless xmu is lowered to 0.49. At fast, band 8 at 0.45 V also settled into a second state at 3.87 GHz with 0.94 V and the tail at its limit, and the cause was not found.

## Supply

The filter's capacitors return to vdd, so a supply change leaves the varactor voltage in place (filter notes, Supply reference). What is left of the pushing comes from the tail. ib_vco is vdd/(3R), and at the lock band at tt a supply moved together with the control read -50 MHz/V in static runs, against -0.3 MHz/V with ib_vco from an ideal source (both by hand on the schematics, build/work/try/tt). The gate filter of 21 kΩ and 0.6 pF has its pole at 12.6 MHz, so that pushing reaches 1 and 10 MHz almost whole, and the tail's gate-drain capacitance, whose drain follows vdd, adds to it above the pole.

A gate filter with its pole near 150 kHz was built and taken back. R1 was 105 kΩ, the gate kept its 0.6 pF, and 10 pF of cap_cmim (81.6 × 81.6 µm) sat behind about 1 kΩ (rppd 2 × 8 µm), so that the gate's network at the tank's second harmonic stayed as it was. At 1 and 10 MHz the gate's ripple was 18 and 23% of its value at low frequency (small-signal run, tt), against about 95% with the present filter, and the model bench (`MODEL_WORKERS=1 signoff sim signoff/achillea.toml model --corner C`, build/work/tail_variant/model/C) gave:

| figure | tt | slow | fast |
|---|---|---|---|
| model.supply_static_mhz_v | -43.33 | -8.40 | -38.98 |
| model.supply_pushing_1mhz_mhz_v, 10 MHz | 8.37, 29.53 | 4.49, 22.42 | 10.17, 26.88 |
| model.supply_spur_1mhz_dbc, 10 MHz | -47.2, -56.3 | -52.4, -58.7 | -45.0, -57.1 |
| model.bw_mhz, model.pm_deg, model.jitter_ps | 1.484, 58.76, 1.341 | 1.360, 60.34, 1.433 | 1.441, 55.64, 1.187 |
| fit_vlock_v | 0.6612 | 0.7417 | 0.4974 |

The oscillator read 3.2 MHz higher at 3 to 6 ns at the same control (static runs, tt), because the start of the oscillation kicks the tail gate through the gate-drain capacitance and the 10 pF took the kick from 10 mV to 3 to 4.5 mV. The former gate comes back with a time constant of about 42 ns: in a 60 ns run (build/work/try/tt/long_old) the frequency rose from 4048.1 MHz at 3 ns to 4051.1 MHz at 50 ns, 0.51 MHz for each mV of the gate. Every bench reads the oscillator within 6 ns of its start, so the present benches read it about 5 MHz below its settled frequency, and the filter that was tried would have read it about 2 MHz below. The lock voltage of the loop's fit fell by 25 mV at tt, to 0.6612 V, and at that voltage the transistor deck of the loop bench (benches/loop_lock.sp) found no operating point. Dynamic gmin stepping and source stepping failed and the transient operating point ran 19 CPU minutes without an end. A 20 ps copy of the probe's deck (build/work/opdiag) found its operating point by source stepping in 9 s at 0.655, 0.680 and 0.686 V and failed at 0.6612, 0.665 and 0.670 V, with the present cells and with the filter and core of e53111c alike, and itl1, srcsteps, gminsteps or itl6 did not help. The filter was taken back because the loop rows could not be run with it. It can come back once that deck finds its operating point at any control voltage.

## Failures met

- Cause: the tuning figures were read with trap at a 5 ps limit, about 50 steps a period, which reads the frequency low by (ωh)²/12 (3 to 6 MHz) and the gain about 3% high. The loop's oscillator fit, which another run at finer steps is compared with, had the same error. Fix: eight runs repeated at 2.5 ps and extrapolated (see Bench).

- Cause: starting the tank with `.ic` on outp and outn made ngspice stop with "timestep too small" at vctrl whenever the rfmode=1 varactors were used. Fix: the bench starts the tank with a current kick and no `.ic`.
- Cause: the first core (24 µm pair, 200 µm tail) did not oscillate at slow in band 0. The tail sat in triode at 0.28 V and the pair gave 10 mS. Fix: an 80 µm pair and a 400 µm tail, which give 18.5 mS and a 0.44 V tail node at slow.
- Cause: the coil's second winding was written against the dot convention, which gave 0.5 nH instead of 1 nH differential. Fix: both windings are now written from p through ct to n.
- Cause: the first sizing tuned 3.92 to 4.80 GHz with 215 MHz/V. Fix: smaller bank units, fewer varactor fingers and a larger fixed capacitor.
- Cause: `wrdata` with `wr_singlescale` refused vectors that had no common scale. Fix: the table is copied into a new plot whose scale is the run index.
- Cause: the rfmode=1 varactors pump the vctrl node by up to 0.1 V while the amplitude settles, which a 5 kΩ feed cannot restore within the 5 ns run. Fix: the bench feed is 500 Ω, so the node settles in about 1 ns.
- Cause: with 62 fF bank units, ff at 1.26 V and -40 °C with wcs passives reached only 4.140 GHz in band 15 at 0.9 V. Fix: 68 fF units and a slightly smaller fixed capacitor, which give 4.177 GHz there and 3.926 GHz for band 0 at ss with bcs passives.
- Cause: a 10 pF capacitor directly on the tail gate, which held the gate against the supply ripple, also held it at the tank's second harmonic, and the oscillator read 10 MHz higher at the same control at 3 to 6 ns (static run, tt). Fix: the gate kept its 0.6 pF and took the 10 pF through about 1 kΩ, which read 3.2 MHz higher, all of it from the smaller start-up kick (see Supply). That filter was taken back as well, for the loop deck's operating point.

## Not run

- The divider's CML 2/3 cell and the output CML-to-CMOS stage as buffer loads. The bench uses 15 fF per side.
- The buffer at 4.6 GHz. The oscillator reaches 4.45 GHz at fast, and the buffer swing at slow is 0.46 V differential peak at up to 4.23 GHz.
- Mismatch, phase noise and the impulse sensitivity.
- The band search landing. The bank step is 30 MHz at the bottom of the range and about 40 MHz at the top at tt, so half a step plus the 4 MHz count resolution is about 0.16 V of control at the local gain.
