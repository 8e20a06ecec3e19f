# Output converter, duty-cycle corrector and detector

## Design

The output CML buffer (`cml_buf` with `ib_cml3`) drives the output converter (`output_converter`), which turns each side of the CML clock into a rail-to-rail clock. The corrector (`dcc`) carries the two converter outputs through two matched trim paths to the serializer's clock pair `out` and `outb`, and ties the two outputs together with a latch. The detector (`duty_det`) compares the averages of `out` and `outb` and tells the logic's trim counter whether the interval from the rise of `out` to the rise of `outb` lies above or below half the period, with a deadband that the logic selects through `lean`. The divider keeps its own `cml2cmos`.

### Converter

Each side of the CML clock is AC-coupled through 294 fF of cap_cmim (14 × 14 µm) into an inverter of 10/5 µm whose input is tied to its own output through 16 kΩ of rppd, two halves of 8 kΩ (0.5 × 15.4 µm each) with the power-down switch between them (see Power-down). The inverter therefore sits at its own switching point at every corner, and the mean of its output equals the bias of its input. Two more inverters (8/4 µm each) bring the edges to the rails. The `outp` side takes its input from `inn` and has three inversions, so `outp` is in phase with `inp`. A latch of half the last inverter's size (4/2 µm) between `outp` and `outn` makes the two outputs cross together, which takes most of each side's own duty error out. All devices are at 0.13 µm.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | in | CML clock from `cml_buf` |
| outp, outn | out | rail-to-rail clocks, `outp` in phase with `inp` |
| pd | in | high powers down: `outp` low, `outn` high |

The first inverter is sized against its own load. With a 4/2 µm first inverter (about 15 fF of gate behind 100 fF, as the design review suggested), the chain had a gain near 1 at 4 GHz at ss and 125 °C and did not reach the rails (Failures met). With the 16 kΩ feedback the coupling time constant is about 4.7 ns, far from the clock. The bench presets the coupled nodes (see Bench). The converter's output duty is 49.8%, 50.0% and 51.4% at tt, the slow corner and ss, 1.14 V, -40 °C, and the interval between the rises of `outp` and `outn` is 50.0% by symmetry.

### Corrector

The corrector contains two copies of the trim path of the first design, one for each output. A path is a current-starved inverter (8/4 µm) whose pull-up takes its source from a bank of PMOS switches to vdd and whose pull-down from a bank of NMOS switches to vss, followed by a restoring inverter (8/4 µm), a buffer (8/4 µm) and a driver (12/6 µm). Each bank has an always-on part (30 units of 0.4 µm on the PMOS side, 14 units of 0.2 µm on the NMOS side) and binary units of 1 to 32 on the trim bits. Every node from the trim stage to the driver carries a 1 fF wire load.

The `out` path takes the trim code and the `outb` path takes its bits inverted, from six small inverters inside the cell, so both paths use the same devices with mirrored codes. A higher code makes `out` rise earlier and `outb` rise later, and the interval from the rise of `out` to the rise of `outb` grows by the sum of the two steps. Both paths sit at the middle of their range at code 31.5, where the interval at the converter's output is 50% at every corner, so the trim only has to cover the mismatch between the paths.

