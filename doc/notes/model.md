# Phase-domain model

## Design

`model/` is a Python package (NumPy, SciPy) that describes the loop in the phase domain about its lock point. Its parameters come from short transistor runs of the blocks at one corner, made by the command bench `model` (`benches/model.py`). Every figure it gives is a figure of the model fitted to those block runs, which simulate the extracted pfd_cp and the other blocks' schematics. The noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient.

### Open loop

The open-loop gain at the divider input is

G(s) = K_pd Z(s) (2π K_vco / s) / N · e^(-s t_div) · e^(-s T_ref/2)

| term | meaning | source |
|---|---|---|
| K_pd = I_cp / 2π | pump gain (A/rad) | I_cp is the slope at the lock lag of the fit to the pump's net charge per reference cycle against lag (see Spur path) |
| Z(s) | transimpedance from the pump current into `in` to `vctrl` | .ac of `lpf` with the idle pump on `in` and an oscillator core on `vctrl` at the lock voltage |
| K_vco | oscillator gain (Hz/V) | slope of the fitted tuning curve at the lock voltage, in the band that holds N f_ref |
| N | division ratio | 27 + 700/2^15 for the rows |
| t_div | divider delay, oscillator edge to fdiv | transistor run of the oscillator, buffer and divider |
| T_ref / 2 | sampling delay of a detector that acts once a reference cycle | the reference |

Within the simulated frequencies (1 kHz to 2 GHz) Z(s) is the simulated impedance, interpolated in log frequency. A network of R1, C1, C2, R3 and C3 is fitted to it from 3 kHz to 30 MHz, and it serves outside those frequencies and in the step response. At tt it fits within 4.5% (the distributed rppd and the varactor load are not in the network).

The closed loop from reference phase to output phase, divided by N, is H(s) = [G(s) / (1 + G(s))] e^(s t_div), because the divider delay is in the feedback path only. The bandwidth is the first frequency at which |H| falls to 1/√2, never the crossover of |G|. The phase margin is 180° + ∠G at the crossover.

### Noise

Each source's output phase noise S_φ (one-sided, rad²/Hz) is its density times the squared magnitude of its transfer to the output:

| source | density | transfer to the output phase |
|---|---|---|
| pump and bleed current | A²/Hz from .noise, weighted by duty | Z(s) (2π K_vco / s) / (1 + G) |
| filter resistors | V²/Hz at `vctrl`, `in` driven by the idle pump | (2π K_vco / s) / (1 + G) |
| oscillator | S_φ,vco from the impulse sensitivity and the tank's noise current | 1 / (1 + G) |
| divider | white edge jitter σ_t², 2σ_t²/f_ref s²/Hz | 2π f_vco H(s) |
| modulator | lines of its accumulated quantisation error through the pump curve | 2π f_vco H(s) |
| buffers | 2 S_v / A² of the CML buffer at its crossing | H(s) for the divider's buffer, 1 for the clock buffer |

The pump's noise is cyclostationary. The bleed conducts for the whole reference period, so its density carries full weight. The up source alone conducts for the lock lag t_0 (about 1.33 of 6.67 ns), both sources for the reset pulse t_rst, and neither for the rest:

S_i = S_bleed + (t_0 / T_ref) S_up + (t_rst / T_ref) S_both + (1 - (t_0 + t_rst) / T_ref) S_off

S_up and S_off come from .noise with the bleed off and the pump output held at the lock voltage, S_bleed with the bleed alone. Each state is set in the PFD flops of `pfd_cp` with ref and fdiv held low (see Bench).

The PFD cannot hold both sources on at DC, because its reset clears both flops, so S_both is estimated from the up-alone and down-alone runs. ngspice gives each noise generator's share of the output in both runs, and the two shares of each generator are combined as in phase, S_both = Σ_g (√S_g,up − √S_g,dn)². That is exact for a generator in one source's path, and it holds for the bias that both sources share, because the replica loop moves the up current with the down current. A generator in the bias therefore adds little while both sources conduct. The sum S_up + S_dn − S_off, which takes the two sources as uncorrelated, read 2.6 times too high in amplitude at 1 kHz and 3.7 times at 1 MHz. Against a deck outside the project that drove the pump's inputs of the tt schematic directly (both on, no wire loads), the estimate agrees within 0.2% up to 1 MHz, 2% at 10 MHz, 6% at 32 MHz and 9% at 100 MHz, and it reads 24% low at 1 GHz.

The oscillator's sensitivity g(θ) = Δφ/Δq (rad/C) comes from 20 charge kicks of 30 fC between the tank nodes in one transient, each at another point of the cycle and five periods after the one before. Its phase jump is the step between straight lines fitted through the zero crossings on either side, and a Fourier series to the third harmonic is fitted to the 20 points. The differential noise current S_i(θ, f) of the core, coil, bank and bias comes from .noise with the tank nodes held at eight points of the half cycle, v_d = A sin θ about the centre tap (the second half has the same noise). Then

S_φ,vco(f) = [⟨g² S_i(θ, f_osc)⟩ + ⟨g √(S_i(θ, f) - S_i(θ, f_osc))⟩²] / (2π f)²

where ⟨⟩ is the mean over the cycle. The second term is the up-converted low-frequency noise. Its weight is the mean of g, which is close to zero for the differential tank, so the tail's flicker noise, which reaches the phase through the common mode, is left out.

The divider's term is the output driver (sg13g2_buf_4) held at its switching threshold: the output noise integrated to 20 GHz over the slope of fdiv in the divider run gives σ_t for each edge. The ripple cells ahead of it are left out. The buffers' term is the CML buffer's output noise at f_osc with its inputs at the tank's common mode, over the swing measured in the kick run.

The reference is taken as noiseless. Its phase noise reaches the output through N H(s), so the source that feeds the IP adds its own share to the jitter given here: a white floor of L dBc/Hz adds N² · 2·10^(L/10) ∫|H|² df (rad²) over the band. No floor is added as a source, because the reference is not part of the IP, its noise depends on the source that is used, and no bench measures it. A floor chosen by the model would be a figure that nothing checks, and the jitter row would judge it along with the IP's own noise. The bench prints the statement beside jitter_ps, and the command in its jitter line. At -155 dBc/Hz the floor would add 39 fs rms at tt, which takes 1.307 ps to 1.308 ps (model, the closed loop of `build/work/model_tt_final`, evaluated outside the bench).

Jitter is σ_t = √(∫ S_φ df) / (2π f_vco) from 10 kHz to 75 MHz at 27 + 700/2^15 (to half the reference where that is lower), and each source's share of σ_t² is printed. The same integral from 1 MHz to 75 MHz is printed beside it (jitter_1m_75m_ps).

