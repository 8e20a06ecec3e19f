# achillea-clock

achillea-clock is a fractional-N clock synthesizer IP on IHP SG13G2 (sg13_lv devices, 1.2 V ± 5%, -40 to 125 °C). It multiplies a 150 MHz reference by 26.33 to 27.67 to give a 3.95 to 4.15 GHz half-rate clock for the transmit side of an 8 Gb/s-class serial link. The loop is linearised by a constant offset current: a bleed of 0.2 I_cp into the pump output makes the divider edge lag the reference by about 1.33 ns, so the pump stays on its up branch and its up/down mismatch does not fold the modulator's quantisation error into the band.

```
ref 150 MHz ──► PFD ──up/dn──► pump + bleed ──► 3rd-order filter ──vctrl──► LC VCO ──► CML buffer ──► converter ──► DCC ──► clk_out, clk_outb
                 ▲   └─ lead flop                                             ▲  │                   trim[5:0] ──┘  └──► duty detector ◄── lean
                 │                                               band[3:0] ───┘  ▼
                 └──── fdiv ◄── MMD 16..31 (CML 2/3 + 3 × TSPC 2/3) ◄── CML buffer
                                   ▲ p[3:0]
                        retiming flops (clocked by fdiv) ◄── MASH 1-1-1 (ref falling edge, registered word)
```

```
achillea (rtl/achillea.sv): ref_in, rst_n, reg_*, clk_out, clk_outb, lock, cal_fail, vdd, vss
├── achillea_logic (rtl/achillea_logic.sv): sequencer, band search, lock decision, watchdog, registers, MASH, trim counter
└── achillea_analog (spice/achillea_analog.spice): bias, oscillator, buffers, divider, retiming, PFD and pump, filter, output path
      pins to the logic: pd, fdiv, lead, cmp, band[3:0], p[3:0], pump_en, bleed_en, cal, sel[1:0], trim[5:0], lean
```

| block | source | what it is |
|---|---|---|
| bias | cells/bias.sch | vdd/3 across rppd, cascoded mirrors, calibration levels with vmid tracking the varactor threshold |
| oscillator | cells/vco_core.sch, cells/bank_unit.sch, spice/coil.spice, spice/vco.spice | NMOS cross-coupled pair, MOS varactors, 4-bit cap_cmim bank, coil as a pi model with Q = 10 |
| buffer | cells/cml_buf.sch, cells/cml2cmos.sch | CML buffers from the tank, the divider's CML-to-CMOS level shift |
| output converter | cells/output_converter.sch | the output path's CML-to-CMOS converter: on each side an AC-coupled inverter biased at its own switching point, two inverters and a latch between the outputs |
| divider | cells/div23_cml.sch, cells/div23_tspc.sch, spice/mmd.spice | N = 16 + p, a CML 2/3 cell and three TSPC 2/3 cells |
| retiming | cells/retime_dff.sch | four flops clocked by fdiv that load the word for the next division cycle |
| PFD | cells/pfd.sch | tristate, kit flip-flops, reset delay, lead flop |
| pump | cells/cp.sch | cascoded, replica feedback, bleed sink with its own enable |
| drawn PFD and pump | cells/pfd_cp.sch, layout/pfd_cp.py | the PFD and the pump as one cell, drawn from the kit's pcells and standard cells; every bench simulates its extracted netlist |
| corrector | cells/dcc.sch, cells/duty_det.sch | two matched current-starved trim paths on one 6-bit code (the outb path on the inverted bits) and a latch between out and outb, to the serializer; RC averages of both outputs and a comparator with a deadband that the logic selects through lean |
| filter | cells/lpf.sch | R1 C1 C2 and R3 C3 in rppd and cap_cmim (13.6 kΩ, 38.4 pF, 1.0 pF, 9.0 kΩ, 0.25 pF), calibration switch to vlo, vmid and vhi |
| modulator | rtl/mash.sv | MASH 1-1-1, 15-bit accumulators, shaped LSB dither, ref falling edge, registered output |
| logic | rtl/achillea_logic.sv and the files it instantiates | start-up sequencer, band search by fdiv-domain counts, range check, exact-window lock decision, reference watchdog, registers, duty trim counter |
| logic flow | flow/, mk/flow.mk | the logic through the kit's stock OpenROAD flow, timed at its slow and fast corners with a 5% derate |
| model | model/, benches/model.py | phase-domain loop fitted to block runs at the corner: bandwidth, margin, jitter by source, fractional spurs, phase-step response |
| measurement | measure/ | edges, frequency, phase pairing, lock judgement, tones |
| analog top | spice/achillea_analog.spice | every analog block in one subcircuit with the IP's supply and clock ports and the logic's pins, each block on a supply net of its own under a wrapper that ties them to vdd (doc/notes/top.md) |
| IP top | rtl/achillea.sv, rtl/achillea_analog.sv | the IP's ports, joining the logic and the analog top, which is a black box for synthesis |
| behavioural view | views/achillea_analog.sv | the analog top's pins for a system simulation, checked by the logic bench around it (`make logic-view-bench`) |

