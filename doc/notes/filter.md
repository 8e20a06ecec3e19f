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
| zero (kHz) | 313.6 | 254.3 | 390.5 |
| second pole (MHz) | 3.01 | 2.49 | 3.65 |
| third pole (MHz) | 41.9 | 34.3 | 51.2 |
| R3 C3 corner (MHz) | 15.0 | 12.6 | 17.9 |
| total capacitance (pF) | 41.3 | 45.4 | 37.3 |
| vctrl/I_in at 1 MHz (kΩ) | 12.19 | 13.18 | 11.30 |
| phase at 1 MHz (°) | -37.1 | -37.8 | -37.7 |
| preset settling, vlo to vhi (µs) | 1.27 | 1.62 | 0.99 |
| preset settling, vhi to vmid (µs) | 1.65 | 2.62 | 1.03 |
| leakage with cal low, 0.3 or 0.9 V (nA) | 0.008 | 1.3 | 0.018 |

The same deck run stand-alone with the kit's corner libraries at the crossings gives 1.72 µs (vlo to vhi) and 3.17 µs (vhi to vmid) of settling at ss, 1.14 V, -40 °C, and 1.01 µs and 1.56 µs at ff, 1.14 V, 125 °C, with 1.6 nA of leakage at the latter.

The corners move R and C together (rppd 234 to 286 Ω/sq, cap_cmim ±10%), so the zero and poles move by about ±25%. The slow-corner leakage is 1.3e-5 of the pump current and adds nothing measurable to the static phase offset.

## Failures met

- The op-point leakage read 127 to 400 nA, and changed with unrelated instances. Cause: the AC instance in the same deck held its input with a 1 TΩ resistor, which left an ill-conditioned operating point. Fix: a 10 MΩ hold, taken out of the admittance in the pole computation. The leakage now reads 8 pA at tt.
- The transient stopped at 50 ps with a time step too small on `vmid` at ff, 1.14 V, 125 °C, while the AC input was held by a 1 MH inductor. Removing any one instance made it pass, so the inductor was replaced by the resistor above. A 1 GΩ hold was also tried and moved the AC bias point by 52 mV, because the varactors leak about 50 pA into `vctrl`.
- Preset settling was 3.05 µs at tt with a 16 µA ladder and gates of 2/4 µm. Fix: ladder current raised to 40 µA (5.6 kΩ at the taps) and the gates doubled. Settling is 1.27 µs at tt and 1.62 µs at the slow corner.
- The R3 C3 corner was 12.2 MHz with R3 = 7.07 kΩ once an estimated 0.3 pF oscillator load and the wire load were added, and the estimate proved low once vco_core existed (0.71 pF at 0.6 V). Fix: the bench loads `vctrl` with vco_core itself and R3 = 4.72 kΩ.
- ngspice's pole-zero analysis gave the zero but stopped at its iteration limit on the poles. The bench computes the poles from the AC response instead.

## Not run

No .noise of R1 and R3, no mismatch run, no transient with the pump attached or with `cal` opening during operation (the channel charge of one gate is a few fC, below 0.2 mV on C1), and no run with the oscillator running, whose large swing changes the varactors' average capacitance on `vctrl`.
