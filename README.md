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
| filter | cells/lpf.sch | R1 C1 C2 and R3 C3 in rppd and cap_cmim, calibration switch to vlo, vmid and vhi |
| modulator | rtl/mash.sv | MASH 1-1-1, 15-bit accumulators, shaped LSB dither, ref falling edge, registered output |
| measurement | measure/ | edges, frequency, phase pairing, lock judgement, tones |

## Results

Every figure below is from the schematic netlists (no block is drawn yet). Rows are the specification's (two are the project's own), from `signoff run signoff/achillea.toml` in `make check` on a fresh clone, and the run column names the bench. Two exceptions are marked: the divider figures come from `signoff sim` runs of the divider bench, because that bench ran past its time limit at tt in the fresh-clone runs under a loaded machine (its limit is now 60 minutes), and the loop figures were read from the loop bench's own log of the fresh-clone run, because that run printed them under prefixed names that signoff does not read (fixed since). Figures of the model are not yet built and stand in `signoff/pending`.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| tuning_low (band 0 at 0.3 V) | ≤ 3.95 GHz | 3.751 | 3.609 | 3.880 | vco bench |
| tuning_high (band 15 at 0.9 V) | ≥ 4.15 GHz | 4.343 | 4.231 | 4.450 | vco bench |
| band_overlap | ≥ 20 MHz | 32.3 | 26.6 | 32.7 | vco bench |
| divider_moduli (miscounts, 16 to 31 at both ends of the range) | 0 | 0 | 0 | 0 | divider bench (`signoff sim`) |
| ref_spur | ≤ -42 dBc | -61.1 | -63.3 | -58.1 | pump bench, K_vco measured in the same bench |
| pump_mismatch (20 samples at tt, worst) | ≤ 5% | 1.73 | | | mismatch bench |
| pump_mismatch_corners | ≤ 5% | 0.23 | 0.35 | 0.50 | mismatch bench |
| lock_tt, lock (settling run and both transistor checks) | 1 | 1 | 1 | 0 (pending) | loop bench log, two-run scheme |
| no_crossing (held window) | 0 | 0 | 0 | 0 | loop bench log, settling run |
| band_hold_low (project row) | ≥ 0.3 V | 0.353 | 0.375 | 0.390 | band-hold bench |
| band_hold_high (project row) | ≤ 0.9 V | 0.834 | 0.712 | 0.877 | band-hold bench |

Reported figures, which gate nothing:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| K_vco at band 8, 0.55 to 0.65 V (MHz/V) | 124 | 143 | 116 | vco bench (`signoff sim`, doc/notes/vco.md) |
| oscillator tail current (mA) | 5.74 | 4.66 | 6.83 | vco bench (`signoff sim`) |
| divider delay, drive edge to fdiv (ps) | 862 | 1170 | 652 | divider bench (`signoff sim`, doc/notes/divider.md) |
| static offset of the pump in lock (ns) | 1.319 | 1.343 | 1.320 | pump bench (`signoff sim`, doc/notes/pump.md) |
| vmid (V) | 0.588 | 0.545 | 0.645 | bias bench (`signoff sim`, doc/notes/bias.md) |
| loop static offset, held window (ns) | 1.390 | 1.333 | 1.338 | loop bench, settling run |
| loop settled to 1 ps at (µs) | 1.93 | 2.19 | 2.51 | loop bench, settling run |
| loop initial error, first cycle (ns) | 1.887 | 1.890 | 1.885 | loop bench, settling run |
| transistor check charge, fdiv 1.81 ns late / 0.81 ns late (fC a cycle) | +34.5 / -53.5 | | | loop bench, transistor check at tt |

The loop bench runs two runs at each corner, because the whole transistor loop needs 2.7 to 8 hours at tt on one thread (doc/notes/loop.md). The settling run has phase-domain models of the oscillator and divider, fitted inside the bench to transistor runs at that corner, with the PFD, pump, bleed, filter and bias on transistors and the modulator in co-simulation. The transistor check runs every block on transistors for ten reference cycles from lock, with the first divider edge preset late and early, and must show the right division counts and a pump charge of the correcting sign. loop.locked is 1 only when both runs show lock. At the fast corner the settling run reaches 1 ps only at 2.51 µs and holds for 0.19 µs of the 0.5 µs, so that corner stands in `signoff/pending`. The whole transistor run at tt (`make loop-full`) has not yet run to its end.

![tuning curves at tt](doc/plots/tuning_tt.png)

![settling run at tt](doc/plots/lock_tt.png)

## Commands

The main job runs the loop at the typical corner on its default word 27 + 700/2^15, prints the lock figures and writes the lock plot (doc/plots/lock_tt.png):

```
make loop
```

The tests build everything from source (netlists, modulator models), run pytest, and run `signoff run` on every configuration in signoff/:

```
make check
```

`make loop-full` runs the whole loop on transistors at tt to lock. It takes hours and is not part of CI.

## Tools

The project needs ngspice 45 (with d_cosim), xschem, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy, SciPy, matplotlib and pytest (CI installs them in a venv from requirements.txt), the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then every open item stands in `signoff/pending` with its reason, and the run ends `SIGNOFF OPEN`.

## Documents

- doc/design_review.rst: the review of the plan, each failing case with its fix and the test or run that covers it.
- doc/notes/: design notes of each block, with the failures met, their causes and fixes, and the runs behind each figure.