The phase noise L(f) at 10 kHz, 100 kHz, 1 MHz and 10 MHz from the carrier is the sum of every source's S_φ at that offset, halved (dBc/Hz), at the same word. The modulator's lines enter as a density, their power within a tenth of a decade about the offset divided by the width of that band, as in the noise plot. The bench prints pn_10khz_dbc_hz, pn_100khz_dbc_hz, pn_1mhz_dbc_hz and pn_10mhz_dbc_hz, and the command prints the same figures as phase_noise_10khz_dbc_hz and so on. Both are estimates, as the jitter is.

### Spur path

`model.mash` is a bit-exact copy of `rtl/mash.sv` (15-bit accumulators, shaped LSB dither, registered output, reset word 11). It computes each accumulator as a running sum, whose every step past a multiple of 2^15 is a carry, and the dither register's sequence, which repeats every 2^15 cycles, once. A record of nine modulator periods takes 0.04 s of CPU, where the cycle-by-cycle copy took 0.27 s, and both gave the same output for 64 words, each over 1 to 5 cycles and over nine periods. With an even fraction its words repeat every 2^15 reference cycles. The accumulated error at the divider output is

e[n] = Σ_{k ≤ n} (N[k] - N_frac) / f_vco

over whole modulator periods, after one period from release. The pump delivers Q(t_0 + e[n]) in cycle n, where Q is the simulated charge-against-lag curve and t_0 is the lag at which the mean of that charge over the sequence is zero. Q is a least-squares fit to the simulated points, a cubic on either side of zero lag with one value at zero (a quadratic on a side with fewer than eight points). Up pulses set the slope at positive lag and down pulses at negative lag, so the fit may bend at zero lag and is smooth elsewhere. The simulated points scatter by about 0.1 fC rms about the fit (about 1 ps of lag). Interpolation through them turned that scatter into fractional spurs of -35 to -66 dBc that changed from run to run, and the fit keeps it out. The residual of the fit is printed (charge_fit_rms_fc, charge_fit_nooffset_rms_fc). Divided by I_cp it is the timing error that the loop sees: e[n] where the curve is straight, and e[n] plus a folded part where it bends. That timing error, over eight modulator periods with a four-term Blackman-Harris window, gives a line every 8 bins. Each line passes through 2π f_vco |H(f)|, and a phase tone of peak φ gives φ/2 in each sideband (dBc).

The curve with the bleed sets the spurs with the offset (frac_spur_150_dbc, frac_spur_700_dbc). The curve with the bleed off runs through zero lag, where the up and down sources take turns and their mismatch folds the error. It sets frac_spur_150_nooffset_dbc.

The fractional spurs are located in the folded part without the offset, the timing error less e[n] from the curve without the bleed. It holds what the pump curve's bend adds, so where the curve is straight it is zero. Its record repeats every 2^15 cycles, so its spectrum is a set of lines f_ref / 2^15 apart (every eighth bin), and the four-term window leaks nothing from one line into the next. Each line is taken to the output through 2π f_vco |H|. A line's prominence is its level above the median of its 60 neighbours on that grid, which are the lines within 32 of it with the nearest 2 on either side left out, folded about DC and f_ref / 2 as the spectrum is. The spur is the most prominent line of the whole grid, and it must stand at least 10 dB out.

spur_location_error_pct is the worse, over X = 150 and 700, of |f_s - f_X| / f_X, where f_X is X f_ref / 2^15 folded about f_ref / 2 and f_s is the most prominent line. A word whose most prominent line stands less than 10 dB out stops the model with an error, and the bench fails. For each word the bench prints the spur's error, frequency, height above the median and output level (spur_X_location_error_pct, spur_X_location_mhz, spur_X_prominence_db, spur_X_level_dbc). spur_X_nooffset_mhz is the strongest output line overall and folded_spur_X_nooffset_mhz the strongest folded one.

The whole output spectrum without the offset is not used for the location, because the modulator's own shaped error has lines that stand 10 dB out in clusters. With the shaped error alone, as from a straight pump curve that folds nothing, line 699 stands 10.4 dB out at every corner, 0.14% from 3.204 MHz, so the whole spectrum would meet the row at X = 700 with no fractional spur at all. The folded part has such lines as well, about half as many. The nearest line that stands 10 dB out is therefore no test of the fundamental, which is why the figure takes the most prominent line. At X = 700 lines 693 and 715 stand 10 dB out at every corner, so with the fundamental missing the nearest such line would still read 1.00% and meet the row. The most prominent line is the fundamental at every corner and word. Without it the most prominent lines lie near f_ref / 2, between 69 and 72 MHz, and the figure would read over 2000%. The margin is thin at X = 700, where the runner-up stands 1.0 dB (tt) and 1.1 dB (fast) below the fundamental:

| word, corner | fundamental above its neighbours (dB) | runner-up, line (MHz), above its neighbours (dB) | lines 10 dB out | nearest other line 10 dB out |
|---|---|---|---|---|
| X = 150, tt | 23.0 | 15698 (71.86), 18.7 | 451 | 155, 3.3% |
| X = 150, slow | 23.2 | 15698 (71.86), 15.9 | 97 | 96, 36% |
| X = 150, fast | 23.8 | 15698 (71.86), 18.1 | 581 | 123, 18% |
| X = 700, tt | 24.0 | 15733 (72.02), 23.0 | 1128 | 693, 1.00% |
| X = 700, slow | 25.0 | 15115 (69.19), 16.6 | 287 | 693, 1.00% |
| X = 700, fast | 24.8 | 15427 (70.62), 23.7 | 1160 | 693, 1.00% |

The table is the model on the parameters of the model bench runs under Figures, evaluated outside the bench. The runner-up and the nearest other line leave out the fundamental and the two lines either side of it.

offset_margin_ps is t_0 less the modulator's full phase-error span, max e - min e, the smaller over X = 150 and 700. The span is about 0.96 ns at both words.

### Spur grid

The fractional spur of a word is the measure of the frac_spur rows, the largest output line with the offset (`word_spurs` in `model.report`, the first line that the command lists). `model.grid` holds 127 words across the divide range 26.33 to 27.67:

| words | count | why |
|---|---|---|
| even steps of the ratio, the ends rounded inwards to the LSB | 64 | the range as a whole |
| 27 ± 1, 2 and 3 LSB | 6 | near-integer words, where the fractional spur falls inside the loop bandwidth (1 and 32767 run without the dither) |
| 26.5 and 27.5, and 1 LSB either side of each | 6 | half-integer words, the shortest pattern |
| quarters, eighths, sixteenths and thirty-seconds inside the range | 40 | patterns of 8 to 64 cycles |
| 27 + 2^15/2^k for k = 6 to 12 | 7 | dyadic patterns of 128 to 8192 cycles towards the integer |
| the words nearest to the thirds | 4 | near-rational words with a slow drift |