## Ports

| port | direction | description |
|---|---|---|
| ref_in | in | 150 MHz CMOS reference |
| clk_out, clk_outb | out | corrected clock and its complement, 3.95 to 4.15 GHz, to the serializer's clock input |
| rst_n | in | asynchronous reset, active low, released synchronously to each clock. Register writes take effect from the third rising edge of ref_in after rst_n rises |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write port, sampled on the rising edge of ref_in |
| reg_rdata[15:0] | out | register read data |
| lock | out | loop locked and the corrector trimmed |
| cal_fail | out | target outside the oscillator's reach, or no lock after three restarts |
| vdd, vss | supply | 1.2 V ± 5% |

The registers, the start-up sequence and the electrical figures are in the datasheet (doc/datasheet.md).

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.2 | 1.26 | V |
| junction temperature | -40 | 27 | 125 | °C |
| reference frequency | | 150 | | MHz |
| divide ratio | 26.33 | | 27.67 | |
| output frequency | 3.95 | | 4.15 | GHz |

Every figure below is held at three corners: tt (1.2 V, 27 °C), slow (ss devices, worst-case passives, 1.14 V, 125 °C) and fast (ff devices, best-case passives, 1.26 V, -40 °C).

## Results

Every figure below comes from one run: the fresh-clone `.ci/run` of commit 0b4f783, whose `signoff run signoff/achillea.toml` ended SIGNOFF OPEN with 50 of 51 rows met, the miss (trim_hold_duty_high at fast) standing in `signoff/pending` (its spec/table.md and values.csv), its five faults caught, and whose `signoff run signoff/pfd_cp.toml` ended SIGNOFF PASS. It took 3393 s of wall time and 212.8 CPU minutes, above the budget of 200, with nothing else on the machine (CI notes, ci_cpu_budget in `signoff/pending`). It is the first run with the substrate tie bands across the drawn cell's NMOS ring (layout notes), which add 0.1 to 0.3 fF to vss on the down side's nodes. Against the run of 2b1d787 before them, the rows on the extracted pfd_cp moved by up to 0.4 dB in the spurs, 0.36 points in model_agreement and 2 ps in the static offset; every other row gave the same figure. Rows marked "on the extracted pfd_cp" come from benches that simulate the drawn PFD and pump as extracted from its layout (capacitance only) with every other block on its schematic: the reference spur, mismatch, model, loop and power rows. The model is fitted to those block runs at each corner. The flow rows come from the routed logic with extracted parasitics at the flow's slow and fast corners (flow notes), and the logic rows from the RTL in Icarus. The other rows are from the schematic netlists. The jitter takes the reference as noiseless, so the reference's own phase noise, through N |H|, adds to it (model notes). The items still open, which no row judges, stand in `signoff/pending` with their reasons.

