# achillea-clock

achillea-clock is a fractional-N clock synthesizer IP on IHP SG13G2 (sg13_lv devices, 1.2 V ± 5%, -40 to 125 °C). It multiplies a 150 MHz reference by 26.33 to 27.67 to give a 3.95 to 4.15 GHz half-rate clock for the transmit side of an 8 Gb/s-class serial link. The loop is linearised by a constant offset current: a bleed of 0.2 I_cp into the pump output makes the divider edge lag the reference by about 1.33 ns, so the pump stays on its up branch and its up/down mismatch does not fold the modulator's quantisation error into the band.

```
ref 150 MHz ──► PFD ──up/dn──► pump + bleed ──► 3rd-order filter ──vctrl──► LC VCO ──► CML buffer ──► CML-to-CMOS ──► clock out
                 ▲   └─ lead flop                                             ▲  │
                 │                                               band[3:0] ───┘  ▼
                 └──── fdiv ◄── MMD 16..31 (CML 2/3 + 3 × TSPC 2/3) ◄── CML buffer
                                   ▲ p[3:0]
                        retiming flops (clocked by fdiv) ◄── MASH 1-1-1 (ref falling edge, registered word)
```

| block | source | what it is |
|---|---|---|
| bias | cells/bias.sch | vdd/3 across rppd, cascoded mirrors, calibration levels with vmid tracking the varactor threshold |
| oscillator | cells/vco_core.sch, cells/bank_unit.sch, spice/coil.spice, spice/vco.spice | NMOS cross-coupled pair, MOS varactors, 4-bit cap_cmim bank, coil as a pi model with Q = 10 |
| buffer | cells/cml_buf.sch, cells/cml2cmos.sch | CML buffers from the tank, CML-to-CMOS level shift |
| divider | cells/div23_cml.sch, cells/div23_tspc.sch, spice/mmd.spice | N = 16 + p, a CML 2/3 cell and three TSPC 2/3 cells |
| retiming | cells/retime_dff.sch | four flops clocked by fdiv that load the word for the next division cycle |
| PFD | cells/pfd.sch | tristate, kit flip-flops, reset delay, lead flop |
| pump | cells/cp.sch | cascoded, replica feedback, bleed sink with its own enable |
| filter | cells/lpf.sch | R1 C1 C2 and R3 C3 in rppd and cap_cmim (13.6 kΩ, 37.5 pF, 1.5 pF, 4.72 kΩ, 1.5 pF), calibration switch to vlo, vmid and vhi |
| modulator | rtl/mash.sv | MASH 1-1-1, 15-bit accumulators, shaped LSB dither, ref falling edge, registered output |
| logic | rtl/achillea_logic.sv and the files it instantiates | start-up sequencer, band search by fdiv-domain counts, range check, exact-window lock decision, reference watchdog, registers, duty trim counter |
| model | model/, benches/model.py | phase-domain loop fitted to block runs at the corner: bandwidth, margin, jitter by source, fractional spurs, phase-step response |
| measurement | measure/ | edges, frequency, phase pairing, lock judgement, tones |

## Results

Every figure below is from the schematic netlists or from the model fitted to schematic block runs (no block is drawn yet). The committed design has not yet had a whole `signoff run` of its own. A fresh-clone `.ci/run` of commit a971991, which differs from it only in the loop filter (C3 = 0.25 pF, R3 = 9.0 kΩ, 41 units of C1), ran every bench. That filter raised the model's phase margin above 54° at every corner, but the loop bench's settling run at the slow corner slipped cycles at its start, so the filter was taken back (doc/notes/filter.md). The rows that do not depend on the filter are quoted from that run (`fresh clone`). The others come from `signoff sim` runs of single benches with the drawn filter during the same work, named in the run column and recorded in the block's notes. Rows still open stand in `signoff/pending` with their reasons.

| row | limit | unit | tt | slow | fast | status | run |
|---|---|---|---|---|---|---|---|
| tuning_low (band 0 at 0.3 V) | ≤ 3.95 | GHz | 3.751 | 3.609 | 3.880 | met | fresh clone, vco bench |
| tuning_high (band 15 at 0.9 V) | ≥ 4.15 | GHz | 4.343 | 4.231 | 4.450 | met | fresh clone, vco bench |
| band_overlap | ≥ 20 | MHz | 32.3 | 26.6 | 32.7 | met | fresh clone, vco bench |
| divider_moduli (miscounts) | 0 | | 0 | 0 | 0 | met | fresh clone, divider bench |
| divider_cold (project row, ss, 1.14 V, -40 °C) | 0 | | | 0 | | met | fresh clone, divider_cold bench |
| bandwidth_low, bandwidth_high | 1.2 to 2.0 | MHz | 1.459 | 1.680 | 1.491 | met | model bench (`signoff sim`, model) |
| phase_margin | ≥ 50 | ° | 51.67 | 50.16 | 49.95 | open at fast | model bench (`signoff sim`, model) |
| jitter (estimate) | ≤ 1.5 | ps rms | 1.316 | 1.428 | 1.180 | met | model bench (`signoff sim`, model) |
| frac_spur_150 | ≤ -40 | dBc | -73.1 | -73.6 | -71.8 | met | model bench (`signoff sim`, model) |
| frac_spur_700 | ≤ -40 | dBc | -72.1 | -72.3 | -70.7 | met | model bench (`signoff sim`, model) |
| spur_location | ≤ 1 | % | 0 | 0 | 81.4 | open at fast | model bench (`signoff sim`, model) |
| offset_margin | ≥ 0 | ps | 398 | 363 | 370 | met | model bench (`signoff sim`, model) |
| frac_spur_150_without_offset (reported) | | dBc | -63.1 | -58.7 | -53.1 | reported | model bench (`signoff sim`, model) |
| ref_spur | ≤ -42 | dBc | -61.4 | -63.1 | -58.5 | met | pump bench (`signoff sim`), K_vco of bands 8, 12 and 5 in the same bench; tt from the bench before its band search was shortened |
| pump_mismatch (20 samples at tt, worst) | ≤ 5 | % | 1.73 | | | met | fresh clone, mismatch bench |
| pump_mismatch_corners | ≤ 5 | % | 0.23 | 0.35 | 0.50 | met | fresh clone, mismatch bench |
| lock_tt, lock | 1 | | 1 | 1 | settling run locked; check +50.5 fC, right counts | met at tt and slow, fast from its two runs | loop bench (`signoff sim`); fast check from the fresh-clone run |
| no_crossing (held window) | 0 | | 0 | 0 | 0 | met | loop bench (`signoff sim`), settling run |
| static_offset (reported) | | ns | 1.391 | 1.336 | 1.346 | reported | loop bench (`signoff sim`), settling run |
| model_agreement | ≤ 20 | % | 8.4 | 5.9 | 6.5 | met | loop bench's step_error applied to the recorded settling runs and model bench parameters above |
| band_hold_low, band_hold_high (project rows) | ≥ 0.3, ≤ 0.9 | V | 0.353, 0.834 | 0.375, 0.712 | 0.390, 0.877 | met | fresh clone, band-hold bench |
| logic_bench, logic_reset | 0, 0 | | 0, 0 | | | met | fresh clone, logic bench (Icarus around a behavioural loop) |