`make spur-grid` evaluates every word at the three corners from the committed parameter files, writes doc/spur_grid.csv and draws doc/plots/spur_grid.png (`scripts/spur_grid.py`). It takes about 70 s of CPU, and runs outside CI.

The model bench judges a subset, `SPUR_WORDS` in `model.report`: every word that came within 10 dB of the limit at any corner in the grid, and the half-integer 27 + 16384/2^15. It prints the worst of them as frac_spur_worst_dbc with its word and frequency (frac_spur_worst_integer, frac_spur_worst_fraction, frac_spur_worst_mhz), and the project row frac_spur_worst holds it to the specification's -40 dBc at every corner. Each word costs about 0.17 s of CPU. A word outside the set is judged only by the grid, so the set must be taken again from the grid whenever a change moves the spurs.

The worst words are the dyadic ones, whose denominator is 4, 8 or 16. For X = 2^15/2^k the first accumulator returns to zero every 2^k cycles, the second doubles that period, and the modulator's output repeats every 2^(k+1) cycles (divisions 28, 27, 29, 26 at 27.5, and 29, 25, 30, 25, 28, 27, 28, 26 at 27.25). Its accumulated error then holds lines at multiples of f_ref/2^(k+1), which the loop passes with its skirt. The error shaping rises and the loop's transfer falls, so the lines from 9 to 28 MHz come out highest. The dither does not break these patterns. It adds (1 - z^-1)(1 - z^-14) of a pseudo-random bit to the first accumulator, which moves that accumulator's content by at most one LSB from the undithered pattern, so it decides only the carries where the pattern sits on the boundary. It moves each line by 7 lines of the grid (32 kHz), to one side or to both, and takes 1 to 4 dB off it. Words one LSB away have patterns of 2^15 cycles, and their spurs read -71.2 to -72.8 dBc at tt beside the words 26.875, 27.125, 27.25, 27.5 and 27.0625. The figures of this section are the model at tt on the committed parameters, evaluated outside the bench, unless a corner is named.

These spurs belong to the linear path. The largest line reads the same within 0.1 dB with the offset and without it (-53.1 dBc at 37.47 MHz at 27.5, -49.4 dBc at 18.78 MHz at 27.25), and the folded part without the offset holds it 43 dB lower at 27.5 (-96.5 dBc at 37.47 MHz), so neither the pump curve's bend nor the bleed sets it. A loop that runs rtl/mash.sv would show them, within the accuracy of the continuous-time transfer at a quarter of the reference (the pump's charges are an impulse train, whose spectrum at 37.5 MHz is that of the sequence). The image of each line about the reference (f_ref - f, 112.53 MHz for 37.47 MHz) lies above half the reference and is not listed.

The offset does act at low frequency. At 27.25 without the offset, the bend at zero lag folds the pattern into a line at 32 kHz, the dither's shift, where the loop passes everything, and that line reads -48.5 dBc. With the offset the same line reads -69.2 dBc at tt.

At slow the curve with the bleed bends as well. Its fitted slope rises from 85.0 µA to 87.0 µA across the quarter word's lags (1.11 to 1.85 ns), against 98.74 to 98.94 µA at tt, and the bend folds the quarter words into the same 32 kHz line at -48.2 dBc (26.75) and -48.4 dBc (27.25), which makes them the worst words at slow. The bend comes mostly from the sweep's last point. From 2.25 to 2.4 ns the simulated charge rises at 97 µA, where every step from 0.6 to 2.25 ns rises at 83.9 to 87.6 µA, and the cubic fit follows it. A copy of the slow parameters without that point (a diagnosis, not the model) gives a slope of 85.4 to 86.1 µA across the same lags and -51.4 dBc at 18.72 MHz for 26.75, the linear line. Whether the pump's up source really steepens there (a 2.4 ns up pulse at 1.14 V and 125 °C) or the deck's last cycle differs was not found, and the model keeps the point.

#### The half-integer word

At 27 + 16384/2^15 the spur of -53.1 dBc lies at 37.468 and 37.532 MHz, a quarter of the reference less and more 32 kHz. It is not the fractional spur at X f_ref/2^15 folded about half the reference, because that spur lies on half the reference itself (75 MHz), where a detector that samples at f_ref cannot put a line apart from its image, and where the model lists nothing. The line is the modulator's four-cycle pattern, a real mechanism of the modulator as built and no artefact of the model. Without the dither (a diagnosis on a copy, not the RTL), the same word gives one line at 37.500 MHz at -49.1 dBc.

The spur-location measure does not serve at such words. At 27.5 its expected line is line 16384, half the reference, which the line spectrum leaves without a level, and the most prominent folded line is 37.50 MHz, 37.5 dB above its neighbours at -93.7 dBc, which reads 50% off. At 27.25 it reads 49.9% (56.22 MHz), at 27.125 250% (65.59 MHz) and at 27.0625 650% (70.28 MHz). The folded part of a short-pattern word is itself a short pattern, whose lines gather about the multiples of f_ref/2^(k+1), and the most prominent of them need not be the one at X f_ref/2^15. The row spur_location judges X = 150 and 700 only, whose patterns are 2^15 cycles long, and it is not affected (tt figures, `python3 -m model --corner tt --integer 27 --fraction F`).

### Phase-step response

`step_response(parameters, initial_error, reference_times)` gives the model's phase error after a phase step. The phase error is the lag of the divider edge behind the reference edge less t_0, in seconds, and initial_error is its value at the first reference time. The loop starts at the lock voltage with the oscillator on frequency. In each reference cycle the pump's charge Q(t_0 + e) enters the fitted network halfway through the up pulse, the oscillator integrates K_vco (v_ctrl - v_lock), and the next divider edge moves by the phase gained between two read points, t_div before the divider edges, over f_vco. The states are stepped exactly (matrix exponential). The modulator is left out of the step response.

The loop bench compares this with the settling run. loop.step_error_pct is the rms over the settling run's reference edges (from the first to the one where the run has settled to 1 ps) of the difference between the run's phase error, with the modulator's accumulated error taken out, and the model's, divided by the absolute initial error, in percent.

## Bench

`benches/model.py` is the command bench `model`. It reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, inlines the SPICE levels (coil, oscillator, divider), writes its own `.spiceinit` into each run folder and runs ngspice there, in at most `MODEL_WORKERS` processes at once (three unless set, one under `make signoff`). It exits non-zero when a run fails, when a measurement is missing or out of range, or when the model cannot be evaluated. It writes nothing outside its own folder and reads no other bench's results. The reach (reach_hz) is read back from the fit's own runs of bands 0 and 15 at 0.6 V, because the runner returns a run already made on the same deck rather than making it again. The measurement and the model are importable: `measure_blocks(runner)` returns the parameters, `figures(parameters)` the printed figures, and `step_response(parameters, initial_error, reference_times)` the phase-step response.