A latch of 14/4 µm between `out` and `outb`, above the driver's size, makes the two outputs cross together. Each path's own duty error (the converter side's duty varies with a sigma of 1.7% over the slow mismatch samples) is then shared between the two crossings instead of reaching `out`. The PMOS-heavy ratio puts the crossing near half the supply.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | in | converter outputs (`outp`, `outn`) |
| out, outb | out | complementary rail-to-rail clock to the serializer |
| trim0 to trim5 | in | trim code from the logic, a higher code gives a longer interval from the rise of `out` to the rise of `outb` |

The interval and the duty of `out` at fixed codes come from 8 ns transients of the bench circuit (static trim bits, no search, edges read at half supply over the last four periods, schematic netlists, outside CI):

| corner | interval at code 16, 31, 46 | duty of `out` at code 16, 31, 46 | interval step near code 31 |
|---|---|---|---|
| tt | 47.47, 49.91, 52.30% | 47.37, 49.84, 52.18% | 0.16% |
| slow | 42.36, 49.74, 56.91% | 42.65, 49.72, 56.42% | 0.48% |
| fast | 48.43, 49.94, 51.42% | 48.89, 50.37, 51.76% | 0.10% |
| ss, 1.14 V, -40 °C | 44.24, 49.80, 55.25% | 44.06, 49.43, 54.46% | 0.37% |

### Detector

`out` and `outb` each go through 140 kΩ of rppd (0.5 × 280 µm) to 250 fF of cap_cmim (13 × 13 µm), a time constant of 36 ns at tt and 29 ns at the fast corner. The two branches are equal, so `out` and `outb` see the same load. The comparator is the PMOS pair of the first design (two fingers of 20/1 µm, each in its own well at the tail, 48 µA of tail from a 12 µA reference on 52 kΩ of rppd), with an NMOS mirror, a second stage and an inverter to `cmp`. The mirror and the second stage's NMOS are 2 × 1/2 µm, so the comparator follows a change of `lean` within about 20 ns (the 2 × 2/4 µm mirror of the first design took 58 ns). `cmp` is high when the average of `out` is above that of `outb`.

Because the latch keeps `out` and `outb` complementary, `out` falls as `outb` rises, and the difference of the two averages is the supply times twice the excess of the interval over half the period (24 mV for each 1% at 1.2 V). The detector therefore holds the interval, and with it the duty of `out`. A set-reset latch detector, set by the rise of `out` and reset by the rise of `outb`, was built and measured first. It gave the right figures at every corner but an offset of 0.7 to 1.6% of the period (sigma over ten slow mismatch seeds) and lost its state in some samples, so it was not kept (Failures met). Note that the averages cannot tell a delay between the two paths from a duty error. At the slow corner and a fixed code, 12 fF more on the `outb` path's buffer node moves the interval by +0.55% and the detector's reading by -1.1%, so the trim would move the interval further off (to about 51.4% at 0.48% a code). The two paths must therefore be drawn alike, and a skew of a few ps between them is not corrected.

The deadband is set by a PMOS source of 0.5/1 µm on the reference (about 1.5 µA), steered by two 1 µm switches into the `out` side of the pair when `lean` is high and into the `outb` side when `lean` is low. The source's current tracks the tail, so the deadband follows the pair's transconductance.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| out, outb | in | the corrector's outputs |
| lean | in | ref-domain level from the logic, changes at most every few reference cycles |
| cmp | out | lean high: high while the interval is above 50% + δ; lean low: high while it is above 50% − δ |
| pd | in | high powers down: `cmp` high |

The thresholds come from DC sweeps of the comparator alone (inputs at half supply, one input swept, outside CI), converted to the interval at 2 × vdd per unit:

| corner | threshold, lean low | threshold, lean high | δ below, δ above | half the largest step near the held code |
|---|---|---|---|---|
| tt | -5.7 mV | +6.9 mV | 0.24, 0.29% | 0.08% |
| slow | -6.1 mV | +8.1 mV | 0.27, 0.36% | 0.24% |
| fast | -5.7 mV | +6.1 mV | 0.23, 0.24% | 0.05% |
| ss, 1.14 V, -40 °C | -4.7 mV | +6.9 mV | 0.21, 0.30% | 0.19% |
| ff, 1.14 V, 125 °C | -7.1 mV | +8.1 mV | 0.31, 0.36% | |

δ is 0.21 to 0.36% of the period, under the 0.4% that the architecture suggests. The logic's binary search decides on "both high", so it ends just inside the upper edge of the band, and a δ of 0.4 to 0.45% held the interval at 50.4 to 50.5% at tt (Failures met). A comparator alone with its inputs 2 mV apart, with `lean` stepped from low to high, settles in 17 ns at tt and at the slow corner, 14 ns at the fast corner and 22 ns at ss, 1.14 V, -40 °C (transients outside CI).

### Power-down

The logic drives `pd` high while the power-down bit is set, and the bias cell then stops the output CML buffer, whose outputs rest at vdd. Each cell of the output path makes the complement of `pd` with a small inverter of its own.

In the converter, `pd` opens each side's feedback and takes the first inverter's input to a rail: `gate_p` to vdd through a 0.3 µm PMOS, so `outp` rests low, and `gate_n` to vss through a 0.3 µm NMOS, so `outn` rests high. Each side carries both pull devices, one of them held off, so the two sides stay matched. The switch is a PMOS of 8 µm between the two 8 kΩ halves, in its own well tied to the half that power-down takes to vdd (`join_p` on the `outp` side, `split_n` on the `outn` side), so no junction is forward-biased in power-down. It has no NMOS, because at mid-rail an NMOS with its body at vss is off at ss, 1.14 V, -40 °C. A cap_cmim of 294 fF across the switch carries the feedback's AC current, which would otherwise make the switch rectify. The switch's resistance then matters only for how fast the bias settles. At half supply it is 1.10, 1.60, 0.68 and 3.23 kΩ at tt, the slow corner, the fast corner and ss, 1.14 V, -40 °C (`op` with 10 µA through the device alone, build/work/tg_p8), a time constant with the bypass of at most 0.95 ns. The two halves are 8 kΩ each because the switch node swings by about 0.3 V, and 4 kΩ halves loaded `first_p` through the switch's capacitance (Failures met). With the latch and the two later inverters at the rails, the converter draws only leakage.

In the corrector nothing changes. With `inp` low and `inn` high, `out` rests low and `outb` high, and the cell draws only leakage. In the detector, a 2 µm NMOS in series with the 52 kΩ reference resistor opens the reference, a 0.3 µm PMOS takes `bias` to vdd, which stops the reference, the tail, the second stage's source and the deadband source, and a 0.3 µm NMOS holds `second` low, so `cmp` rests high. With the series NMOS, the detector's supply current with both inputs at half supply is 0.4 to 0.5% below that of the cell before it (73.08 against 73.39 µA at tt, `op` of both cells side by side, build/work/det.sp, `signoff sim build/work/pd.toml det --corner C` at tt, slow and fast).

The levels and the supply current of each block after 280 ns in power-down come from a hand run of the output path with the corrector at code 32 and `lean` low, the clock stopped and `pd` raised at 5 ns, each block on its own supply (deck build/work/pd_out.sp under a configuration outside the tree that includes signoff/achillea.toml, `signoff sim build/work/pd.toml pd_out --corner C --out build/work/pd_out_C`, schematic netlists of commit 1105798, mean over 280 to 300 ns):

| figure | tt | slow | fast |
|---|---|---|---|
| clk_out (V) | 0.000 | 0.000 | 0.000 |
| clk_outb (V) | 1.200 | 1.140 | 1.260 |
| cmp (V) | 1.200 | 1.140 | 1.260 |
| converter (µA) | 0.003 | 0.021 | 0.004 |
| corrector (µA) | 0.23 | 0.35 | 0.18 |
| detector (µA) | 0.003 | 0.008 | 0.002 |
| output CML buffer (µA) | 2.70 | 4.42 | 2.07 |
| bias cell (µA) | 0.12 | 0.29 | 0.08 |
| converter, corrector, detector running before `pd` (mA) | 1.41, 2.56, 0.082 | 1.07, 2.24, 0.066 | 1.59, 2.79, 0.104 |

The CML buffer's few µA with the bias stopped are outside this change.

## Load

Each of `out` and `outb` drives the serializer's clock input: four clock pins of kit flip-flops and 10 fF of wire (cap_cmim, 2.6 × 2.6 µm). The clock pin of sg13g2_dfrbp_1 is an inverter of the sg13g2_inv_1 size, so each pin is that inverter with 3 fF on its output for the flop's inner clock node. `cmp` drives 2.2 fF for the data pin of the logic's synchroniser. Both converter outputs are used, so no dummy load is needed.

## Bench

`benches/dcc.sp` (signoff bench `dcc`) drives the output CML buffer from a 4.05 GHz differential sine centred on the supply, through 127 Ω on each side, the tank's loss at resonance (Q = 10, 1 nH). The amplitude is the oscillator bench's least swing at each corner's supply: 0.77, 0.50 and 1.01 V differential peak at 1.2, 1.14 and 1.26 V. The chain is `cml_buf`, `output_converter`, `dcc` and `duty_det` with the load above. The trim bits and `lean` are static levels.

The deck runs the logic's trim counter in its `.control` block, each decision read from the transistor comparator. A decision is a pair of readings, one with `lean` low and one with `lean` high. Both high means the interval is above the band and the code steps down, both low means it is below and the code steps up, and anything else is inside the band. The search is binary from code 32 on "both high", then single steps until a decision is inside the band, the steps reverse (held at the last code), or an end code is reached with the decision still asking for more (`saturated` = 1).

In place of the logic's 32-cycle wait, each code runs a transient that gives the averages of `out` and `outb`, and the two readings start with the detector's capacitors preset to those averages (`.ic` on parameters, `alterparam` and `reset`), so the comparator decides on the settled averages. Further details of the run:

- A first run of 5.3 ns at code 32 gives the settled values of the CML buffer's bias (`ib_cml3`, the buffer's tail) and of the converter's input nodes, which every later run presets. The two nodes of each side's feedback switch are preset to that side's input value, which they equal at DC. The same run gives the converter's duty and swing and its edge rate.
- Each start from the operating point sets off a transient of the converter's coupling. At tt it moves the interval at code 32 by 0.5% with a 1.5 ns start and by 0.04% with a 3.5 ns start, so the averages are read from 3.5 ns. At ss and -40 °C it settles later, and where the converter's 20 to 80% edge is slower than 50 ps (53 ps there, 44 to 48 ps at the slow corner) the window starts at 6 ns.
- The averages come from the running integral of `out` and `outb` over four periods, read at both ends of the window. The readings are the comparator's output at the operating point of a 10 ps run.
- The trim bits change by `alter` for the averaging run, so each code needs one `reset`. A code already decided is not run again, since it decides the same way.
- A code at which `out` or `outb` stays still is a decision from the constant averages, like any other. Where the held code has no clock on both outputs, the duties are read from the averages (exact for an output that stays still), and where `outb` never rises after `out` does, `interval_pct` is the rest of the run from that rise, a lower bound that fails interval_high. The run fails where `out` never rises or where both toggle with edges missing.
- Every run takes a 5 ps step. At the slow corner a 2 ps step gave the same held code and figures within 0.01%.
- Every `meas` has a value that no result can take before it runs, and that value is checked before the result is used.

