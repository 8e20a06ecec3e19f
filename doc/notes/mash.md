# MASH modulator

## Design

The modulator is a MASH 1-1-1 of three 15-bit accumulators (M = 2^15) in `rtl/mash.sv`, following the MASH structure and the input dithering of Chapter 3 of Investigation of Mechanisms for Spur Generation in Fractional-N Frequency Synthesizers (Sections 3.1 and 3.2). Every register is clocked on the falling edge of the reference. Each stage adds the registered sum of the stage before it, so no path holds more than one 15-bit adder, and the carries are delayed to line up in the noise cancellation network. The output register loads p = integer part - 16 + y, where y is the modulator output in -3..+4. Words outside 0..15 saturate.

| port | direction | description |
|---|---|---|
| ref_clk | in | reference, falling edge active (`ref` is a SystemVerilog keyword) |
| rst_n | in | active low, asserted asynchronously, released through two flops on the falling edge |
| integer_part[4:0] | in | integer part of the divide value |
| fraction[14:0] | in | fractional word X, divide value = integer part + X / 2^15 |
| p[3:0] | out | registered word for the divider, N = 16 + p |

While reset is asserted p holds 11, a division by 27.

## Dither

The reference adds a pseudo-random bit to the LSB of the input. That bit has a mean of one half, so the mean fraction becomes (X + 0.5) / 2^15 and is never X / 2^15 over any window. Here the bit sequence b comes from a 15-bit LFSR (x^15 + x^14 + 1) with the all-zero state spliced in, so it repeats after exactly 2^15 cycles and holds 2^14 ones. The input is X + d with d = (1 - z^-1)(1 - z^-14) b, a shaped dither in the sense of Section 3.2, taken from taps of the same register. It spans -2..+2, so it is held off for X < 2 and X > 2^15 - 3.

The sum of the output over a window follows from M y[n] = x[n-2] - Δ³s3[n], where s3 is the third accumulator: it equals the sum of the input divided by M, less the change of Δ²s3 across the window divided by M. The sum is therefore exact over any window whose two ends see the same modulator state. Over 2^15 cycles the dither's first running sum (b[n] - b[n-14]) and second running sum (the ones among the last 14 bits) come back to their start, and its third running sum grows by 14 × 2^14, which is 0 modulo 2^15. Without dither the three accumulators grow by X·2^15, X·2^14·(2^15 + 1) and X·C(2^15 + 2, 3) over the same cycles, which modulo 2^15 is 0, X·2^14 and 0. For an even X every register returns after 2^15 cycles, and every window of 2^15 consecutive words sums to exactly X. For an odd X the second accumulator comes back offset by 2^14, the modulator repeats after 2^16 cycles, and only windows of 2^16 words are exact (sum 2X). The test words 150 and 700 are even.

Reset clears the carry delay registers to a state that lies off the periodic orbit, so the words up to the fifth after rst_n rises contain a start-up term. The first exact window starts at the sixth word. The testbench checks every window start from there over one whole period, and a run of the same bench started at the fifth word fails for all three words.

The dither moves the divider phase by b[n] - b[n-14], at most one 2^-15 of a VCO period, so it adds no low-frequency wander. It moves the third accumulator by its third running sum, which departs by up to about 1700 codes from its mean ramp over a period. In a scratch Python model of the same logic (not kept in the project) the plain modulator at X = 700 repeats after 2^14 words and leaves every second spectral line of the accumulated error empty, while the dithered one repeats after 2^15 words and fills every line. Passed through a piecewise-linear nonlinearity, the line at bin X stood about 21 dB over the median floor with this dither and with a random plain LSB dither alike.

## Co-simulation model

