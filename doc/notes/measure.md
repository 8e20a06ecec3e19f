# Measurement code

The `measure` package turns ngspice waveforms into the figures that the benches print. It reads `wrdata` files, finds threshold crossings by linear interpolation, pairs reference and divider edges, judges lock from the phase record and measures tone amplitudes. Every function raises `ValueError` with the offending file, line, index or value when an input is missing, garbled or too short for the answer asked. It never returns a zero or a default in place of a figure. Times are in seconds throughout, and the command line prints nanoseconds.

| module | functions |
|---|---|
| `measure.wrdata` | `read_wrdata(path)` |
| `measure.edges` | `crossings(t, v, level, direction, hysteresis=0)`, `edge_times(t, v, vdd, direction, hysteresis=0)` |
| `measure.frequency` | `frequency(t, v, level)`, `periods(t, v, level)`, `count_periods(clock_edges, divided_edges)` |
| `measure.phase` | `pair_edges(ref_edges, fdiv_edges, period)`, `time_difference(...)`, `edges_inside(ref_edges, period, stop)` |
| `measure.lock` | `judge_lock(ref_edges, fdiv_edges, period, tolerance, hold, window, modulator_error)`, command line |
| `measure.spectrum` | `tone_amplitude(t, v, f)`, `tone_dbc(t, v, f, carrier)`, `fm_spur_dbc(amplitude_v, kvco_hz_per_v, f_mod)`, `resample(t, v)` |

## Waveform files

Decks write their vectors with `set wr_singlescale`, `set wr_vecnames` and `wrdata FILE v(a) v(b) ...`. The reader returns a dictionary keyed by the names in the header (`time`, `v(ref)`). A file written without `wr_singlescale` repeats the scale before every vector. It is accepted when the header alternates the scale name with vector names and every scale column is identical to the first, and rejected otherwise. A file without a header is rejected because its columns cannot be named. A blank line inside the data marks a second sweep or plot and is rejected, as are non-finite values and rows whose field count differs from the header. A 550,000-row file of four columns reads in about 1.3 s.

## Edges

A rising crossing is placed in the first sample interval where the signal goes from below `level` to at or above it. A falling crossing is the mirror of this. A sample lying exactly on the level therefore yields one crossing, at that sample. `edge_times` uses `vdd/2`. The optional `hysteresis` only counts a change of side once the signal is past `level ± hysteresis/2` and keeps the last raw crossing before that point. It is off by default, because a glitch through mid-rail should show rather than be filtered. The time axis must be strictly increasing. A kit-cell probe run (two `sg13g2_inv_1` driven at 150 MHz, tt, 25 °C, 5 ps maximum step, scratch deck outside the repository) gave a strictly increasing axis with a 50 fs shortest step.

`frequency` needs at least three rising crossings and returns their count less one over their span. `count_periods` counts the clock edges in each half-open interval `[d_k, d_k+1)` of divided edges. The clock edges must start before the first divided edge and reach the last one, and an interval without a clock edge is rejected because it means the two arrays were swapped.

## Phase and lock

Each reference edge `r_k` owns the window `[r_k - T/2, r_k + T/2)`, with `T` the reference period. Neighbouring windows share their bounds. A reference edge with exactly one divider edge in its window is paired, and its error is `e_k = fdiv - r_k`, which is positive when the divider lags. The reference spacing must lie within 2% of `T`, so a wrong period or a missing reference edge fails. `time_difference` raises at the first reference edge with no or two divider edges. `pair_edges` returns the pairs together with the indices of such edges.