| figure | meaning |
|---|---|
| duty_pct | duty of the loaded `out` at the held code (rows duty_low, duty_high, duty_low_corners, duty_high_corners, duty_low_slow, duty_high_slow, duty_low_cold, duty_high_cold) |
| interval_pct | rise of `out` to rise of `outb` at the held code, in % of the period (rows interval_low, interval_high, interval_low_slow, interval_high_slow, interval_low_cold, interval_high_cold) |
| outb_duty_pct | duty of `outb` at the held code |
| trim_code | held code |
| decision_runs | codes simulated by the search |
| saturated | 1 where the search ends at code 0 or 63 still asking for more |
| buffer_duty_pct | duty of the converter's `outp` (the corrector's input) |
| buffer_swing_v | differential peak of the CML buffer's output |
| input_edge_ps | 20 to 80% rise of the corrector's input |
| step_ps | step limit of the search runs |

The planted fault `tests/faults/dcc_outb_extra_inverter.patch` feeds the `outb` path from the same converter output as the `out` path and gives it one inverter more, as in the first design. signoff's `[[fault]]` applies it to a copy and expects interval_low to fail.

### Trim hold

`benches/trim_hold.py` (signoff command bench `trim_hold`) runs the deck of `benches/dcc.sp` with the supply and temperature of one extreme (1.26 V and 125 °C, or 1.14 V and -40 °C) in place of the corner's, takes the held code, and runs the deck again at the other extreme from that code with single steps on the pair rule only. Both orders are run at each process corner, and the bench prints the least and greatest duty of `out` and interval at the second extreme (rows trim_hold_duty_low, trim_hold_duty_high, trim_hold_interval_low, trim_hold_interval_high, 49 to 51%), and `saturated` where a track ended at an end code (row trim_hold_saturated, at most 0). A search at the first extreme that saturates leaves no code to hold, and the bench fails. The bench shares its deck runner (`benches/deck_runner.py`) with the band-hold bench.