| row | limit | unit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| tuning_low | at most 3.95 | GHz | 3.755 | 3.613 | 3.885 | met on the schematic |
| tuning_high | at least 4.15 | GHz | 4.347 | 4.235 | 4.453 | met on the schematic |
| band_overlap | at least 20 | MHz | 30.12 | 26.64 | 30.58 | met on the schematic |
| divider_moduli | at most 0 |  | 0 | 0 | 0 | met on the schematic |
| bandwidth_low | at least 1.2 | MHz | 1.428 | 1.322 (band 11) | 1.412 | met on the extracted pfd_cp |
| bandwidth_high | at most 2 | MHz | 1.428 | 1.322 (band 11) | 1.412 | met on the extracted pfd_cp |
| phase_margin | at least 50 | deg | 58.83 | 60.3 | 55.6 | met on the extracted pfd_cp |
| jitter | at most 1.5 | ps rms | 1.33 | 1.425 | 1.18 | met on the extracted pfd_cp |
| jitter_stretch | at most 1 | ps rms | 1.33 | 1.425 | 1.18 | missed on the extracted pfd_cp (stretch) |
| frac_spur_150 | at most -40 | dBc | -68.81 | -70.44 | -68.58 | met on the extracted pfd_cp |
| frac_spur_700 | at most -40 | dBc | -67.4 | -68.46 | -67.01 | met on the extracted pfd_cp |
| frac_spur_150_stretch | at most -50 | dBc | -68.81 | -70.44 | -68.58 | met on the extracted pfd_cp (stretch) |
| frac_spur_700_stretch | at most -50 | dBc | -67.4 | -68.46 | -67.01 | met on the extracted pfd_cp (stretch) |
| spur_location | at most 1 | % | 0 | 0 | 0 | met on the extracted pfd_cp |
| offset_margin | at least 0 | ps | 388 | 522.6 | 357.8 | met on the extracted pfd_cp |
| frac_spur_worst | at most -40 | dBc | -48.99 | -48.44 | -48.73 | met on the extracted pfd_cp |
| supply_spur_10mhz | at most -40 | dBc | -49.46 | -55.69 | -50.24 | met on the extracted pfd_cp |
| frac_spur_150_without_offset | no limit | dBc | -56.7 | -57.44 | -51.76 | measured on the extracted pfd_cp (stretch) |
| ref_spur | at most -42 | dBc | -56.96 | -58.01 | -54.74 | met on the extracted pfd_cp |
| pump_mismatch | at most 5 | % | 1.635 (worst of 20) |  |  | met on the extracted pfd_cp |
| pump_mismatch_corners | at most 5 | % | 0.1968 | 0.783 | 0.4239 | met on the extracted pfd_cp |
| pump_mismatch_slow | at most 5 | % |  | 1.599 (worst of 20) |  | met on the extracted pfd_cp |
| duty_low | at least 49 | % | 49.67 (worst of 20) |  |  | met on the schematic |
| duty_high | at most 51 | % | 50.51 (worst of 20) |  |  | met on the schematic |
| duty_low_corners | at least 49 | % | 50.08 | 50.21 | 50.68 | met on the schematic |
| duty_high_corners | at most 51 | % | 50.08 | 50.21 | 50.68 | met on the schematic |
| duty_low_slow | at least 49 | % |  | 49.27 (worst of 20) |  | met on the schematic |
| duty_high_slow | at most 51 | % |  | 50.5 (worst of 20) |  | met on the schematic |
| interval_low | at least 49 | % | 50.22 | 50.31 | 50.25 | met on the schematic |
| interval_high | at most 51 | % | 50.22 | 50.31 | 50.25 | met on the schematic |
| interval_low_slow | at least 49 | % |  | 49.56 (worst of 20) |  | met on the schematic |
| interval_high_slow | at most 51 | % |  | 50.72 (worst of 20) |  | met on the schematic |
| duty_low_cold, duty_high_cold | 49 to 51 | % |  | 49.45 |  | met on the schematic |
| interval_low_cold, interval_high_cold | 49 to 51 | % |  | 50.15 |  | met on the schematic |
| trim_hold_duty_low | at least 49 | % | 50.03 | 49.45 | 50.56 | met on the schematic |
| trim_hold_duty_high | at most 51 | % | 50.61 | 50.33 | 51.38 | missed at fast, pending |
| trim_hold_interval_low | at least 49 | % | 49.87 | 49.9 | 50.04 | met on the schematic |
| trim_hold_interval_high | at most 51 | % | 50.12 | 50.15 | 50.2 | met on the schematic |
| trim_hold_saturated | at most 0 |  | 0 | 0 | 0 | met on the schematic |
| power | at most 90 | mW | 21.29 |  |  | met on the extracted pfd_cp |
| power_down_levels | at most 0 |  | 0 |  |  | met on the extracted pfd_cp |
| power_down_power | no limit | µW | 78.5 |  |  | measured on the extracted pfd_cp |
| lock_tt | at least 1 |  | 1 |  |  | met on the extracted pfd_cp |
| lock | at least 1 |  | 1 | 1 | 1 | met on the extracted pfd_cp |
| no_crossing | at most 0 |  | 0 | 0 | 0 | met on the extracted pfd_cp |
| static_offset | no limit | ns | 1.391 | 1.531 (band 11) | 1.341 | measured on the extracted pfd_cp (stretch) |
| model_agreement | at most 20 | % | 8.38 | 12.62 | 6.17 | met on the extracted pfd_cp |
| logic_bench | at most 0 |  | 0 |  |  | met |
| logic_reset | at most 0 |  | 0 |  |  | met |
| flow_violations | at most 0 |  | 0 |  |  | met on the routed logic |
| flow_setup | at least 0 | ns | 0.3281 |  |  | met on the routed logic |
| flow_hold | at least 0 | ns | 0.0595 |  |  | met on the routed logic |
| band_hold_low | at least 0.3 | V | 0.3528 | 0.3751 | 0.3916 | met on the schematic |
| band_hold_high | at most 0.9 | V | 0.8345 | 0.7129 | 0.8782 | met on the schematic |
| divider_cold | at most 0 |  |  | 0 |  | met on the schematic |

