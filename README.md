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

RESULTS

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
