# Band hold

## Design

The varactors have their gates on the tank, which sits at vdd through the coil centre tap, and their source and drain on vctrl. A band chosen at one supply and temperature therefore needs a different control voltage at another, and the band is never changed while the loop is locked. The filter is preset to `vmid` during the band search, and `vmid` is meant to follow vdd minus an NMOS threshold so that the band chosen at any condition still locks inside the pump's 0.3 to 0.9 V range after the supply and temperature move.

The band-hold bench checks this at the corner's process for the two crossings of the supply and temperature extremes.

| condition | supply (V) | temperature (°C) |
|---|---|---|
| hot_high | 1.26 | 125 |
| cold_low | 1.14 | -40 |

For each target (3.95, 4.05 and 4.15 GHz) and each order (calibrate at hot_high and hold at cold_low, then the reverse), the bench:

1. reads `vmid` of the bias cell from an operating point at the calibration condition,
2. runs the 4-bit binary search of the sequencer at vctrl = vmid, counts the neighbour of its result, and keeps the band nearer the target,
3. finds the control voltage at which that band gives the target at the other condition, from three runs (a first guess, one step at 120 MHz/V and a secant step) and a linear interpolation between the two points nearest the target.

The figures are the least and greatest of the six control voltages from step 3.

| figure | row | limit |
|---|---|---|
| band_hold.vctrl_min_v | band_hold_low | at least 0.3 V |
| band_hold.vctrl_max_v | band_hold_high | at most 0.9 V |

## Bench

`benches/band_hold.py` is a command bench. It writes one deck a run from the template `benches/band_hold.sp`, with the header and cells from signoff and the supply, temperature, band and control voltage filled in. The circuit is the one of the oscillator tuning bench: bias cell, `spice/vco.spice`, vctrl driven through 500 Ω with 2 pF, two `cml_buf` loads of 15 fF a side and a 5 mA, 100 ps start-up kick. The supply source uses its own parameter, and the temperature is set with `option temp` in the control block, so the corner's header only supplies the process. Each run lasts 8 ns at a 5 ps step, and eight periods after 5 ns are timed. A run reads `vmid` from the first point of its transient, whose operating point is the one `op` gives, and the bench stops if that differs by more than 1 mV from the calibration run. A run whose zero crossings are missing after one retry at reltol = 1e-4, or whose amplitude between 7 and 8 ns is below 0.8 of that between 4 and 5 ns, stops the bench with a non-zero exit. So does a required control voltage outside 0.05 to 1.15 V, which the bench does not extrapolate to. Results are cached by condition, band and control voltage, which gives 34 to 36 runs and 6 to 6.5 minutes of CPU a corner on one thread of a loaded machine. A control voltage that lands on the target to the printed digit is not run again and counts once in the interpolation. The run folder holds `band_hold.txt` with the band, the frequency error at vmid and the held control voltage of every case.

The band search uses exact frequencies. The sequencer's 1024-cycle count quantises them to about 4 MHz, which can move the chosen band where two bands are nearly equally far from the target.

## Results

From `signoff sim signoff/achillea.toml band_hold --corner tt` and `signoff sim -j 1 signoff/achillea.toml band_hold --corner slow,fast`, on the schematic. The oscillator netlist was the one with 58 varactor fingers a side and the resistor-fed tail gate.

| corner | vmid hot_high (V) | vmid cold_low (V) | vctrl_min_v (V) | vctrl_max_v (V) | status |
|---|---|---|---|---|---|
| tt | 0.632 | 0.567 | 0.336 | 0.893 | met |
| slow (ss) | 0.612 | 0.541 | 0.375 | 0.910 | band_hold_high missed |
| fast (ff) | 0.650 | 0.591 | 0.372 | 0.877 | met |

At every corner the oscillator needs 0.19 to 0.22 V more control at hot_high than at cold_low for the same band and frequency (from the lock point estimated with the measured gain of 113 to 129 MHz/V). `vmid` moves by only 0.059 to 0.071 V between the two conditions, so about 0.14 V of the shift is left to the held control voltage. The search also leaves the chosen band up to 18 MHz from the target at slow (about 0.15 V), and the worst case adds both. The failing case at slow is calibration at cold_low for 4.05 GHz: band 11 is 18.3 MHz below the target at vmid, and the band then needs 0.910 V at hot_high.

An earlier tt run on the previous oscillator netlist (73 varactor fingers a side and an amplitude loop) gave 0.319 and 0.976 V, so these figures must be rerun whenever the oscillator changes.

### Crossings

The bench sets its own supply and temperature and takes only the process and the passive corners from the run's corner. The supply and temperature crossings of the other blocks (ss at 1.14 V and -40 °C, ff at 1.14 V and 125 °C) therefore give the results of the slow and fast corner runs, and were not run again. The passive crossings come from a configuration outside the tree that includes `signoff/achillea.toml` and adds the corners ss_bcs (ss devices with bcs passives) and ff_wcs (ff devices with wcs passives), run once each with `signoff sim -j 1 CONFIG band_hold --corner ss_bcs` and `--corner ff_wcs` (`--out build/work/corners/band_hold_CROSSING`).

| corner | vmid hot_high (V) | vmid cold_low (V) | vctrl_min_v (V) | vctrl_max_v (V) | status | CPU time (min) |
|---|---|---|---|---|---|---|
| ss_bcs | 0.628 | 0.464 | 0.438 | 0.755 | met | 6.9 |
| ff_wcs | 0.732 | 0.559 | 0.400 | 0.929 | band_hold_high missed | 5.9 |