The divider_cold row is a project row at ss, 1.14 V and -40 °C. band_hold_low and band_hold_high are project rows for a band chosen at one supply and temperature extreme and held at the other. The duty rows judge clk_out. The interval rows are project rows on the rise of clk_out to the rise of clk_outb, which the serializer uses, in % of the period. No row holds the duty of clk_outb alone, and the corrector does not hold it to 49 to 51%. The cold rows hold duty and interval at ss, 1.14 V and -40 °C, and the trim_hold rows judge the corrector trimmed at one supply and temperature extreme and tracked from its code at the other (corrector notes). trim_hold_duty_high misses at fast (51.45%), because the output latch's crossing point moves with temperature, and stands in `signoff/pending` after three recorded attempts. In the same run, `signoff run signoff/pfd_cp.toml` found no DRC error and an LVS match on the drawn cell, and pump_mismatch_drawn was 0.197, 0.783 and 0.424% at tt, slow and fast (at most 5%).

Reported figures, which gate nothing. The loop, model, power and flow lines come from the run above (its benches' logs), the divider line from the fresh-clone run of cc33566, whose divider cells and bench it shares with this release, and the corrector line from the corrector notes, before the power-down switch.

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| K_vco at the band that holds 4.0532 GHz (MHz/V) | 117.45 | 113.40 (band 11) | 108.57 | loop, oscillator fit |
| band that holds 4.0532 GHz, control voltage at lock (V) | 8, 0.6865 | 11, 0.7502 | 5, 0.5274 | loop, oscillator fit |
| pump current, slope at lock (µA) | 98.9 | 85.78 | 115.3 | model |
| divider delay, drive edge to fdiv (ps) | 788 | 1067 | 599 | divider |
| loop settled to 1 ps at (µs), settling run stopped at (µs) | 2.09, 2.6 | 2.49, 3.0 | 2.45, 3.0 | loop, settling run |
| transistor check: first lag (ns), mean charge from the second cycle (fC a cycle) | 1.790, +34.35 | 1.769, +19.67 | 1.811, +49.45 | loop, transistor check |
| jitter shares: pump up source, bleed, reset pulse, modulator, divider (%) | 68.3, 14.9, 4.9, 6.4, 4.1 | 66.9, 13.3, 6.9, 4.5, 7.0 | 67.8, 15.2, 3.7, 9.4, 2.6 | model |
| corrector: converter duty before trim (%), held code, outb duty (%), before the power-down switch, after which the held codes are 2 to 4 higher (corrector notes) | 49.75, 33, 49.59 | 50.02, 32, 49.67 | 49.92, 34, 50.20 | dcc |
| power: oscillator, divider, corrector, two CML buffers, output converter, PFD and pump, bias (mW) | 7.30, 4.37, 3.32, 3.50, 1.68, 0.58, 0.45 | | | power |
| flow: setup and hold slack (ns) | | 0.328, 0.212 | 1.589, 0.060 | flow |
| power in lock, total (mW) | 21.29 | 16.58 | 26.61 | power, on the analog top (runs of 55de41f and f92026b, power notes) |
| supply power in power-down (µW) | 78.5 | 76.3 | 98.5 | power_down, on the analog top (runs of f92026b, analog top notes) |

At slow the logic's search keeps band 12, where the target needs about 0.44 to 0.47 V and K_vco is 143.4 MHz/V (pump bench, pump notes). The slow loop, model and power figures, in this table and in the results above, are for band 11 at 0.750 V, the loop bench's own choice within its window of 0.45 to 0.75 V, so they describe a lock point that the IP does not use. No run of these benches in band 12 with the present filter is recorded. The ref_spur row comes from the pump bench in band 12.

The loop bench runs two runs at each corner, because the whole transistor loop needs about 4.5 to 5 hours at tt on one thread (doc/notes/loop.md). The settling run has phase-domain models of the oscillator and divider, fitted inside the bench to transistor runs at that corner, with the PFD, pump, bleed, filter and bias on transistors and the modulator in co-simulation, and runs until it has held lock for 0.5 µs (judged every 0.1 µs from 1.5 µs on), at most 3.3 µs. The transistor check runs every block on transistors for ten reference cycles from lock with the first divider edge preset 0.5 ns late, and must show the right division counts and a pump charge of the correcting sign. loop.locked is 1 only when both runs show lock. The whole transistor run at tt (`make loop-full`) simulates the analog top, output path included, from the settling run's own first lag for 2.7 µs, over 4 hours on one thread. Run D, with the drawn cell before its substrate tie bands and every other cell of this release on the decks of commit fe6e5ce (the modulator's delay still 0.4 ns), locked: no slip and no crossing, an initial error of 1.8857 ns, settled to 1 ps at 2.186 µs with a static offset of 1.3856 ns. Over the 2.59 µs that it shares with the tt settling run of the fresh-clone run of ebb0d5e (same cells and decks), it differs from the model's step response by 4.39% and from the settling run by 5.68% (28.5 ps rms), in percent of the initial error (loop notes, Whole transistor run).