| term | definition |
|---|---|
| slip | a reference cycle with no divider edge or with two, or a step of more than `T/2` in `e` from the previous cycle |
| corrected error | `e_k` less the accumulated quantisation error of the modulator (oscillator period times accumulated error) when that is given, otherwise `e_k`. A slipped cycle has none |
| windowed mean | the mean of the corrected error over the `window` cycles ending at cycle `j` (16 by default). It is undefined for the first `window - 1` cycles and for any window holding a slipped cycle |
| final value | the mean of the corrected error over the held window |
| settled_at | the time of the first reference edge `s` from which every windowed mean, to the end of the record, lies within `tolerance` (1 ps) of the mean of the corrected error over cycles `s` to the end |
| held window | the reference cycles from `s` to the last one. `held` is the time from `settled_at` to the last reference edge |
| locked | settled, `held >= hold` (0.5 µs) and no slip anywhere in the record |
| offset | the mean of the uncorrected `e` over the held window |
| crossings | the number of cycles in the held window with `e < 0`, that is, with the divider edge ahead of the reference edge |
| initial_error | `e` of the first reference cycle, undefined when that cycle has no single divider edge |

The modulator moves single divider edges by up to ±2 oscillator periods, so a 16-cycle mean still moves by tens of picoseconds. A 1 ps tolerance can only be met when the modulator error is passed in. Without it, the held mean also picks up the pattern left over at the ends of the held window. In a test with an alternating ±0.5 ns pattern the settling point moved by one cycle for that reason.

The command line reads one `wrdata` file and judges rising edges at `vdd/2`:

```
python3 -m measure.lock FILE --ref v(ref) --fdiv v(fdiv) --vdd 1.2 --period 6.6667e-9
```

Options `--tolerance`, `--hold` and `--window` override the defaults, and `--modulator-error FILE` takes one value in seconds a line, aligned with the first reference edge of the record. Reference edges whose window extends past the end of the record are dropped before judging. The run at the start is kept, so a deck must let the first divider edge fall inside the first reference window. The output is `loop.locked`, `loop.slips`, `loop.crossings`, `loop.offset_ns`, `loop.settled_ns` and `loop.initial_error_ns`. A figure that is undefined for the run (offset, crossings and settled time of a loop that never settled) is left out and named on standard error, with exit status 0, because `loop.locked = 0` is still a valid judgement. A missing file, missing vector, unparsed line or too few edges gives exit status 1 and no figures.

## Tones

`tone_amplitude` resamples the record onto a uniform grid by linear interpolation (by default at the median step of the record) and evaluates a single DFT term at exactly `f`, so there is no scalloping loss and no need for the tone to sit on a bin. The default four-term Blackman-Harris window keeps leakage from tones more than four bins away (`1/record length` a bin) below -92 dB, and a record with fewer than four cycles of `f` is rejected. With `window="rectangular"` the record is cut to the last whole number of cycles of `f`. DC and harmonics of `f` then vanish exactly, but other tones leak. Linear interpolation attenuates a tone by about `(2π/N)²/8` for `N` samples a cycle, which is 3 ppm for a 150 MHz ripple sampled at 5 ps. `tone_dbc` returns the ratio of the tone to the carrier amplitude in dB, and rejects a record too short to part the two. `fm_spur_dbc` gives the narrow-band FM sideband `20 log10(K_vco A / (2 f_mod))` of a ripple of amplitude `A` on the control voltage.

## Tests

`tests/test_measure_*.py` use synthetic signals with known answers. They include a divider lagging by 1.33 ns (+1.33 ns expected) and leading by 0.4 ns, rising against falling edges of a 30% duty clock, a settling step whose answer is known to the cycle, excursions of both signs in both orders, a missing, a doubled and a wrapping divider edge, an accumulated MASH 1-1-1 error, a phase-modulated carrier whose sideband is compared with `fm_spur_dbc`, and garbled files. `tests/cases/wrdata_probe.cir` is the deck that wrote the two `wrdata` cases. The suite runs in about 2 s.

## Failures met

- A divider edge exactly half a period after a reference edge fell into neither window, because `r_k + T/2` and `r_k+1 - T/2` round to different values. The windows now share one array of bounds.
- The first reader parsed field by field and took 4.8 s on a 550,000-row record. Rows are now converted in one call, and the line-by-line parser runs only to name a bad line.

Not run: no sign-off bench calls the package yet, and no transistor loop record has been judged.