## Results

Schematic netlists, `signoff sim signoff/achillea.toml dcc` with the options below, run folders under build/signoff:

| folder | options |
|---|---|
| dcc_final_tt | `--corner tt` (tt and its 20 mismatch samples) |
| dcc_final_slow | `--corner slow` (slow, its 20 mismatch samples and ss, 1.14 V, -40 °C for the cold rows) |
| dcc_final_fast | `--corner fast --samples 0` |
| dcc_final_fasthot | `--corner fast --samples 0 --at vdd=1.14 --at temp=125` |

| figure | tt | slow | fast | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C |
|---|---|---|---|---|---|
| duty_pct (rows: 49 to 51) | 49.94 | 49.91 | 50.55 | 49.65 | 51.73 |
| interval_pct (rows: 49 to 51) | 50.17 | 50.10 | 50.18 | 50.19 | 50.32 |
| outb_duty_pct | 49.59 | 49.67 | 50.20 | 49.27 | 51.10 |
| trim_code | 33 | 32 | 34 | 32 | 34 |
| decision_runs | 6 | 6 | 6 | 6 | 6 |
| saturated | 0 | 0 | 0 | 0 | 0 |
| buffer_duty_pct | 49.76 | 50.02 | 49.92 | 51.41 | 50.22 |
| buffer_swing_v | 0.497 | 0.391 | 0.560 | 0.450 | 0.372 |
| input_edge_ps | 31.2 | 46.5 | 22.4 | 53.1 | 29.6 |
| CPU time of one run (s) | 17.3 | 16.2 | 22.0 | 22.5 | |