## Layout

The PFD, the pump and its bleed are the IP's one drawn cell, `pfd_cp`, 126.1 × 154.1 µm (doc/notes/layout.md). The up source and its replica, and the down source, its replica and the bleed sink, are each drawn from one unit on a common centroid with dummies at the ends, the bleed sink in the middle of the down row. The pump's NMOS and PMOS stand in guard rings of their own, with tie bands across each ring, so that no part of a diffusion lies more than 20 µm from its tie (tests/test_layout_ties.py), the PFD has its own supply and ties, which meet the pump's only beside the ports, and the pump's analog nodes are kept apart from the PFD's switching nets by supply trunks and grounded tracks. The kit's KLayout deck finds no error, LVS matches the schematic (signoff/pfd_cp.toml), and Magic's extraction (capacitance only) is the netlist that every bench of both configurations simulates. In the fresh-clone run of commit 0b4f783, `signoff run signoff/pfd_cp.toml` ended SIGNOFF PASS, with pump_mismatch_drawn at 0.197, 0.783 and 0.424% at tt, slow and fast (at most 5%) and its layout fault caught by LVS.

![drawn PFD and pump](doc/plots/layout_pfd_cp.png)

![tuning curves at tt](doc/plots/tuning_tt.png)

![settling run at tt](doc/plots/lock_tt.png)