`spice/mash.spice` holds `mash` (27 + 700/2^15) and `mash_150` (27 + 150/2^15), with ports vdd vss ref rst_n p0 p1 p2 p3. An adc_bridge at vdd/2 feeds d_cosim, which runs the Icarus model compiled by `make rtl` into `build/cosim/mash_700.vvp` and `build/cosim/mash_150.vvp`. The d_cosim vectors are [ref rst_n] and [p3 p2 p1 p0]. A dac_bridge with 50 ps ramps drives one sg13g2_buf_1 for each bit. The model path is given as `$ROOT/build/cosim/...`. signoff replaces `$ROOT` in decks and links the file into the run folder, while a script that writes its own deck must do both itself, because ngspice lowers the case of `sim_args`.

The d_cosim delay is the clock-to-output delay of the routed logic (flow notes). The word settles 1.06 to 1.22 ns after the falling edge at ref_in at the flow's slow corner and 0.45 to 0.52 ns at its fast corner, clock tree included. Every loop deck takes the latest, 1.22 ns, as a d_cosim delay of 1.12 ns and the sg13g2_buf_1 on each bit (about 0.1 ns at tt). In the routed logic the word then changes at least 2 ns from every divider edge, which lies 0.8 to 1.8 ns after a reference rising edge in lock. Before the flow the delay was 400 ps, from the kit's slow Liberty clock-to-output figure, and the co-simulation test in tests/test_rtl.py now holds each word change 1.12 to 1.30 ns after its falling edge.

libvvp holds one simulation per process, so a deck may contain only one Icarus d_cosim instance. Any other logic in a loop deck must be compiled into the same model.

## Results

| run | corner | result |
|---|---|---|
| `make mash-test` (Icarus 13, `tests/rtl/mash_tb.sv`) | RTL | 6 passed, 0 failed |
| `make mash-synth` (yosys 0.69, read_slang, generic synth) | RTL | 75 flip-flops, 462 generic cells, check clean |
| `benches/mash_cosim.sp` via `tests/test_rtl.py`, mash | tt, 1.2 V, 27 °C | 100 words equal the bench, delay 0.489 to 0.493 ns |
| same, mash_150 | tt | 100 words equal the bench, delay 0.489 to 0.493 ns |
| same deck, mash, models and supply set by hand | ss, 1.14 V, 125 °C | 100 words equal the bench, delay 0.509 to 0.513 ns |
| same deck, mash, models and supply set by hand | ff, 1.26 V, -40 °C | 100 words equal the bench, delay 0.474 to 0.475 ns |

The delay is taken from the 50% crossing of the ref falling edge to the 50% crossing of every p bit edge. The co-simulation figures come from the RTL model with kit-cell buffers in transistors. The testbench checks, for X = 150 and 700, that every word lies within -3..+4 of the integer part and that every window of 2^15 words from the sixth one sums to X, for X = 151 that every window of 2^16 words sums to 302, and that p is 11 and known throughout reset. `tests/faults/mash_plain_dither.patch` turns the dither into the reference's plain LSB dither on a copy, and `tests/test_rtl.py` requires the bench to fail on it.

Not run: the kit's OpenROAD flow on this block, so the clock-to-output delay and the 2.5 ns output constraint rest on Liberty figures only. The modulator has not run in a loop deck. The co-simulation was run for 100 reference cycles at each corner, and the odd-word period was checked only at X = 151.

## Failures met

- A plain LSB dither gave a mean half an LSB high. Fix: the shaped dither above.
- The first window sums after reset were one off. Cause: the carry delay registers start from zero. Fix: the exact window starts at the sixth word, and the bench checks exactly that.
- A 400 ps delay written inside the Verilog wrapper stopped the co-simulation with a time step too small at the first delayed word change (301 ns). Fix: the wrapper has no delay, and the d_cosim `delay` parameter (1 ns unless set) carries it.
- Two Icarus d_cosim instances in one deck aborted ngspice ("This VVP simulation has already run and can not be reused"). Fix: one word per deck.
- Icarus 13 does not take unpacked arrays as task or function arguments, and reports every element of a two-dimensional array as unknown to `$isunknown`. Fix: the bench keeps its words in one module array and copies each word before the test.
