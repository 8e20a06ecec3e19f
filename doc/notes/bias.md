# Bias cell

## Design

The bias cell forces a fraction of the supply across an rppd resistor and mirrors the resulting current to every consumer. A ladder of three equal rppd segments sets vref = vdd/3. A PMOS-input error amplifier drives the gate line `pg` of a 10 µA reference PMOS, whose current flows through a diode-connected cascode into the reference resistor (three 13.3 kΩ segments of the loop filter's R1 geometry, w = 1 µm). The amplifier holds the top of that resistor (`vr`) at vref, so every unit current is vdd/(3 R). Because R1 is the same material and width, the product of pump current and R1 depends on the supply and the mirror ratios only.

Each output is a unit PMOS (w = 8 µm, l = 2 µm) in multiples with a cascode (l = 0.5 µm). The cascode gates take `vr` through an RC filter, which puts the mirror devices at the same drain voltage as the reference device, so the ratios hold to 0.25% over a 0.4 to 0.7 V output. The amplifier tail is biased from a long-channel NMOS driven by the inverted `pd`, independently of `pg`, so the core has no zero-current state and needs no start-up circuit.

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

From `signoff sim signoff/achillea.toml bias --corner tt,slow,fast` on the schematic (benches/bias.sp). Outputs are held at 0.5 V. The product of the pump current (5 × ib_cp) and a bench copy of R1 (w = 1 µm, l = 52.35 µm) is 1360 mV when both are nominal.

| figure | tt | slow | fast |
|---|---|---|---|
| ib_vco (µA) | 101.2 | 85.6 | 119.6 |
| ib_cp (µA) | 20.24 | 17.13 | 23.92 |
| ib_cml1..3 (µA) | 50.6 | 42.8 | 59.8 |
| V across R (V) | 0.402 | 0.382 | 0.424 |
| I_cp R1 (mV) | 1368 | 1299 | 1443 |
| vlo, vmid, vhi (V) | 0.302, 0.604, 0.901 | 0.287, 0.529, 0.856 | 0.317, 0.684, 0.946 |
| output change 0.4 to 0.7 V (%) | 0.08 | 0.23 | 0.05 |
| power with outputs (mW) | 0.427 | 0.338 | 0.538 |
| own supply current (µA) | 82 | 65 | 104 |
| supply current, pd high (µA) | 0.001 | 0.020 | 0.001 |
| start-up from a 1 µs supply ramp (µs) | 0.91 | 1.01 | 0.97 |
| wake-up from pd (µs) | 0.15 | 0.28 | 0.08 |

The absolute currents move with the rppd sheet resistance (±10%) and the supply (±5%). I_cp R1 stays within -4.5% and +6.1% of nominal, which leaves about 2% for the pump's own mirror within the ±8% that the loop budget allows. The delivered currents alone take 0.33 mW at tt, so the cell is above the 0.3 mW estimate. Of its own 82 µA, the calibration ladder takes 40 µA and the replica 15 µA.

## Failures met

- vlo read 0.305 V at tt once the ladder carried 40 µA. Cause: the 4 µm power-down switch at the foot of the ladder. Fix: 10 µm switch, vlo 0.302 V.

- Supply current of 10 µA with pd high at the slow corner. Cause: the pair's n-well sat at the tail node, and pulling `pg` to vdd forward-biased the drain junction of the pair into the mirror load. Fix: n-well of the pair tied to vdd.
- Error-amplifier offset of 6 to 13 mV (up to 3% of V). Cause: the load's diode side sat at 0.38 V against 0.6 V on `pg`. Fix: load l = 4 µm and w = 1 µm lifts the diode side to about 0.5 V, pair l = 2 µm. The offset is now -0.9 to +5 mV over the corners and the crossings.
- vmid at 0.545 V at tt with a replica of w = 1 µm, l = 1.5 µm. Fix: w = 2 µm, l = 2 µm gives 0.604 V.
- Figures printed as `bias.NAME = value` were not read by signoff, whose value pattern takes a bare name and prefixes the bench's. Fix: the deck prints bare names.

## Not run

No mismatch run, no noise analysis of the output currents, and no loop-stability (AC) analysis of the error amplifier beyond the start-up and wake-up transients. The crossings (slow and cold, fast and hot at low supply) were run only as operating points while sizing the amplifier.
