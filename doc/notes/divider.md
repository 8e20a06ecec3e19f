# Multi-modulus divider

## Design

The divider (`spice/mmd.spice`) is a chain of four 2/3 cells that divides by N = 16 + p, where p = p3 p2 p1 p0 (16 to 31). The first cell (`div23_cml`) is CML and runs from the CML buffer's output (`clkp`, `clkn`). Its output goes through `cml2cmos` to three TSPC cells (`div23_tspc`), and the last cell's output, buffered by a kit sg13g2_buf_4, is `fdiv`.

Each TSPC cell holds three flops:

- the output flop, on the rising clock: fo+ = not(fo or (q and p)), so fo divides by 2 and stays low for one more clock period when a swallow is requested,
- the mod flop, on the falling clock: mo+ = modin and fo, high for one clock period in each division cycle,
- the delayed mod flop, on the rising clock: q+ = mo, which requests the swallow at the next rising edge.

The last cell has modin tied high. Each cell passes its inverted output (`outb`) to the next cell as `clkb`, so the falling-edge flop needs no local inverter.

The CML cell holds the output flop and a swallow flop, both clocked on the rising edge of clkp - clkn. The swallow flop samples fo and (mo1 and p0), where mo1 is the second cell's mod output. A set swallow flop forces the output flop's master low for one period. The mod flop of the second cell is clocked by the falling edge of the first cell's output, which is the same edge at which the first cell samples mo1, so mo1 has two input periods to come back to the CML cell (434 ps at 4.6 GHz) and not one. The level shifter takes the output flop's master latch, not the slave, which gives another half period.

fdiv rises after every swallow decision of the cycle. The p inputs are used only in the last ten or so input periods before it, so a word that the retiming flops load on an fdiv edge sets the length of the cycle that ends at the next fdiv edge. The word may change at any time in the first six input periods after an fdiv edge.

| cell | ports, in order | notes |
|---|---|---|
| div23_cml | vdd vss clkp clkn mo p ib outp outn | ib 50 µA into the cell's own diode, mo and p at CMOS levels, outp is the output flop's master (half a period ahead of fo) |
| cml2cmos | vdd vss inp inn outp outn | CML in, rail-to-rail out, outp follows inp |
| div23_tspc | vdd vss clk clkb p modin out outb modout | clkb and outb are the complements of clk and out |
| retime_dff | vdd vss d clk q | static master-slave flop, q changes on the rising clk edge |
| mmd | vdd vss clkp clkn p0 p1 p2 p3 fdiv ib | N = 16 + p |

cml2cmos also serves as the output buffer from the output CML buffer to the duty-cycle corrector. Each output has its own NMOS pair with a PMOS mirror load and two inverters, so outp and outn have the same delay. The pairs take CML levels directly and need no bias input, because their tails are rppd resistors. It was run with inputs at a common mode of 0.85 to 1.0 V. Its duty cycle and swing as the output buffer at 4 GHz were not measured. In the divider bench it only loads the output CML buffer.

### CML cell

| device | size | reason |
|---|---|---|
| latch tails | 10 units of 50 µA mirrored from ib, l = 0.26 µm | 500 µA at tt, enough gain for the toggle loop at the slow corner |
| loads | rppd 2 × 14 µm, 1.85 kΩ | single-ended swing of about 0.4 V at 4.3 GHz, slow corner |
| data and hold pairs | 6 µm | steer the whole tail at the swing above (8 µm no longer toggles at 4.6 GHz, slow) |
| clock pairs | 10 µm | |
| force pair | 24 µm, 20 units | twice the latch current, so the forced master reads 0 by a full swing |
| AND switches | 8 µm, in series under the fo side of the swallow master | with mo or p low only the fon side conducts and the master samples 0 |
| clock coupling | 150 fF, 5 kΩ to 2/3 vdd | the buffer's common mode near 1 V leaves the clock pair in triode (0.75 ns settling) |

Junction areas are left to the kit models (as and ad at 0). Wire loads are cap_cmim of 1 to 3 fF on the output and clock nets of every cell.

### State nodes

A preset of the divider needs these nodes (inside `xmmd`): `f0p`, `f0n` (CML master), `xc0.fop`, `xc0.fon` (fo of the first cell), `xc0.sp`, `xc0.sn` (swallow flop), `xc0.m3p`, `xc0.m3n` (swallow master), and in `xt1`, `xt2`, `xt3` the TSPC nodes `fo`, `mob` and `q` with their internal nodes `xf`, `yf`, `xm`, `ym`, `xq`, `yq`.

## Timing

The critical path is the mod return from the second cell: master output of the CML cell, level shifter, falling-edge mod flop of the second cell, modout inverter, and the AND switches of the swallow master, which must settle before the CML clock edge two input periods after the one that started it. The second is the delayed mod flop, which samples mob half a period of the second cell's clock after the mod flop, so the TSPC clock-to-output delay must stay under one input period.

Delays measured in a stand-alone run of the divider from a pulse source (scratch deck, p = 5, schematic), in ps:

| path | tt, 4.6 GHz | slow, 4.3 GHz |
|---|---|---|
| master output to level shifter output | 160 | 213 |
| level shifter output to next clock, each TSPC cell | 190 | 268 |
| master falling to mo1 rising | 219 | 305 |
| master falling to mo1 falling | 276 | 351 |

The same stand-alone run counts right at 4.6 GHz at tt and at the fast corner, and at 4.45 GHz at the slow corner. At 4.6 GHz at the slow corner it counts 20 instead of 21. The oscillator reaches 4.23 GHz at the slow corner, so the margin there is at least 220 MHz.

## Bench

