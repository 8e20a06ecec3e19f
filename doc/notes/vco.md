# Oscillator notes

## Design

The tank is the coil model in `spice/coil.spice` (1.01 nH differential and Q = 10 at 4 GHz, read from an AC run of the model alone) with the centre tap on vdd. `vco_core` holds the NMOS cross-coupled pair (80 µm, 0.13 µm), a 400 µm by 0.5 µm tail mirrored 1:50 from ib_vco, two MOS varactors (sg13_lv_nmos, rfmode=1, 116 µm each, gate on the tank, source and drain on vctrl) and a 0.92 pF fixed capacitor across the tank that centres the bands. `spice/vco.spice` adds 15 `bank_unit` cells in binary groups of 1, 2, 4 and 8 behind sg13g2_inv_1 inverters, so band 0 has every capacitor in and is the lowest frequency.

A bank unit is a 62 fF cap_cmim on each side with a 20 µm switch between the bottom plates and two small pull-downs, all gated by en. Two 52 kΩ rppd resistors tie the bottom plates to the tank nodes. While en is low they hold the plates at vdd, so the tank swing cannot forward-bias the switch junctions. The unit has no vdd pin, which is why the tank nodes supply that bias.

`cml_buf` is an NMOS pair (8 µm) with 400 Ω rppd loads and a 1.5 mA tail mirrored 1:30 from its ib. Its inputs sit at the tank's DC level of vdd.

Junction areas are left at 0 in every schematic, so the kit models compute them from w and ng. Estimated wire loads are small cap_cmim devices labelled as such (40 fF on each tank node, 5 fF on each buffer output, 2 fF on each bank bottom plate).

## Bench

`benches/vco.sp` feeds the oscillator from the bias cell, drives vctrl through 500 Ω with 2 pF to ground, and loads each of two buffers with 15 fF per side. A 5 mA, 100 ps current kick across the tank starts it. Each run lasts 5 ns at a 5 ps step, and the frequency is taken over 8 periods after 2 ns. A run in which the tank amplitude falls between 2 to 3 ns and 4 to 5 ns, or any measure fails, stops the deck with an error. The bench sweeps 16 bands at 0.3, 0.6 and 0.9 V and band 8 at 0.55 and 0.65 V, and writes `vco_tuning.txt` in its run folder. `scripts/plot_tuning.py` turns that table into `doc/plots/tuning_tt.png`.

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

Schematic, `signoff sim signoff/achillea.toml vco --corner tt`:

| figure | tt |
|---|---|
| fmin_ghz | 3.771 |
| fmax_ghz | 4.306 |
| overlap_mhz | 35.8 |
| kvco_mhz_v | 123 |
| tail_ma | 5.76 |
| swing_v | 0.79 |
| buffer_swing_v | 0.59 |

## Failures met

- Cause: starting the tank with `.ic` on outp and outn made ngspice stop with "timestep too small" at vctrl whenever the rfmode=1 varactors were used. Fix: the bench starts the tank with a current kick and no `.ic`.
- Cause: the first core (24 µm pair, 200 µm tail) did not oscillate at slow in band 0. The tail sat in triode at 0.28 V and the pair gave 10 mS. Fix: an 80 µm pair and a 400 µm tail, which give 18.5 mS and a 0.44 V tail node at slow.
- Cause: the coil's second winding was written against the dot convention, which gave 0.5 nH instead of 1 nH differential. Fix: both windings are now written from p through ct to n.
- Cause: the first sizing tuned 3.92 to 4.80 GHz with 215 MHz/V. Fix: smaller bank units, fewer varactor fingers and a larger fixed capacitor.
- Cause: `wrdata` with `wr_singlescale` refused vectors that had no common scale. Fix: the table is copied into a new plot whose scale is the run index.
- Cause: the rfmode=1 varactors pump the vctrl node by up to 0.1 V while the amplitude settles, which a 5 kΩ feed cannot restore within the 5 ns run. Fix: the bench feed is 500 Ω, so the node settles in about 1 ns.