| mismatch run (20 fixed seeds) | duty_pct | interval_pct | outb_duty_pct | trim_code | buffer_duty_pct |
|---|---|---|---|---|---|
| tt | 49.37 to 50.47 (sigma 0.27) | 49.62 to 50.83 (sigma 0.35) | 48.87 to 49.98 | 24 to 45 | 48.67 to 51.08 |
| slow | 49.30 to 50.38 (sigma 0.29) | 49.36 to 50.84 (sigma 0.43) | 48.77 to 50.42 | 18 to 48 | 46.07 to 53.49 |

No sample saturated, and every search took six runs. The dcc and trim_hold benches of the fresh-clone CI runs of 0e53175 and 8077293 (cells and benches of commit 68178d6 with the trim-hold bench on the shared runner) gave the same duty, interval, held code and converter duty at tt, slow, fast and ss, 1.14 V, -40 °C, the same ranges of duty and interval over both mismatch runs, and the same trim-hold figures. The other columns were not compared. CPU time is user time of ngspice alone on the deck that signoff wrote, on a shared machine with a load of 4 to 6.

The ff, 1.14 V, 125 °C crossing holds the interval at 50.32% but the duty of `out` at 51.73%. No row covers that crossing. The latch's crossing point moves with temperature, so the duty minus the interval at code 32 runs from -0.61% at ss, -40 °C to +1.41% at ff, 125 °C with the 14/4 µm latch (fixed-code transients as above). Ratios of 12/5, 14/6 and 10/4 µm bring ff, 125 °C to +0.27 to +0.47% but ss, -40 °C and the slow corner to -0.8 to -2.2%, where the slow mismatch samples have no margin left, so 14/4 µm was kept.

The two crossings of process and passives, ss with bcs passives at 1.14 V and -40 °C and ff with wcs passives at 1.14 V and 125 °C, have no corner in the configuration. 8 ns transients at fixed codes (schematic netlists, outside CI) give:

| crossing | converter duty at code 32 | interval at code 16, 32, 46 | duty of `out` at code 32 |
|---|---|---|---|
| ss, bcs, 1.14 V, -40 °C | 49.38% | 44.31, 50.16, 55.18% | 49.46% |
| ff, wcs, 1.14 V, 125 °C | 50.63% | 47.62, 50.02, 52.21% | 51.46% |

The converter stays near 50% and the interval at the middle code near 50%, so both lie well inside the trim's reach. The duty of `out` at ff and 125 °C shows the latch's offset described above.