The miss at ff_wcs is the same case as the earlier miss at slow: calibration at cold_low for 4.05 GHz picks band 12, which is 18.3 MHz below the target at vmid (0.559 V), and the band then needs 0.929 V at hot_high. As there, the band's error at vmid adds to the shift of the control voltage between the two conditions. It is not mended. The other five cases at ff_wcs need 0.400 to 0.755 V.

### Bench run time

Every run is a transient of the oscillator, its bias cell and both buffers, and the search and the hold set their number. The runs lasted 10 ns and timed eight periods after 7 ns, a length kept from the oscillator with the amplitude loop, which needed about 6 ns to settle (oscillator notes, Gain at the lock point). With the fixed tail mirror, one run at tt (hot_high, band 8 at 0.68 V, build/work/cpu_pump/probe) timed eight periods from each of a series of start times. Its frequency was 1.1 MHz above the 7 ns value after 2 ns and within 0.05 MHz of it from 5 to 8 ns, and it still rose by about 0.05 MHz a nanosecond at 9 ns, while the tail gate of the core, behind its 21 kΩ and 0.6 pF filter, was still drifting. Each run therefore now lasts 8 ns and times eight periods after 5 ns.

In the runs before, which also timed eight periods after 5 ns, that frequency was 0.34 MHz below to 0.07 MHz above the one after 7 ns at slow, fast, ss_bcs and ff_wcs. Every case chose the same band, and the held control voltages moved by -0.3 to +2.7 mV, mostly upwards, because the frequency read at 5 ns is slightly lower:

| corner | vctrl_min_v before (V) | after (V) | vctrl_max_v before (V) | after (V) | CPU before (s) | after (s) |
|---|---|---|---|---|---|---|
| tt | 0.3528 | 0.3534 | 0.8342 | 0.8347 | 518 | 343 |
| slow | 0.3753 | 0.3750 | 0.7123 | 0.7127 | 380 | 358 |
| fast | 0.3904 | 0.3914 | 0.8768 | 0.8776 | 454 | 376 |
| ss_bcs | 0.4375 | 0.4385 | 0.7547 | 0.7555 | 470 | 388 |
| ff_wcs | 0.3998 | 0.4004 | 0.9291 | 0.9300 | 380 | 318 |

The runs are of the present netlists, through a configuration outside the tree that includes `signoff/achillea.toml` and adds ss_bcs and ff_wcs. The runs before are a copy of the earlier bench that also timed eight periods after 5 ns, or after 2 ns at tt (build/work/cpu_pump/runs/bh_old_C), and the runs after are the present bench (build/work/cpu_pump/runs/bh_new_C). CPU is the user time of `signoff sim` on a machine shared with other runs, which moves it by up to about 20% from run to run. The shift of at most 1.0 mV in either figure is small against the margins of both rows, and the miss at ff_wcs stays as it was.

`signoff sim signoff/achillea.toml band_hold --corner tt --out build/work/cpu_pump/final/band_hold_tt` gave the same figures as the tt run after, in 379 s of CPU.

## Failures met

- band_hold_high missed at slow (0.910 V). Cause: the `vmid` replica in the bias cell (w = 2 µm, l = 2 µm, about 15 µA) runs in strong inversion near its zero-temperature-coefficient point, so its gate-source voltage rises by 0.055 V from -40 to 125 °C instead of falling. `vmid` then tracks the supply but hardly the threshold. Fix in the bias cell: a replica at the varactor's own length (w = 2 µm, l = 0.13 µm) with the vmid resistor shortened from 78 µm to 45 µm. A DC run of the replica alone (tt, typical resistors) gives 0.680 V at hot_high, 0.509 V at cold_low and 0.587 V at 1.2 V and 27 °C, a 0.171 V shift against 0.065 V. The bench run once at slow on a scratch copy of the bias netlist with that change gave vmid 0.643 and 0.475 V, vctrl_min_v = 0.375 V and vctrl_max_v = 0.712 V. With the fix in the bias cell, `signoff sim -j 1 signoff/achillea.toml band_hold --corner slow` gives vctrl_min_v = 0.375 V and vctrl_max_v = 0.712 V, so both rows are met at slow. The tt and fast figures in the table above predate the fix and are rerun by CI.
- Cause: the first run of the 8 ns bench at tt stopped at cold_low for 4.05 GHz. The second hold step landed on the target to the printed digit, so the secant step asked for the same control voltage, which the cache returned, and the interpolation had two equal points. Fix: the interpolation counts each control voltage once and returns one that gives the target exactly.
- The temperature set by `option temp` was lost after `reset` in the control block, which restores the header's `.temp`. Fix: every run is a fresh deck that sets `option temp` once before its operating point and transient.
- Cause: in the CI run of d75264f the fast corner stopped at cold_low for 4.05 GHz with "no rising tuning curve". The second hold step landed 50 kHz from the target (4.05005 GHz at 0.6269 V), and the secant's third run, 0.4 mV away, read the same six digits, so the two nearest points had no slope. Fix: a run within 0.1 MHz of the target (under 1 mV of control) is taken as landed, and its control voltage is the answer.

## Not run

No mismatch samples, no quantisation of the band search counts, and no filter or cal switch between `vmid` and vctrl (the bench forces vctrl from a source). Only the two crossings of the extremes are run, not the corners' own supply and temperature. The lock point at the calibration condition is estimated from the frequency error at vmid and not simulated.
