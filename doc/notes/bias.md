# Bias cell

## Design

The bias cell forces a fraction of the supply across an rppd resistor and mirrors the resulting current to every consumer. A ladder of three equal rppd segments (w = 1 µm, 10 µA) sets vref = vdd/3. A PMOS-input error amplifier drives the gate line `pg` of a 10 µA reference PMOS, whose current flows through a diode-connected cascode into the reference resistor (three 13.3 kΩ segments of the loop filter's R1 width, w = 1 µm). The amplifier holds the top of that resistor (`vr`) at vref, so every unit current is vdd/(3 R). Because R1 is the same material and width, the product of pump current and R1 depends only on the supply, the amplifier offset and the mirror ratios.

Each output is a unit PMOS (w = 16 µm, l = 4 µm) in multiples with a cascode (w = 8 µm, l = 0.5 µm). The cascode gates take `vr` through an RC filter, which puts the mirror devices at the same drain voltage as the reference device, so the ratios hold to 0.25% over a 0.4 to 0.7 V output. The amplifier tail is biased from a long-channel NMOS driven by the inverted `pd`, independently of `pg`, so the core has no zero-current state and needs no start-up circuit.

`vmid` is the source of an NMOS diode (w = 2 µm, l = 2 µm, bulk at vss) hanging from vdd with about 15 µA to vss. It follows vdd minus the threshold with the same body bias as the varactors. `vlo` and `vhi` are taps of a four-segment ladder (40 µA), so they scale with vdd. The ladder current is set by the filter's preset time, not by accuracy.

With `pd` high, the inverter turns off the ladders, the tail bias and the replica, pulls `pg` and the tail gate to vdd, and every output current stops. The pair's n-well is tied to vdd, because a well at the tail node forward-biases the drain junction of the pair when `pg` is pulled up.

| port | direction | value at tt |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| pd | in | high powers down |
| ib_vco | out | 100 µA |
| ib_cp | out | 20 µA |
| ib_cml1, ib_cml2, ib_cml3 | out | 50 µA each |
| vlo, vmid, vhi | out | 0.3, 0.6, 0.9 V |

Every current output sources into the consumer's own diode-connected NMOS. The three voltage outputs are high-impedance references (about 5.6 kΩ for vlo and vhi, 1/gm of the replica for vmid when sourcing and 40 kΩ when sinking) and are only connected while the filter's cal switch is on.

## Results

From `signoff sim -j 1 signoff/achillea.toml bias --corner C --out build/work/corners/bias_C` for each corner, on the schematic (benches/bias.sp). Outputs are held at 0.5 V. The product of the pump current (5 × ib_cp) and a bench copy of R1 (w = 1 µm, l = 52.35 µm) is 1360 mV when both are nominal.

| figure | tt | slow | fast |
|---|---|---|---|
| ib_vco (µA) | 101.1 | 85.6 | 119.3 |
| ib_cp (µA) | 20.22 | 17.11 | 23.87 |
| ib_cml1..3 (µA) | 50.5 | 42.8 | 59.7 |
| V across R (V) | 0.402 | 0.382 | 0.423 |
| I_cp R1 (mV) | 1367 | 1297 | 1440 |
| vlo, vmid, vhi (V) | 0.302, 0.588, 0.901 | 0.287, 0.545, 0.856 | 0.317, 0.645, 0.946 |
| output change 0.4 to 0.7 V (%) | 0.06 | 0.21 | 0.03 |
| power with outputs (mW) | 0.446 | 0.354 | 0.561 |
| own supply current (µA) | 99 | 79 | 123 |
| supply current, pd high (µA) | 0.002 | 0.032 | 0.001 |
| start-up from a 1 µs supply ramp (µs) | 1.26 | 1.53 | 1.05 |
| wake-up from pd (µs) | 0.45 | 0.88 | 0.24 |
| CPU time (s) | 9 | 10 | 8 |

The absolute currents move with the rppd sheet resistance (±10%) and the supply (±5%). I_cp R1 stays within -4.6% and +5.8% of nominal. At the crossings, each run once with the whole deck. The supply and temperature crossings come from `signoff sim signoff/achillea.toml bias --corner slow --at temp=-40` and `--corner fast --at vdd=1.14 --at temp=125`. `--at` does not set the passive corners, so ss_bcs (ss, 1.14 V, 125 °C, bcs passives) and ff_wcs (ff, 1.26 V, -40 °C, wcs passives) come from a configuration outside the tree that includes `signoff/achillea.toml` and adds those two corners. Runs in build/work/corners/bias_CROSSING.

| figure | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C | ss_bcs | ff_wcs |
|---|---|---|---|---|
| ib_vco (µA) | 87.7 | 105.5 | 104.3 | 97.8 |
| ib_cp (µA) | 17.55 | 21.11 | 20.86 | 19.57 |
| ib_cml1..3 (µA) | 43.9 | 52.8 | 52.2 | 48.9 |
| V across R (V) | 0.380 | 0.385 | 0.381 | 0.424 |
| I_cp R1 (mV) | 1292 | 1310 | 1295 | 1441 |
| vlo, vmid, vhi (V) | 0.287, 0.475, 0.856 | 0.287, 0.619, 0.856 | 0.288, 0.532, 0.856 | 0.316, 0.658, 0.945 |
| output change 0.4 to 0.7 V (%) | 0.16 | 0.20 | 0.39 | 0.03 |
| power with outputs (mW) | 0.366 | 0.440 | 0.429 | 0.466 |
| supply current, pd high (µA) | 0.00004 | 0.30 | 0.032 | 0.001 |
| start-up from a 1 µs supply ramp (µs) | 1.31 | 1.22 | 1.72 | 1.02 |
| wake-up from pd (µs) | 0.45 | 0.53 | 1.07 | 0.21 |

I_cp R1 stays within -5.0% and +6.0% of the 1360 mV nominal at the crossings, inside the ±8% loop budget. The pd current of 0.30 µA at ff, 1.14 V, 125 °C is leakage of the hot fast devices.

A mismatch run of 12 samples at tt (`--samples 12`) gives a sigma of 0.43% on ib_cp, 0.38% on ib_vco, 1.1 mV on `vr` and 0.43% on I_cp R1, the last including the mismatch of the bench's R1. This leaves about 1% of the ±8% loop budget for the pump's own mirror at three sigma on the fast corner.

A 30 mV supply step at tt moves ib_cp by 2.5%, as intended for a current proportional to vdd, and is within 10 nA of its final value 0.2 µs after the step, with no ringing (stand-alone transient, not part of the bench).

The delivered currents alone take 0.33 mW at tt, so the cell is above the 0.3 mW estimate. Of its own 99 µA, the calibration ladder takes 40 µA, the replica about 25 µA and the reference ladder 10 µA.

## Failures met

- Supply current of 10 µA with pd high at the slow corner. Cause: the pair's n-well sat at the tail node, and pulling `pg` to vdd forward-biased the drain junction of the pair into the mirror load. Fix: n-well of the pair tied to vdd.
- Error-amplifier offset of 6 to 13 mV (up to 3% of V). Cause: the load's diode side sat at 0.38 V against 0.6 V on `pg`. Fix: long, narrow load devices lift the diode side to about 0.5 V. The offset is now -0.3 to +4.5 mV over the corners and the crossings.
- Mismatch sigma of 0.84% on ib_cp and 2.3 mV on `vr` with a 0.5 µm wide reference ladder, a 10/2 µm pair, a 1/4 µm load and 8/2 µm mirror units. Fix: ladder 1 µm wide, pair 20/2 µm, load 2/8 µm, units 16/4 µm. Sigma is now 0.43% and 1.1 mV.
- vref 2 mV high after the ladder was widened. Cause: the 2 µm power-down switch at the ladder foot against 40 kΩ segments. Fix: 8 µm switch. The same fault on the 40 µA calibration ladder (vlo 0.305 V) was fixed with a 10 µm switch.
- vmid at 0.545 V at tt with a replica of w = 1 µm, l = 1.5 µm. Fix: w = 2 µm, l = 2 µm gives 0.604 V.
- Figures printed as `bias.NAME = value` were not read by signoff, whose value pattern takes a bare name and prefixes the bench's. Fix: the deck prints bare names.

- vmid tracked the supply but hardly the varactor threshold (0.065 V between 1.26 V, 125 °C and 1.14 V, -40 °C), so a band chosen at one extreme needed 0.910 V at the other on the slow corner (band-hold bench). Cause: the 2/2 µm replica ran near its zero-temperature-coefficient point. Fix: the replica at the varactor's length (2/0.13 µm) and its resistor cut from 78 to 45 µm (about 25 µA). `signoff sim -j 1 signoff/achillea.toml bias --corner tt,slow,fast` then gives vmid 0.588, 0.545 and 0.645 V, and the other outputs are unchanged.

## Not run

No noise analysis of the output currents, no AC loop-gain analysis of the error amplifier (only the supply-step, start-up and wake-up transients), and no mismatch run at the slow or fast corner.