| run | deck | what it gives |
|---|---|---|
| oscillator fit | benches/loop_vco.sp (through the loop bench's `fit_oscillator`) | the band that holds 4.0532 GHz, the lock voltage and K_vco, and the reach (bands 0 and 15 at 0.6 V) |
| charge_bleed | benches/model_charge.sp | net pump charge per cycle at 21 lags from -0.6 to 2.4 ns, bleed on; the reset pulse |
| charge_no_bleed | benches/model_charge.sp | the same at 11 lags from -0.6 to 0.9 ns, bleed off |
| filter | benches/model_filter.sp | Z(f) from 1 kHz to 2 GHz and the filter's noise at `vctrl`, the pump idle |
| noise | benches/model_noise.sp | .noise of the pump with the bleed alone, the up or the down source alone, and all off, one run each with every generator's share; the CML buffer at its crossing and the divider's output driver at its threshold in the run with all off |
| divider | benches/model_divider.sp | divider delay and fdiv slope at word 11, driven by the oscillator at the lock point |
| isf | benches/model_isf.sp | the 20 kicks, the tank and buffer swings |
| tank | benches/model_tank.sp | the tank's differential noise current at eight points of the cycle |
| supply | benches/supply.sp, benches/supply_ac.sp (through `pushing` in benches/supply.py) | the oscillator's static pushing at the lock band with the control moved with the supply by ±20 mV, and the small-signal transfer from the supply to the varactors and the tail gate at 1 and 10 MHz (filter notes, Supply reference) |

Every deck places the PFD and pump as one cell, `pfd_cp` (instance `xpc`), as the drawn layout will be. The divider deck keeps it as the load of fdiv, with the pump disabled and its output held. The nets inside the cell are named in the decks as in the schematic (`xpc.xpfd.qup`). The extracted netlist is flat, where that net is `xpc.xpfd_qup`, so `cell_net` in `benches/loop.py` rewrites such names when `$SIGNOFF_NETLIST` holds no `.subckt pfd`, and a run fails when ngspice reports an `.ic` or `.nodeset` on a net that does not exist.

The filter and noise runs need the pump in a set state at the operating point. A `.nodeset` on the flops' latches is lost in the gmin or source stepping that these operating points need, so each run is preceded by a preset run of the same deck: a 2 ns transient whose operating point holds the latches by `.ic` through every stepping method. Its last point gives every node a `.nodeset`, Newton starts from there in the run itself, and the bench stops when up and dn at that operating point are not those of the state meant.

The charge decks drive the PFD from ref and fdiv through kit inverters with 40 ps edges. fdiv is a piecewise-linear source whose lag changes each reference cycle, one cycle a lag in rising order after three settling cycles, and the charge is integrated from 2 ns before each reference edge to 2 ns before the next. fdiv stays high for 1.5 ns, so no edge of ref, fdiv or the pump pulse falls within 0.7 ns of a window boundary at any lag. The lag is measured at the PFD inputs. The pump output is held at the lock voltage, because with the filter on it each cycle's charge moves C2 by up to 60 mV, which relaxes over 20 ns and moves the next cycle's charge.

The bench's `.spiceinit` takes only the kit's OSDI lines, so every deck runs on ngspice's default sparse solver. KLU would break `.noise`.

### Run time of the charge and sensitivity runs

Copies of the tt decks with `rusage` after the transient (build/work/cpu_pump/model/tt) give the cost of these runs on one thread of a loaded machine:

| run | time points | Newton iterations | CPU (s) |
|---|---|---|---|
| charge_bleed | 11 391 | 35 575 | 88.5 |
| charge_no_bleed | 6 753 | 21 840 | 53.4 |
| isf | 10 277 | 32 237 | 55.0 |

A charge cycle holds about 410 points. About 100 lie in the quiet part of the cycle at the 20 ps step limit, and the rest follow the ref, fdiv and pump edges at reltol = 1e-4. A 30 ps limit removed 21% of the points, but it moved the lags read from the fdiv edges by up to 0.6 ps, the charges by up to 0.41 fC and the reset pulse by 1 ps, which moved frac_spur_150_nooffset_dbc from -63.1 to -64.1 dBc and offset_margin_ps from 397.8 to 395.9 at tt. The limit was kept. The three settling cycles stay as well. All at -0.6 ns, the second settling cycle's charge differs from the third's by 0.08 to 0.15 fC at the three corners, and the third's from the first measured cycle's by up to 0.11 fC (tt), so one settling cycle fewer would move the first points by about the 0.1 fC of scatter that the charge fit is there to hide.

The operating point of each charge run fails dynamic and true gmin stepping and is found by source stepping, about 1 550 iterations in all. With `.options gminsteps=0` the charge curves were equal to the last digit at tt, slow and fast, but the runs took 87.4 and 55.5 s against 88.5 and 53.4 s, because these iterations are cheap in a deck without the oscillator. The deck was left as it was.

In the isf run half the steps sit at the 4 ps limit and a quarter are below 1.9 ps, set by the tank's own waveform at the default tolerance, uniformly over the 105 periods. The operating point takes 273 iterations. The kick spacing and count set the sensitivity figures, so nothing was cut there.

### Run time of the divider run

A copy of the tt divider deck of a model bench run (build/work/cpu_divider/mdiv) with `rusage` after the transient took 99 s of CPU: 5839 time points and 18751 iterations over its 17 ns, and 523 iterations for the operating point, which converges by dynamic gmin stepping. The run must hold the first fdiv edge, which comes from the operating point (0.70 to 1.62 ns from fast to slow in the model bench runs), and two whole cycles of 27 input periods after it. Its third edge lies at 13.9 to 15.2 ns, so at most 1.8 ns could go, and the length was kept (see Failures met). With KLU the same run took 118 s for 18809 iterations, and its delay moved by 0.02 ps and its edge slope by 1.5%, so the deck stays on the sparse solver. Nothing was changed.

## Figures

Every figure below is the model's, fitted to block runs of the extracted pfd_cp with the other blocks on their schematics, from `MODEL_WORKERS=2 signoff sim signoff/achillea.toml model --corner C --out build/work/model/C` for C = tt, slow and fast, on the working tree that became commit 9a9d646. Every figure that a row judges is equal in every printed digit to the fresh-clone run of cc33566. The jitter and its shares are estimates, with the reference taken as noiseless.

| figure | tt | slow | fast |
|---|---|---|---|
| band holding 4.0532 GHz | 8 | 11 | 5 |
| lock voltage (V) | 0.686 | 0.750 | 0.527 |
| K_vco at lock (MHz/V) | 117.4 | 113.2 | 108.7 |
| reach, bands 0 and 15 at 0.6 V (GHz), model.reach_low_ghz and model.reach_high_ghz | 3.7854 to 4.3107 | 3.6477 to 4.2016 | 3.9120 to 4.4165 |
| I_cp, slope at lock (µA), model.icp_ua | 98.86 | 85.8 | 115.2 |
| bleed (µA), model.ioff_ua | 19.72 | 17.11 | 22.89 |
| reset pulse (ns) | 0.591 | 0.850 | 0.425 |
| divider delay (ps) | 910 | 1189 | 721 |
| tank swing, differential peak (V) | 0.92 | 0.76 | 1.07 |
| charge fit residual, with and without bleed (fC rms) | 0.177, 0.055 | 0.265, 0.152 | 0.133, 0.051 |
| model.lock_lag_ns | 1.345 | 1.480 | 1.315 |
| model.bw_mhz | 1.427 | 1.320 | 1.414 |
| crossover (MHz), not the bandwidth | 0.910 | 0.844 | 0.899 |
| model.pm_deg | 58.83 | 60.30 | 55.61 |
| model.jitter_ps (estimate, reference noiseless) | 1.329 | 1.426 | 1.182 |
| share: pump up source (%) | 68.3 | 66.8 | 67.6 |
| share: bleed (%) | 14.9 | 13.2 | 15.2 |
| share: reset pulse, both sources (%) | 4.9 | 6.8 | 3.6 |
| share: modulator (%) | 6.4 | 4.5 | 9.4 |
| share: divider (%) | 4.1 | 7.1 | 2.6 |
| share: oscillator (%) | 0.60 | 0.38 | 0.90 |
| share: filter resistors (%) | 0.86 | 1.11 | 0.66 |
| share: pump idle, buffers (%) | below 0.01 | below 0.01 | below 0.01 |
| up duty, reset duty (%) | 20.2, 8.9 | 22.2, 12.8 | 19.7, 6.4 |
| model.frac_spur_150_dbc (at MHz) | -68.81 (8.578) | -70.27 (0.536) | -68.57 (8.578) |
| model.frac_spur_700_dbc (at MHz) | -67.41 (13.76) | -68.24 (0.050) | -66.99 (13.76) |
| model.frac_spur_150_nooffset_dbc (at MHz) | -57.71 (0.687) | -57.43 (0.687) | -51.77 (0.687) |
| strongest output line at X = 700 without the offset (MHz) | 13.76 | 13.76 | 0.050 |
| strongest folded line without the offset, X = 150 and 700 (MHz) | 0.687, 0.050 | 0.687, 3.204 | 0.687, 0.050 |
| model.spur_location_error_pct | 0 | 0 | 0 |
| X = 150: most prominent line (MHz), height above the median (dB), level (dBc) | 0.687, 23.0, -57.7 | 0.687, 23.2, -57.4 | 0.687, 23.8, -51.8 |
| X = 700: most prominent line (MHz), height above the median (dB), level (dBc) | 3.204, 24.0, -69.8 | 3.204, 25.0, -70.0 | 3.204, 24.9, -64.7 |
| model.offset_margin_ps | 388 | 522.7 | 357.9 |

With the spurs taken from the fitted curve, the largest line with the offset lies at 8.578 MHz (X = 150) and 13.76 MHz (X = 700) at tt and fast, and at 536 kHz and 50 kHz at slow. Without the offset the folding at the zero-lag bend puts a spur at 687 kHz for X = 150 and at 3.204 MHz for X = 700. At tt and fast the folded lines of X = 700 lie within a few dB of each other across the band, and the strongest is a floor line at 50 kHz, not the fundamental, which is why the first measure missed (see Attempts). The fundamental stands 24.0 to 25.0 dB above the median of its neighbours. The sampling delay (T_ref/2) takes about 1.1° of margin and the divider delay about 0.2°.

At slow the loop bench's fit now takes band 11 at 0.750 V rather than band 12 (loop notes, Failures met), where K_vco is lower and the pump's lock lag longer, so the bandwidth falls to 1.32 MHz and the offset margin rises. The logic's search keeps band 12 at slow, where the target needs about 0.44 to 0.47 V and K_vco is 143.4 MHz/V (pump notes), so every slow figure of this bench is for a band that the IP does not use. No run of the bench in band 12 with the present filter is recorded.

The filter before the phase-margin repair (C3 = 1.5 pF, R3 = 4.72 kΩ, C2 = 1.5 pF, 40 units of C1) gave a margin of 51.67, 50.16 and 49.95° and a bandwidth of 1.459, 1.680 and 1.491 MHz at tt, slow and fast (`--out build/work/model/C`, fit at 5 ps), and a jitter of 1.316, 1.428 and 1.180 ps. The smaller C2 and C3 let more of the modulator's shaped error through above the bandwidth, so the fractional spurs with the offset, which are lines of that error, rose by 3.2 to 4.4 dB, and the modulator's share of the jitter rose. The filter values and every filter tried are in the filter notes.

The pump's up source sets most of the jitter. Its .noise density at the lock voltage is 24 pA/√Hz at 1 MHz against 5 pA/√Hz of the bleed, which carries one fifth of its current. Both carry the bias cell's noise, which the model adds as if it were independent.

The bench runs about 4.5 minutes of ngspice at one corner on one worker. Its figures take about 4.1 s of CPU at each corner (tt, slow and fast from the committed files, evaluated outside the bench), of which the 19 words of frac_spur_worst take about 3.2 s. Before the running-sum modulator the figures took 2.7 s without those words.

### Spur grid, phase noise and the three corners

The tables below are the model's, fitted to block runs of the extracted pfd_cp with the other blocks on their schematics. The bench figures come from `MODEL_WORKERS=1 signoff sim signoff/achillea.toml model --corner C --out build/work/model_final/C` on commit db3db9d, whose parameters equal the committed files in every value. Those files come from `MODEL_WORKERS=1 make model-parameters MODEL_CORNER=C` (runs in build/work/model/C), on commit 2063b84 for slow and fast and c188714 for tt, each named in its file. The tt parameters equal those of the file before in every value. The grid figures come from `make spur-grid` on the same files. The phase noise and jitter are estimates from .noise and simulated sensitivities, with the reference noiseless.

| figure, 27 + 700/2^15 | tt | slow | fast |
|---|---|---|---|
| model.pn_10khz_dbc_hz | -87.4 | -86.7 | -88.13 |
| model.pn_100khz_dbc_hz | -93.86 | -92.31 | -95.15 |
| model.pn_1mhz_dbc_hz | -96.56 | -96.59 | -97.79 |
| model.pn_10mhz_dbc_hz | -118.9 | -120 | -118.8 |
| model.jitter_ps, 10 kHz to 75 MHz (ps rms) | 1.329 | 1.426 | 1.182 |
| model.jitter_1m_75m_ps, 1 to 75 MHz (ps rms) | 0.7729 | 0.7308 | 0.7137 |

Below 1 MHz the pump's up source and the bleed set the phase noise, and the band from 1 MHz holds 34, 26 and 36% of the jitter's square at tt, slow and fast.

| spur (dBc, at MHz) | tt | slow | fast |
|---|---|---|---|
| worst of the 127 grid words | -49.00 (9.343) at 26 + 28672/2^15 | -48.22 (0.032) at 26 + 24576/2^15 | -48.72 (9.343) at 26 + 28672/2^15 |
| model.frac_spur_worst_dbc, the bench's 19 words | -49.00 | -48.22 | -48.72 |
| 27 + 16384/2^15 (27.5) | -53.06 (37.468) | -55.11 (37.468) | -52.40 (37.468) |
| 26 + 16384/2^15 (26.5) | -52.74 (37.468) | -54.79 (37.468) | -52.08 (37.468) |
| sixteenths, 10 words | -49.9 to -49.5 | -51.5 to -51.1 | -49.6 to -49.2 |
| eighths, 6 words | -51.3 to -49.0 | -53.2 to -50.6 | -49.9 to -48.7 |
| quarters, 2 words | -49.4 to -49.3 | -48.4 to -48.2 | -48.9 to -48.8 |
| thirty-seconds, 22 words | -53.5 to -52.0 | -55.6 to -53.8 | -52.6 to -51.6 |
| 27 + 2^15/2^k, k = 6 to 12 | -67.4 to -55.8 | -65.9 to -57.1 | -67.1 to -55.8 |
| 64 even words | -72.9 to -61.3 | -73.2 to -60.0 | -72.5 to -60.8 |
| near-integer and near-half words, 10 | -72.8 to -67.8 | -71.4 to -66.7 | -72.5 to -67.5 |
| words nearest the thirds, 4 | -72.8 to -72.2 | -71.2 to -69.6 | -72.3 to -71.7 |

Every word meets the specification's -40 dBc, by 8.2 dB at the worst (26.75 at slow). These words come within 10 dB of the limit, that is above -50 dBc:

| corner | words above -50 dBc | line | cause |
|---|---|---|---|
| tt | both quarters, the eighths 26.875 and 27.125, all ten sixteenths (14 words) | 9.34 or 9.41 MHz, 18.72 or 18.78 MHz for the quarters | the modulator's short pattern through the linear path |
| slow | both quarters | 32 kHz | the pattern folded by the bend of the slow charge curve with the bleed |
| fast | both quarters, all six eighths, all ten sixteenths (18 words) | as at tt, 28.09 or 28.16 MHz for 26.375, 26.625, 27.375 and 27.625 | the modulator's short pattern through the linear path |

The two worst even words, 27 + 3136/2^15 and 26 + 29632/2^15 (-61.3 and -61.4 dBc at tt), have fractions that are multiples of 64, patterns of 1024 cycles, and the next ones (-64.0 dBc) multiples of 16.

![largest fractional spur over the grid of words, model](../plots/spur_grid.png)

The supply runs (four static runs of 6 ns, two of them here, and one small-signal run) add about 20 s at a corner.

The supply figures of the model bench (`MODEL_WORKERS=1 signoff sim -j 1 signoff/achillea.toml model --corner C --out build/work/model/C`, filter returned to vdd), estimates for 1 mV of ripple through the oscillator alone:

| figure | tt | slow | fast |
|---|---|---|---|
| model.supply_static_mhz_v | -50.1 | -17.24 | -43.12 |
| model.supply_pushing_1mhz_mhz_v | 41.39 | 12.66 | 40.76 |
| model.supply_spur_1mhz_dbc | -33.16 | -43.35 | -32.87 |
| model.supply_pushing_10mhz_mhz_v | 63.73 | 32.2 | 59.51 |
| model.supply_spur_10mhz_dbc | -49.58 | -55.58 | -50.17 |

The divider's delay adds to the 1 MHz spur in band (filter notes, Supply reference).

## Command

`python3 -m model --fref 150e6 --integer 27 --fraction 700 --modulus 32768 --parameters model/corner_tt.json` prints the bandwidth, margin, jitter with its shares, the jitter from 1 MHz to 75 MHz, the phase noise at 10 kHz, 100 kHz, 1 MHz and 10 MHz, the offset margin, the five largest spurs with and without the offset, and the most prominent line of the folded error without the offset with its distance from X f_ref / 2^15, its height above its neighbours and its level. `--corner tt`, `slow` or `fast` stands for `--parameters model/corner_C.json` of that corner, and exactly one of the two must be given. It runs in the project's venv, which `make venv` makes in a fresh clone (`make venv && .venv/bin/python3 -m model ...`). It takes any reference, integer part and fraction that the IP can make. The modulus is the modulator's 2^15. The bleed's charge per cycle is moved to the given reference period. K_vco, the noise densities and the charge curves stay those measured at 4.0532 GHz and 150 MHz, so figures far from that point are extrapolations, and a word whose lag runs past the measured lags stops with an error.

The command exits with a message and status 1 (2 for an argument that argparse refuses) on any of these inputs:

| input | refused | message |
|---|---|---|
| --spurs | outside 1 to 50 | the range |
| --fref | inf, nan, zero or negative | a positive number of Hz |
| --integer | the modulator's swing of -3 to +4 about it leaves the divider's 23 to 31 | the swing, the divider's range and the integer parts 26 and 27 |
| --fraction | outside 0 to 32767 | the range |
| output, f_ref (integer + X / 2^15) | outside the reach that the parameter file holds | the corner and the reach |
| --modulus | other than 32768 | the modulus |
| --corner | other than tt, slow and fast, or given with --parameters | the choices (argparse) |

The integer parts are held to 26 and 27 in integer mode (fraction 0) as well, although the modulator does not swing there, because the datasheet gives them for every word. Integer mode prints no spur lines. The reach is that of bands 0 and 15 at 0.6 V (Bench), so it lies inside the bands' whole span and refuses some outputs that the loop could still lock to. At tt it runs from 3.7854 to 4.3107 GHz, so 150 MHz × 26.0 (3.90 GHz) is answered there, while 150 MHz × 28.0 and 100 MHz × 31.0 are refused by the divider's range.

`model/corner_tt.json`, `model/corner_slow.json` and `model/corner_fast.json` are generated. `make model-parameters MODEL_CORNER=C` runs the model bench at that corner (`signoff sim signoff/achillea.toml model --corner C --out build/work/model/C`) and copies its parameters with `scripts/take_parameters.py`, which adds the commit that the run was made on to the file's note and says so when the tree held changes not committed. The committed files come from the runs under Spur grid, phase noise and the three corners. A change of the filter's capacitor reference, which leaves its small-signal values as they are, leaves the files valid. `make model-plot` draws doc/plots/noise_tt.png from the tt file with `scripts/plot_noise.py`.

![phase noise by source at tt, model](../plots/noise_tt.png)

## Tests

| test | what it checks |
|---|---|
| tests/test_model_mash.py | the Python modulator against rtl/mash.sv in Icarus over 2^15 + 16 words at X = 150 and 700, and at 27 + 1, 27 + 8192, 26 + 16384 and 26 + 32767 (tests/cases/mash_short_words_tb.sv, the dither off at 1 and 32767), each fails when iverilog or vvp is missing; records of 1 to 39 words are the start of a longer one, period sums and range |
| tests/test_model_loop.py | a second-order loop against its closed-form bandwidth and margin, the bandwidth is not the crossover, K_pd = I_cp/2π, a tone of known frequency and level in noise, the bleed at full weight and the up source at its duty, the charge fit keeps a 2% bend at zero lag and drops 0.1 fC of scatter, a lag outside the curve fails |
| tests/test_model_spur.py | the spur rule on known line spectra (a line 11 dB and 9 dB above a flat floor, the nearest two lines left out, the more prominent of two spurs, prominence rather than level), a line among noise-like lines found with its level and height, a fraction above half the modulus, a fundamental beside a floor line 14 dB louder at the output, a missing fundamental whose neighbours 693 and 715 stand 12 dB out (the figure must read over 50%), a missing line and a line at 2X or X/2 fail, the location scales with f_ref, broken records fail, the row takes the worse word in either order, and a word without a spur stops the figures |
| tests/test_model_command.py | the command with --spurs 0, -1 and 51, --fref inf, nan, -inf, 0 and -150e6, integer parts 15, 20, 25, 28, 29 and 31, integer mode at 28 and at 31 with 100 MHz, a fraction of 2^15, and outputs outside the tt reach (100, 140 and 170 MHz references) exits non-zero with the range in its message and no traceback, within 120 s; the ends of the reach are answered, integer mode prints no spur lines, and a fractional word lists the spurs asked for |
| tests/test_model_grid.py | the grid holds 64 even words and the short-pattern words, each once and inside 26.33 to 27.67 (26.25 and 27.75 are not in it), every word of the bench's set is a grid word, a word's spur equals the first spur of the summary at X = 700, the worst of 27 + 700 and 27 + 16384 is the half-integer word in either order with its line near 37.5 MHz, an empty set, integer mode and a word outside the divider stop |
| tests/test_model_phase_noise.py | the phase noise is the sum of the sources, a line inside the tenth of a decade about 1 MHz adds its power over that width and one outside adds nothing, offsets of 0, -1, 75 and 100 MHz fail, the bands 10 kHz to 1 MHz and 1 to 75 MHz add up to the whole band within 1%, an empty band fails, the command at each corner prints the phase noise and the jitter from 1 MHz, --corner tt prints what --parameters model/corner_tt.json prints, --corner with --parameters and --corner nokit are refused, and each corner file names its generator and corner |
| tests/test_model_inputs.py | the spur level of a known timing tone (a factor of 2 or 2π would show), the step response settles (a swapped sign would run away), missing and garbled parameters and a wrong modulus fail |

## Fault

`tests/faults/cp_bleed_half_width.patch` specifies and draws the bleed mirror of `cp` (M37) at 4 µm instead of 8 µm, a slip that a designer could make, in the schematic and in the layout script alike, since the benches simulate the extracted cell. It is applied to a copy of the project, whose netlists and layout are rebuilt (`make netlists layout`), and the [[fault]] entry `cp_bleed_half_width` expects spec:offset_margin to fail. On a patched copy of the schematics, before the cell was drawn, `signoff sim signoff/achillea.toml model --corner C` gave:

| figure | tt | slow | fast |
|---|---|---|---|
| bleed (µA) | 8.5 | 7.5 | 9.8 |
| model.lock_lag_ns | 0.601 | 0.577 | 0.566 |
| model.offset_margin_ps | -356 | -380 | -391 |
| model.jitter_ps | 0.90 | 1.00 | 0.81 |

With the slip in the layout script too, on the extracted cell, `signoff run signoff/achillea.toml --only faults` (a run of the working tree that became the commit after c6173af) gave offset_margin from -405.4 ps (fast) to -227.6 ps against at least 0.

The narrow mirror gives less than half the current (narrow-width effect), and offset_margin falls below zero at every corner. The spur rows still pass with the fault, because the lags stay above zero even at the low end of the span. The jitter falls by a third, because the bleed's noise halves and the up source conducts for half as long: the offset is paid for in jitter. For the schematic figures, `signoff run --only` was not used, because a whole signoff run empties the shared build/signoff folder that other runs use.

## Failures met

- Cause: with the PFD in the noise deck, both sources on (the reset pulse) cannot be held at DC. The sum of the up-alone and down-alone spectra less the idle one counted the bias noise that both sources share twice, read 2.6 to 3.7 times too high in amplitude and gave the reset pulse 35% of the jitter (1.587 ps at tt against 1.309 ps). Fix: each noise generator's shares of the two spectra are combined as in phase (see Noise), which gave 1.308 ps and 4.5% (`signoff sim signoff/achillea.toml model --corner tt`, schematic).
- Cause: on the extracted pfd_cp at tt the divider run's transient operating point failed ("timestep too small" at the initial point, on ib_cml2) with a 1 GΩ shunt on every node. Fix: 100 MΩ, as in the transistor deck. Whether the two values give the same figures was not compared; the figures quoted since come from runs at 100 MΩ.
- Cause: the preset run's node list holds nodes inside the kit's capacitor model (xpc.x32.1 for a cap_cmim of the extracted cell), and the bench's conversion of schematic names to the flat cell's names turned them into names that do not exist, so the filter run stopped on ngspice's "non-existent node" warning. Fix: the conversion applies to the deck's own text only, and the preset values keep the names that ngspice printed.
- Cause: the spur path first interpolated through the simulated charge points (monotone cubic). Their scatter of about 0.1 fC, about 1 ps of lag, gave frac_spur_150_dbc = -35.5 dBc at the slow corner and -50.3 dBc at tt, and a window boundary at the falling reference edge had given -37.6 dBc before. Fix: a least-squares fit with a bend allowed only at zero lag (see Spur path), and a charge window that ends 2 ns before the next reference edge, 0.7 ns or more from every edge of the sweep.
- Cause: the first charge deck interleaved the lags about the middle with the filter on the pump output, so each cycle's charge of up to 90 fC left C2 tens of millivolts away for the next cycle, and the curve came out ragged (two neighbouring lags 0.15 ns apart gave -29.4 and -30.5 fC). Fix: the output is held at the lock voltage and the lags run in order.
- Cause: the 5-element network fitted the filter's impedance within 3% at vctrl = 0.61 V but only within 4.5% at the tt lock voltage (0.71 V). Fix: the simulated impedance itself is used within its frequencies, and the network only in the step response.
- Cause: at the slow corner the first divider edge comes from the operating point, so the one whole cycle in 15 ns counted 28 input periods. Fix: 17 ns, and the last whole cycle must count 27.
- Cause: the noise analyses stopped with "Noise input source has no AC value" when vdd was named as the input. Fix: a separate source with an AC value serves as the input.
- Cause: at X = 700 the strongest output line without the offset lay at 50 kHz, a line of the modulator's own shaped error, and not a product of the folding. Fix: the spur location is read from the folded part (see Spur path).
- Cause: spur_location took the strongest line of the folded part without the offset. That part repeats every 2^15 cycles, so it is a set of lines f_ref / 2^15 apart, and at fast its line 130 (595 kHz) stood 3 dB above the fundamental at 3.204 MHz, which the loop attenuates, and the row read 81%. Fix: a spur is a line 10 dB above the median of its neighbours, and the row takes the spur nearest to X f_ref / 2^15 (see Spur path).
- Cause: spur_location took the spur nearest to X f_ref / 2^15, and a spur was any line 10 dB above the median of its neighbours. Between 97 and 1160 of the 16 385 lines pass that test, lines 693 and 715 among them at X = 700, so with the fundamental missing the figure would still read 1.00% and meet its row. Fix: the figure takes the most prominent line (see Spur path), and a test removes the fundamental from a record whose neighbours stand 12 dB out.
- Cause: the command hung with `--spurs 0` or `-1`, because the spur list never reached its count, ended in a traceback with `--fref inf`, and for an integer part outside the divider's reach stopped on the lags or the pump charge without naming the range. Fix: the arguments are checked before the model runs, and the integer part, the fraction and the output against the divider and the reach (see Command).
- Cause: the grid's even words rounded 26.33 and 27.67 to the nearest LSB, which put both ends just outside the divide range, and the grid held 62 of its 64 even words. Fix: the ends are rounded inwards.
- Cause: the parameter copy named the commit checked out when it ran, and a copy made after a later commit named that one. Fix: `scripts/take_parameters.py --commit` names the run's own commit, and the committed files were copied again with it.
- Open: at slow the last point of the charge sweep with the bleed (2.4 ns) lies about 1.7 fC above the line of the others, which bends the fit and makes the quarter words the worst at slow (-48.2 dBc at 32 kHz, against -51.4 dBc without that point). The cause was not found (see Spur grid).
- Open: with the bleed off, the lags of -0.9 and -0.75 ns gave charges 1.2 and 1.7 fC (tt) off a smooth curve through the other points, with three settling cycles ahead of the sweep as with one, and the fit through them showed a 9% mismatch that the mismatch bench does not (0.23%). The cause was not found. The sweep without the bleed now starts at -0.6 ns; without the offset the modulator's lags stay within ±0.5 ns of lock.

## Attempts

### spur_location at the fast corner

The row misses at the fast corner only. Each attempt below evaluates the model's own spur path (`model.spur`, `model.pump`) on the fast corner's parameters from `build/work/filter/model_fast`, with one thing changed in a copy outside the package, at X = 700 without the offset. The figures are the model's.

| attempt | strongest folded line | fundamental (3.204 MHz) | error |
|---|---|---|---|
| the model as it stands (eight periods, Blackman-Harris) | 595.1 kHz, -65.9 dBc | -66.5 dBc | 81.4% |
| four and sixteen modulator periods | 595.1 kHz, -65.9 dBc | -66.5 dBc | 81.4% |
| rectangular window over whole periods | 595.1 kHz, -65.9 dBc | -66.5 dBc | 81.4% |
| the point at -0.003 ns counted on the positive side of the bend | 50.4 kHz, -65.9 dBc | -66.4 dBc | 98.4% |
| monotone cubic through the simulated points instead of the fit | 50.4 kHz, -62.0 dBc | -65.8 dBc | 98.4% |
| a straight line either side of zero lag (residual 0.195 fC rms against 0.076) | 50.4 kHz, -86.4 dBc | -89.3 dBc | 98.4% |
| one quadratic through zero lag, no bend | 50.4 kHz, -89.6 dBc | -110.1 dBc | 98.4% |
| the modulator without its dither (diagnosis, not the RTL) | 686.7 kHz, -63.5 dBc | -68.1 dBc | 78.6% |

The 595 kHz line is line 130 of the 2^15-cycle period (f_ref/2^15 = 4.578 kHz). Every harmonic of the fractional spur, k X mod 2^15, is a multiple of four lines at X = 700, so the line is no alias of a harmonic. The dither and the second and third accumulators make the accumulated error periodic over 2^15 cycles, and what the folding would turn into a noise floor appears as a line every 4.578 kHz. Between 0.3 and 0.9 MHz these lines have a median of -76.7 dBc and a greatest of -65.9 dBc, and the lines at 50.4 kHz, 504 kHz and 1.414 MHz lie within 1.5 dB of it. Before the loop the fundamental is the strongest line of the folded timing error (136 fs peak against 30 fs at 595 kHz). The closed loop lifts 595 kHz by 2.4 dB (|H| = 1.32 near its peak) and takes 11.3 dB off 3.204 MHz, which brings the two level at the output.

The lines come from the bend of the charge curve without the bleed at zero lag. At the fast corner the simulated charge rises by 17.2 to 17.3 fC per 0.15 ns step below zero lag and above 0.3 ns, but by 16.70 and 16.90 fC over the first two steps above zero lag, a step of about 1 fC (9 ps of lag) that the tt curve does not show. The fit follows the points, and a curve through the points themselves gives stronger folded lines. The charge deck's lags rise by one 0.15 ns step a cycle, so each point follows a smaller lag. A copy of the fast corner's deck run outside the bench, with lags from -0.3 to 0.45 ns in 0.05 ns steps and each after a cycle at the lock lag (`build/work/filter/charge_fine_reset`), gives the same charges within 0.05 fC at the lags both runs share, and a slope that falls from about 115 µA below zero lag to 108 to 112 µA between 0 and 0.25 ns. The step therefore belongs to the PFD and pump at that corner, not to the order of the sweep.

The line is therefore a line of the folded error that a loop running the same modulator sequence through this pump curve would show, 4.578 kHz from its neighbours, and no product of the window, the record length, the resolution or the fit. No fault was found in the model. The measure was then redefined (see Spur path), and the fundamental at 3.204 MHz, which stands 24.6 dB above its neighbours at fast, puts the row at 0% there (`build/work/model_fast`).

### jitter_stretch

The stretch row (at most 1 ps) misses at every corner (1.309, 1.370 and 1.178 ps with the present filter). No attempt was made on it.