![whole transistor run at tt](doc/plots/lock_whole_tt.png)

![phase noise by source at tt](doc/plots/noise_tt.png)

## Commands

Both commands below make everything they need from a fresh clone: the Python venv (`.venv`, from requirements.txt, made again when that file is newer), the netlists, the drawn cell and the logic's flow. `make help` lists the targets a user runs.

The main job runs the loop at the typical corner on its default word 27 + 700/2^15, prints the lock figures and the model's agreement with the settling run, and writes the lock plot to build/plots/lock_tt.png, whose path it prints. From a fresh clone it took about 18 minutes of wall time on two cores, the build and the flow included (CI notes). `make lock-plot` copies the last run's plot over the committed doc/plots/lock_tt.png.

```
make loop
```

The tests build everything from source (netlists, modulator models), run pytest, and run `signoff run` on every configuration in signoff/:

```
make check
```

`.ci/run` installs the system packages that are missing, runs `make check`, then prints its wall time and CPU time. The records and the CPU budget are in doc/notes/ci.md. A `signoff sim` started by hand needs the venv first on PATH (`PATH=$PWD/.venv/bin:$PATH`).

`make layout` draws the PFD and pump cell into build/gds/pfd_cp.gds, and `make layout-plot` redraws its plot. `signoff run signoff/pfd_cp.toml` checks it alone (DRC, LVS, extraction, its mismatch bench and its layout fault), and `signoff sim signoff/pfd_cp.toml pfd` prints its PFD's skews, delay and reset pulse.

`make flow` runs the kit's stock OpenROAD flow on the logic into build/flow, as part of `make`, and `make flow-bench` times the routed design at the flow's slow and fast corners (bench `flow`). `make logic-bench-routed` runs the logic testbench on the routed netlist and `make flow-power` estimates the logic's power at the typical view; neither is part of CI (doc/notes/flow.md).

`make loop-full` runs the analog top (`spice/achillea_analog.spice`, deck benches/loop_whole.sp) with the modulator in co-simulation at tt for 2.7 µs, over 4 hours on one thread, and is not part of CI, and draws doc/plots/lock_whole_tt.png from its record. It rewrites its record (build/loop_full/whole/whole.txt) every 0.25 µs. `scripts/compare_runs.py` compares that record with a settling run's record and the model's parameters at tt.

The model answers for any reference, integer part and fraction from a corner's measured parameters. The committed file holds the tt parameters of a model bench run (`make model-parameters` makes it again):

```
make venv && .venv/bin/python3 -m model --fref 150e6 --integer 27 --fraction 700 --modulus 32768 --parameters model/corner_tt.json
```

It prints the -3 dB bandwidth, phase margin, jitter from 10 kHz to 75 MHz with each source's share, the offset margin and the largest spurs with and without the offset, with their frequencies. K_vco, the noise and the pump's charge curve stay those measured at 4.0532 GHz, so answers far from that point are extrapolations. It refuses, naming the range, an integer part other than 26 or 27 (the modulator's swing of -3 to +4 must keep the divider within 23 to 31), an output outside the oscillator's reach that the parameter file holds (bands 0 and 15 at 0.6 V), a reference that is not finite and positive, and a spur count outside 1 to 50. A fraction of 0 prints no spur lines.

## Tools

The project needs ngspice 45 (with d_cosim), xschem, KLayout (with the kit's pcells through KLAYOUT_PATH), Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME, the kit's stock flow for the logic), GNU time, Python 3 with its venv module (make builds .venv with NumPy, SciPy, matplotlib and pytest from requirements.txt), the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the sign-off command installed on the machine, which runs the kit's KLayout DRC deck, Magic and netgen for the drawn cell. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then every open item stands in `signoff/pending` with its reason, and the run ends `SIGNOFF OPEN`.

## Documents

- doc/design_review.rst: the review of the plan, each failing case with its fix and the test or run that covers it.
- doc/notes/: design notes of each block, with the failures met, their causes and fixes, and the runs behind each figure.