The planted fault was run on a copy of the project with the patch applied (schematic netlists, outside the project's folders). At tt (the fault run of the fresh-clone CI run of 0e53175) the search ends at code 63 with `saturated` = 1, the interval at 47.49% and the duty of `out` at 46.06%, so interval_low fails and the duty rows fail with it. At the fast corner (`signoff sim signoff/achillea.toml dcc --corner fast --samples 0` on the copy) the search holds code 3 with the interval at 51.99% and the duty of `out` at 50.43%, so interval_high fails while the duty rows pass. At the slow corner (`--corner slow --samples 0`) the search ends at code 63, where `outb` stays high and `out` is 27.0% high, so interval_high (a lower bound of 486.8%) and duty_low_corners fail. In the CI run of 0e53175 that slow run had no figure, because the bench then failed where the held code had no clock on both outputs, and signoff did not count the fault as caught. The averaging detector reads the extra inverter's delay as a duty error of the wrong sign, which is why the search runs to an end code (see Detector).


### Trim hold

Schematic netlists, `signoff sim signoff/achillea.toml trim_hold --corner C --samples 0 --out build/signoff/trim_hold_C`:

| corner | trimmed at 1.26 V, 125 °C, held at 1.14 V, -40 °C | trimmed at 1.14 V, -40 °C, held at 1.26 V, 125 °C |
|---|---|---|
| tt | code 34 to 33: duty 50.17%, interval 50.26% | code 33 kept: duty 50.79%, interval 50.11% |
| slow | code 33 to 32: duty 49.64%, interval 50.19% | code 32 kept: duty 50.18%, interval 49.95% |
| fast | code 35 to 33: duty 50.53%, interval 50.17% | code 33 kept: duty 51.45%, interval 50.11% |

A run of four decks took 51 s of CPU at the fast corner (user time of `signoff sim` with one core). The interval stays within 49.95 to 50.26% everywhere and no track saturated, but at the fast corner, 1.26 V and 125 °C the duty of `out` is 51.45% (51.65% where the search itself runs there), so trim_hold_duty_high misses at the fast corner. The cause is the one at ff, 1.14 V, 125 °C above. At code 32 the driver alone gives `out` 49.7% there and the output latch adds 1.8%, where it takes 0.6% off at tt. The sizes as built and three attempts, each from 8 ns transients at code 32 (duty minus interval, schematic netlists, outside CI):

| attempt | ff, 125 °C | ss, 1.14 V, -40 °C | tt | result |
|---|---|---|---|---|
| latch 14/4 µm, as built | +1.34% at 1.26 V | -0.61% | -0.26% | trim_hold duty 51.45% at the fast corner (bench) |
| latch 12/5, 14/6 and 10/4 µm | +0.27 to +0.47% at 1.14 V | -0.80 to -2.21% | -0.71 to -1.52% | best 10/4 µm, whose tt and slow duties would sit 0.7 to 1.0% below the interval and leave the slow mismatch samples no margin |
| buffer 12/6, driver 20/10 and latch 20/6 µm | -1.41% at 1.26 V | -6.04% | -3.78% | the spread between corners grew from 2.0 to 4.6% |
| latch 10/3 µm | +0.99% at 1.26 V | +0.06% | -0.05% | about 51.1% expected at the fast corner, and the duty's share of the slow mismatch rises from 0.34 to 0.45% sigma (ten seeds) |

The trim_hold_duty_high row at the fast corner is left missed. Holding the duty there needs an output stage whose crossing point does not move with temperature, or a second detector of the duty of `out`.

### Power-down switch

The figures with the power-down switch in the converter (commit 1105798, schematic netlists) come from `signoff sim signoff/achillea.toml dcc --corner slow --out build/signoff/pd_dcc_slow` (slow, its 20 mismatch samples and ss, 1.14 V, -40 °C) and, at tt and the fast corner, from the same deck as a bench without rows under a configuration outside the tree (`signoff sim build/work/pd.toml dcc_one --corner C --out build/work/dcc_Mp_C`, one run each). The values before are those of the table above.

| figure, before and after | tt | slow | fast | ss, 1.14 V, -40 °C |
|---|---|---|---|---|
| duty_pct | 49.94, 50.08 | 49.91, 50.21 | 50.55, 50.68 | 49.65, 49.45 |
| interval_pct | 50.17, 50.22 | 50.10, 50.31 | 50.18, 50.25 | 50.19, 50.15 |
| outb_duty_pct | 49.59, 49.60 | 49.67, 49.41 | 50.20, 50.17 | 49.27, 49.10 |
| trim_code | 33, 35 | 32, 36 | 34, 37 | 32, 34 |
| buffer_duty_pct | 49.76, 49.08 | 50.02, 50.30 | 49.92, 48.93 | 51.41, 54.38 |
| buffer_swing_v | 0.497, 0.520 | 0.391, 0.398 | 0.560, 0.600 | 0.450, 0.456 |
| input_edge_ps | 31.2, 30.0 | 46.5, 46.7 | 22.4, 20.8 | 53.1, 56.1 |

| slow mismatch run (20 fixed seeds), before and after | duty_pct | interval_pct | trim_code |
|---|---|---|---|
| before | 49.30 to 50.38 (sigma 0.29) | 49.36 to 50.84 (sigma 0.43) | 18 to 48 |
| after | 49.27 to 50.50 (sigma 0.30) | 49.56 to 50.72 (sigma 0.30) | 14 to 53 |

The duty of `outb` alone is printed as outb_duty_pct and judged by no row, because the trim holds the duty of `out` and the interval. On commit 371895e, where the cells and deck of the corrector bench are those of this change, `signoff sim signoff/achillea.toml dcc --corner slow --out build/work/dcc_slow` gave 49.41% at the slow corner, 49.02 to 50.67% (sigma 0.38) over the 20 samples and 49.10% at ss, 1.14 V, -40 °C, and repeated every figure of the slow and ss columns and the slow mismatch run above to the printed digit.

Every row of the dcc bench at the slow corner is still met, no sample saturated and every search took six runs. The held code is 2 to 4 higher. The 16 kΩ feedback settles more slowly after each restart of the sine than the 8 kΩ did, and the short averaging runs read a lower interval at a given code, by about 1.9% at the slow corner (4 codes at 0.48% a code). In the steady state the change is not seen: 30 ns transients at code 32 with the former and the new converter side by side, each with its own bias cell and buffer (build/work/conv.sp, `signoff sim build/work/pd.toml conv --corner C --out build/work/conv_C`), give an interval of the corrector's outputs of 50.06% with both at tt and 50.12% with both at the slow corner, and a converter duty of 49.92 against 50.01% and 49.67 against 49.77%. The converter duty and edge that the bench reads from its first run of 5.3 ns move for the same reason, most at ss, 1.14 V, -40 °C.

`signoff sim signoff/achillea.toml trim_hold --corner fast --out build/signoff/pd_trim_hold_fast` gives, trimmed at 1.26 V, 125 °C and held at 1.14 V, -40 °C, code 37 to 34 with a duty of 50.56% and an interval of 50.20%, and trimmed at 1.14 V, -40 °C and held at 1.26 V, 125 °C, code 34 kept with a duty of 51.38% and an interval of 50.04%. trim_hold_duty_high still misses at the fast corner (51.38% against 51.45% before), and the other trim_hold rows are met. The tt and slow corners of trim_hold were not run after the change.

### Power

`benches/power.sp` instantiates the output path as built here (`output_converter`, both of its outputs into `dcc`, and `duty_det` with `lean` low), each block on its own supply source. `signoff sim signoff/achillea.toml power --corner tt --samples 0 --out build/signoff/power_final` (the extracted pfd_cp, every other block on its schematic) gave 21.29 mW in all (row power, at most 90 mW), with 1.69 mW for the converter, 3.32 mW for the corrector and 0.07 mW for the detector, the output at 4.053 GHz in lock. The mirror-loaded converter and the first corrector took 1.49 and 2.56 mW in the same bench.

## Failures met

The first corrector (one shared trim path, one inverter more on the outb side, a mirror-loaded converter):

- Cause: the first corrector had two starved stages and a split at fanout 2 to 3 into an sg13g2_inv_4 and 20 fF. At the slow corner it stopped toggling above code 40, and the sum of the duties of `out` and `outb` moved between 97 and 107% with the code. Fix: one trim stage, fanout near 1, the load above, and a trim strength set at the slow corner.
- Cause: a pass gate in the out side to match the outb side's extra inversion, or a latch of half to three quarters of the driver, put the sum of the two duties 3 to 5% below 100%. Fix: plain inverters on both sides and a latch of a quarter of the driver.
- Cause: the comparator's first tail (2/2 µm) sat in triode with inputs at 0.6 V and gave 2 to 5 mV of offset at the slow corner. Fix: the wide pair in its own well and 4/1 µm tail devices.
- Cause: runs of under 2 ns read `out` up to 0.6% off while the CML buffer's bias drifted. Fix: the long first run and the presets.
- Cause: ngspice's `meas avg` read the difference of the averages of `out` and `outb` as 0.05, 6.1 and 5.2 mV over three windows of four periods on one run, where the running integral gives 1.9 to 2.2 mV. Fix: the running integral.
- Cause: windows anchored on `out`'s crossings failed where `out` did not toggle. Fix: fixed windows of four periods, edges read only where they exist, and the crossing measures listed in the bench's `may_fail`.
- Cause: at ss, 1.14 V and -40 °C the mirror-loaded converter gave a narrow, rounded high pulse (42.5%, 1.05 V peak), the trim stage widened the error, and the balance lay beyond code 63 (34.7% at code 63). At the slow corner with the 20 fixed seeds, the converter's duty spread over 33.7 to 59.6% and 11 samples missed the duty rows. `clk_outb` lagged `clk_out` by 15 to 30 ps, an interval of 56 to 63%, which the detector could not see. Fix: the present design.

The present design:

- Cause: a self-biased converter of 4/2 µm inverters (first stage into a 4/2 µm and an 8/4 µm stage, 100 fF of coupling) had a gain near 1 at 4 GHz at ss and 125 °C and did not reach the rails, and the corrector behind it did not toggle. Fix: a 10/5 µm first stage into two 8/4 µm stages, with 294 fF of coupling.
- Cause: a cross-coupled pair between the two converter sides at the self-biased nodes, or at the second stage, latched at the operating point or added hysteresis, and both outputs stuck at the slow corner. Fix: the latch only at the converter's outputs, at half their driver.
- Cause: without that latch the converter's duty was 59.7% on both sides at ss, 1.14 V, -40 °C, while the interval between its outputs stayed at 50.0%. Fix: the latch, 49.7 to 50.3% at the corners at code 31 (fixed-code transients).
- Cause: a converter biased from a shorted replica inverter through 2 to 4 kΩ, tried for faster settling, did not toggle at the slow corner and gave 45.6% at tt, because the bias no longer follows the inverter's own output. Fix: the feedback bias was kept.
- Cause: with mirrored codes and the quarter-size output latch of the first design, the duty of `out` followed its own path's duty error, 55.3% at an interval of 50.5% at the slow corner. A 12/6 µm latch put both duties near 48% at the slow corner. Fix: a PMOS-heavy latch above the driver's size (10/3 µm, then 14/4 µm, which lowered the sigma of the duty minus the interval over ten slow seeds at a fixed code from 0.55 to 0.37%).
- Cause: each search run restarts the sine, and the converter's coupling settles with its bias loop. With 16 kΩ of feedback and the first design's 0.55 ns start, the interval at code 32 read 47.9% against 50.1% settled, and the search held code 53 at tt with a duty of 52.6%. Fix: 8 kΩ (4 kΩ stopped the converter at ss, -40 °C) and a 3.5 ns start, which read 50.02% at tt with the 10/3 µm latch against 49.56 and 49.93% at 1.5 and 2.5 ns and 50.06% after 16 ns.
- Cause: at ss, 1.14 V, -40 °C the 3.5 ns start read 48.1% at code 32, against 50.2% with a 6 ns start. Fix: the 6 ns start where the converter's edge is slower than 50 ps.
- Cause: the first detector averaged a set-reset latch, set by a pulse from the rise of `out` and reset by one from the rise of `outb` (a NAND of the input and its delayed complement). With a NAND latch, `q` fell only to 0.48 V at the slow corner, loaded by the series NMOS and the rppd's capacitance. With pulses that drive both latch nodes and inverters before the rppd, it read the interval within 0.1% at every corner, but the offset of the detector alone, driven by ideal pulses over ten slow mismatch seeds, had a sigma of 1.6% (0.7% with every device doubled, 0.4% tripled, with one seed still at -1.1%). On the bench (`signoff sim signoff/achillea.toml dcc --corner slow` and `--corner tt` on that detector, folders since replaced) the slow samples held intervals of 47.2 to 82.0% with the latch stuck in one state at some codes, and the tt samples 48.6 to 51.4%, outside duty_low and duty_high. Fix: the average detector on the latched outputs.
- Cause: an output stage driven by pulses from each path's rising edge, with a cross-coupled latch, which would make the two averages a direct measure of the interval, stuck or reversed the direction of the trim at the slow corner, where the pulses grew to half a period. It was not kept.
- Cause: a deadband of 0.4 to 0.45% (2.5 µA in the lean source) held the interval at 50.4 to 50.5% at tt, because the binary search on "both high" ends just inside the upper edge of the band. Fix: 1.5 µA, a δ of 0.21 to 0.36%.
- Cause: the comparator's 2 × 2/4 µm mirror and second stage took 58 ns to follow `lean` with 3 mV at the inputs. Fix: 2 × 1/2 µm, 17 ns at tt with 2 mV at the inputs.
- Cause: the output latch's crossing point moves with temperature and process, so the duty of `out` lies 1.3 to 1.4% above the interval at ff and 125 °C and 0.6% below it at ss and -40 °C. The trim holds the interval, so the duty reaches 51.45% after a track at the fast corner, 1.26 V, 125 °C and 51.73% at ff, 1.14 V, 125 °C. No fix was kept (Trim hold, under Results).

The power-down switch (schematic netlists, bench `dcc_one` and the side-by-side deck under build/work/pd.toml, runs in build/work, at ss, 1.14 V, -40 °C unless named):

- Cause: a transmission gate of 3/6 µm between `first_p` and Rp, retuned to 6.4 kΩ, loaded `first_p`. The converter's edge went from 46.5 to 57 ps at the slow corner (held code 28), and at ss, 1.14 V, -40 °C its output no longer reached 1.6 times half supply in the settling run. At half supply the gate is near off there (6.7 kΩ for 4/8 µm, 3.7 kΩ for 2/4 µm at the slow corner). Fix: the switch away from `first_p`.
- Cause: a switch between two halves of the feedback, or between Rp and `gate_p`, with no bypass carried the feedback's AC current and rectified it. The halves' ends sat 8 to 15 mV apart at DC, and the converter stuck (duty 44.6% at code 41 with 4/8 µm between 3.4 kΩ halves, a search saturated at code 63 with 0.5/2 µm at `gate_p`, its PMOS in its own well). Fix: 294 fF across the switch, after which the halves' ends sit within 1 mV.
- Cause: with the bypass and 4 kΩ halves, the switch node swings by about 0.3 V, and its capacitance (a 4/16 µm gate, 58 ps edges after 16 ns against 51.5 ps) loaded `first_p`. With a 4 µm PMOS at `gate_p` and the 8 kΩ intact, the switch's capacitance cost `gate_p` its swing, and the settling run had no edge. Fix: 8 kΩ halves, which the bench's cold rows meet.