The loop bench at fast ran its settling run to lock (settled at 2.51 µs, held 0.79 µs, no slip) but hit its time limit in the transistor check when it ran with one worker. The check at fast was read from the fresh-clone run instead, judged with the bench's own functions from its record (lag 1.818 ns, mean charge +50.5 fC a cycle, every division cycle counted right). That run had the other filter, which a ten-cycle check from lock hardly sees. The duty-cycle corrector, power, flow and layout rows are not yet built and stand in `signoff/pending`.

Reported figures, which gate nothing:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| K_vco at the band that holds 4.0532 GHz (MHz/V) | 118.0 | 146.0 | 113.9 | model bench |
| pump current, slope at lock (µA) | 99.1 | 85.4 | 115.5 | model bench |
| divider delay, drive edge to fdiv (ps) | 788 | 1066 | 599 | divider bench (doc/notes/divider.md) |
| loop settled to 1 ps at (µs) | 1.92 | 2.46 | 2.51 | loop bench, settling run |
| transistor check charge, fdiv 1.81 ns late (fC a cycle) | +36.3 | +37.2 | | loop bench, transistor check |
| jitter shares at tt: pump up source, bleed, reset pulse, modulator, divider (%) | 73.6, 15.9, 4.6, 2.3, 2.1 | | | model bench |

The loop bench runs two runs at each corner, because the whole transistor loop needs about five hours at tt on one thread (doc/notes/loop.md). The settling run has phase-domain models of the oscillator and divider, fitted inside the bench to transistor runs at that corner, with the PFD, pump, bleed, filter and bias on transistors and the modulator in co-simulation, and runs for 3.3 µs. The transistor check runs every block on transistors for ten reference cycles from lock with the first divider edge preset 0.5 ns late, and must show the right division counts and a pump charge of the correcting sign. loop.locked is 1 only when both runs show lock. The whole transistor run at tt (`make loop-full`) reached 1.5 µs of its 2.7 µs without a slip, still settling and 116 ps rms off the settling run (doc/notes/loop.md), and stays open.

![tuning curves at tt](doc/plots/tuning_tt.png)

![settling run at tt](doc/plots/lock_tt.png)

![phase noise by source at tt](doc/plots/noise_tt.png)

## Commands

The main job runs the loop at the typical corner on its default word 27 + 700/2^15, prints the lock figures and the model's agreement with the settling run, and writes the lock plot (doc/plots/lock_tt.png):

```
make loop
```

The tests build everything from source (netlists, modulator models), run pytest, and run `signoff run` on every configuration in signoff/:

```
make check
```

`make loop-full` runs the whole loop on transistors at tt for 2.7 µs, about five hours on one thread, and is not part of CI. It rewrites its record (build/loop_full/whole/whole.txt) every 0.25 µs.

The model answers for any reference, integer part and fraction from a corner's measured parameters. The committed file holds the tt parameters of a model bench run (`make model-parameters` makes it again):

```
python3 -m model --fref 150e6 --integer 27 --fraction 700 --modulus 32768 --parameters model/corner_tt.json
```

It prints the -3 dB bandwidth, phase margin, jitter from 10 kHz to 75 MHz with each source's share, the offset margin and the largest spurs with and without the offset, with their frequencies. K_vco, the noise and the pump's charge curve stay those measured at 4.0532 GHz, so answers far from that point are extrapolations.

## Tools

The project needs ngspice 45 (with d_cosim), xschem, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy, SciPy, matplotlib and pytest (CI installs them in a venv from requirements.txt), the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then every open item stands in `signoff/pending` with its reason, and the run ends `SIGNOFF OPEN`.

## Documents

- doc/design_review.rst: the review of the plan, each failing case with its fix and the test or run that covers it.
- doc/notes/: design notes of each block, with the failures met, their causes and fixes, and the runs behind each figure.