`benches/divider.sp` (signoff bench `divider`) drives the divider from the oscillator (`spice/vco.spice`) through the divider's CML buffer (`cml_buf`), with a second `cml_buf` and a `cml2cmos` as the output path's load on the tank. The bias cell supplies ib_vco, ib_cml1, ib_cml2 and ib_cml3. The control voltage comes through 500 Ω and 2 pF. The oscillator runs once in band 0 at 0.3 V and once in band 15 at 0.9 V, each for 150 ns.

The word comes from a 4-bit ripple counter of kit flip-flops clocked by fdiv, through kit buffers into four `retime_dff` flops clocked by fdiv, whose outputs drive p0 to p3. Each modulus from 16 to 31 therefore appears once in 16 consecutive cycles. The counter is held in reset for the first 3 ns. The first three fdiv cycles are skipped, while the oscillator starts.

For each of the 16 cycles the word is read from the p nodes 1 ns after the fdiv edge that opens the cycle. The cycle is counted right when the expected number of rising zero crossings of clkp - clkn falls inside the cycle and one more does not. The window edges are the fdiv edges shifted to half a drive period away from the drive edges. A missing fdiv edge, drive edge or ripple edge, or a failed measure, ends the run with an error, so no figure is printed.

| figure | meaning |
|---|---|
| miscounts | cycles counted wrong, over the 16 moduli at both drive settings |
| delay_ps | falling zero crossing of clkp - clkn to the fdiv rising edge, mean of all counted cycles at both settings |
| fmin_ghz, fmax_ghz | drive frequency over 256 periods in band 0 at 0.3 V and in band 15 at 0.9 V |

The delay is traced back through the chain (fdiv, third, second and first TSPC clocks, CML master output) to the drive edge that started it. It is referred to the falling drive edge because the master output, which the level shifter takes, changes on that edge. The rising edge that clocks the output flop comes half a drive period later.

The deck sets `rshunt` (100 MΩ at every node), because the operating point of the dynamic TSPC nodes and the closed counter loop does not converge without it, and KLU, which cuts the run time by about 15%.

## Results

From `signoff sim signoff/achillea.toml divider --corner CORNER` on the schematic (benches/divider.sp as committed, with the oscillator, its buffers and the bias cell).

| figure | tt | slow | fast |
|---|---|---|---|
| miscounts | 0 | 0 | 0 |
| delay_ps | 862 | 1170 | 652 |
| fmin_ghz (band 0, 0.3 V) | 3.752 | 3.613 | 3.883 |
| fmax_ghz (band 15, 0.9 V) | 4.347 | 4.232 | 4.454 |
| run time (min, one thread, shared machine) | 19.0 | 17.2 | 17.5 |

The run takes 15 to 20 minutes a corner, not the 5 that were aimed at. Each setting needs about 430 drive periods to show every modulus once, and the deck carries about 400 PSP devices.

The slow and cold crossing (`--corner slow --at temp=-40`, ss, 1.14 V, -40 °C) drives 3.617 to 4.240 GHz and gives 2 miscounts, delay_ps 1141. Both are in the first two counted cycles of the band 15 run (word 1 counted 18, word 2 counted 17), and the other 30 cycles count right. The cause is not found yet. The same pattern appeared at tt with a pulse drive before the mod return was shortened, so a return path that is marginal while the oscillator amplitude is still growing is the first suspect. This case is open.

Not run: the fast and hot crossing at 1.14 V, a mismatch run, and the divider as a drawn block.

## Failures

- Cause: the first level shifter was an AC-coupled inverter chain with self-bias and a cross-coupled pair at its second stage. After each swallow the pair latched and the chain dropped edges for about ten input periods. Fix: a mirror-loaded NMOS pair for each output, no latch.
- Cause: the CML latches did not toggle with the clock pair biased at 0.7 V, because the tail sat at 0.08 V and carried 185 µA of the intended 300. Fix: clock common mode at 2/3 vdd and wider clock pairs.
- Cause: with a 0.24 V swing on the swallow flop, the force pair leaked enough current into the output master to hold it near zero, and the cell stopped toggling. Fix: larger swing and a force pair of twice the width.
- Cause: a 20 kΩ, 150 fF clock coupling took 3 ns to settle, and the clock pair saw an offset of 0.14 V for the first nanoseconds. Fix: 5 kΩ.
- Cause: the operating point did not converge with the counter, the retiming flops and the divider closed in a loop. Fix: the counter is held in reset at the operating point, and rshunt gives the dynamic nodes a dc path (1 GΩ was enough at tt and slow, 100 MΩ is needed at fast).
- Cause: `>` inside a `let` line of the control block is an output redirect in ngspice, and the run stopped with "ambiguous output redirect". Fix: `gt`, `lt` and `le`.
- Cause: at 4.6 GHz and tt, the mod return (level shifter, local clock inverter, mod flop, modout inverter, kit NAND) took 416 ps of the 434 ps window, and the first two cycles after start-up miscounted p0. Fix: the AND moved into the swallow master as series switches, clkb taken from the previous cell, and the mod flop's NAND fed from the dynamic fo node.
- Cause: at the slow corner the CML cell with 4 µm pairs and 1.2 kΩ loads had too little loop gain and did not toggle at 4.3 GHz. Fix: 6 µm pairs, 500 µA tails and 1.85 kΩ loads. 8 µm pairs toggle at 4.3 GHz but not at 4.6 GHz.
- Cause: at the slow corner the divider counted 20 instead of 21 at 4.3 GHz, because mo1 fell 475 ps after the CML clock edge, past the 465 ps window. Fix: the level shifter takes the CML output flop's master, which changes half an input period before the slave.
