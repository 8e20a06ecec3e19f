# Multi-modulus divider

## Design

The divider (`spice/mmd.spice`) is a chain of four 2/3 cells that divides by N = 16 + p, where p = p3 p2 p1 p0 (16 to 31). The first cell (`div23_cml`) is CML and runs from the CML buffer's output (`clkp`, `clkn`). Its output goes through `cml2cmos` to three TSPC cells (`div23_tspc`), and the last cell's output, through a kit sg13g2_nor2_1 with `pd` and an sg13g2_inv_4, is `fdiv`.

Each TSPC cell holds three flops:

- the output flop, on the rising clock: fo+ = not(fo or (q and p)), so fo divides by 2 and stays low for one more clock period when a swallow is requested,
- the mod flop, on the falling clock: mo+ = modin and fo, high for one clock period in each division cycle,
- the delayed mod flop, on the rising clock: q+ = mo, which requests the swallow at the next rising edge.

The last cell has modin tied high. Each cell passes its inverted output (`outb`) to the next cell as `clkb`, so the falling-edge flop needs no local inverter. The evaluate path of the output flop (4 µm NMOS pair under `yf`, 5 µm PMOS on `fo`) is sized to switch inside the 130 ps clock-high pulse that reaches the first TSPC cell after a swallow at ss, 1.14 V, -40 °C.

The CML cell holds the output flop and a swallow flop, both clocked on the rising edge of clkp - clkn. The swallow flop samples fo and (mo1 and p0), where mo1 is the second cell's mod output. A set swallow flop forces the output flop's master low for one period. The mod flop of the second cell is clocked by the falling edge of the first cell's output, which is the same edge at which the first cell samples mo1, so mo1 has two input periods to come back to the CML cell (434 ps at 4.6 GHz) and not one. The level shifter takes the output flop's master latch, not the slave, which gives another half period.

fdiv rises after every swallow decision of the cycle. The p inputs are used only in the last ten or so input periods before it, so a word that the retiming flops load on an fdiv edge sets the length of the cycle that ends at the next fdiv edge. The word may change at any time in the first six input periods after an fdiv edge.

| cell | ports, in order | notes |
|---|---|---|
| div23_cml | vdd vss clkp clkn mo p ib outp outn | ib 50 µA into the cell's own diode, mo and p at CMOS levels, outp is the output flop's master (half a period ahead of fo) |
| cml2cmos | vdd vss inp inn outp outn pd | CML in, rail-to-rail out, outp follows inp, both outputs high in power-down |
| div23_tspc | vdd vss clk clkb p modin out outb modout | clkb and outb are the complements of clk and out |
| retime_dff | vdd vss d clk q | static master-slave flop, q changes on the rising clk edge |
| mmd | vdd vss clkp clkn p0 p1 p2 p3 fdiv ib pd | N = 16 + p, fdiv high in power-down |

cml2cmos also serves as the output buffer from the output CML buffer to the duty-cycle corrector. Each output has its own NMOS pair with a PMOS mirror load and two inverters, so outp and outn have the same delay. The pairs take CML levels directly and need no bias input, because their tails are rppd resistors (551 Ω, each with a 16 µm NMOS switch that `pd` opens). It was run with inputs at a common mode of 0.85 to 1.0 V. Its duty cycle and swing as the output buffer at 4 GHz were not measured. In the divider bench it only loads the output CML buffer.

### CML cell

| device | size | reason |
|---|---|---|
| latch tails | 10 units of 50 µA mirrored from ib, l = 0.26 µm | 500 µA at tt, enough gain for the toggle loop at the slow corner |
| loads | rppd 2 × 14 µm, 1.85 kΩ | single-ended swing of about 0.4 V at 4.3 GHz, slow corner |
| data and hold pairs | 6 µm | steer the whole tail at the swing above (8 µm no longer toggles at 4.6 GHz, slow) |
| clock pairs | 10 µm | |
| force pair | 24 µm, 13 units | 1.3 times the latch current, which forces the master to 0 by about 0.3 V and keeps its common mode within reach of the level shifter (see Failures) |
| AND switches | 8 µm, in series under the fo side of the swallow master | with mo or p low only the fon side conducts and the master samples 0 |
| clock coupling | 150 fF, 5 kΩ to 2/3 vdd | the buffer's common mode near 1 V leaves the clock pair in triode (0.75 ns settling) |

Junction areas are left to the kit models (as and ad at 0). Wire loads are cap_cmim of 1 to 3 fF on the output and clock nets of every cell.

### State nodes

A preset of the divider needs these nodes (inside `xmmd`): `f0p`, `f0n` (CML master), `xc0.fop`, `xc0.fon` (fo of the first cell), `xc0.sp`, `xc0.sn` (swallow flop), `xc0.m3p`, `xc0.m3n` (swallow master), and in `xt1`, `xt2`, `xt3` the TSPC nodes `fo`, `mob` and `q` with their internal nodes `xf`, `yf`, `xm`, `ym`, `xq`, `yq`.

### Power-down

With `pd` high the bias cell stops `ib`, so the CML cell stops and its outputs rest near vdd. In `cml2cmos`, a 16 µm NMOS in series with each rppd tail opens the tail, and a 0.3 µm PMOS on each mirror output (`ep`, `en`) takes it to vdd, so `outp` and `outn` (`c1`, `c1b`) both rest high. A pull-down on `en` would draw current through `M2n`, the shared tail node and `M1n` into the diode, because both pair inputs are high (Failures). The switch, whose on-resistance is about 40 Ω, takes the tail from 590 to 551 Ω (1.85 µm of rppd in place of 2 µm). The supply current of the cell alone with its inputs at 0.95 and 0.65 V stays within 0.6% of the cell before the switch (443.2 and 444.0 µA at tt, 311.5 and 309.9 µA at the slow corner, 634.4 and 636.7 µA at the fast corner, `op` of both cells side by side, build/work/tail.sp, `signoff sim build/work/pd.toml tail --corner C`).

`mmd` takes `pd` to the level shift and to an sg13g2_nor2_1 of `fo3` and `pd` ahead of an sg13g2_inv_4, which replace the sg13g2_buf_4. The nor's first stage has the buffer's 0.74 µm NMOS pull-down for the rising edge of `fdiv`, and `fo3` takes its inner input, so the output keeps the buffer's drive and delay. In power-down `fdiv` is high whatever state the TSPC cells keep.

With both level shift outputs high, the first TSPC cell's output flop ends with `fo` high and its mod flop with `mob` high. The second and third cells keep the state in which their clocks stopped: with 1 GΩ of rshunt at tt and at the slow corner, the second cell ended with `fo` low, so `c3` and `fo3` rest low. With 10 MΩ at tt and at the fast corner every cell ended with `fo` high. Every node that the run lists (the clocks, `fo`, `xf`, `yf`, `mob` and `q`) rests within 40 mV of a rail in either case, a dynamic node up to 37 mV above vdd, and `fdiv` is high.

The figures below come from a hand run of the divider with word 5, its CML buffer and the bias cell, each on its own supply, running for 20 ns and then with `pd` high and the tank at rest (deck build/work/pd_mmd.sp, `signoff sim build/work/pd.toml pd_mmd --corner C --out build/work/pd_mmd_C`, schematic netlists of commit 97f7154, mean over 280 to 300 ns). The fast corner's operating point did not converge with 1 GΩ of rshunt, so it was run with 10 MΩ (pd_mmd_r7, build/work/pd_mmd_r7_C), which at tt adds 12.9 µA to the divider's figure. The split by cell is from the same deck with each cell on its own supply (pd_mmd_split, build/work/pd_mmd_split_tt).

| figure | tt | slow | fast |
|---|---|---|---|
| fdiv (V) | 1.200 | 1.140 | 1.260 |
| divider supply (µA) | 58.4 | 60.4 | 76.6 (10 MΩ rshunt) |
| of which the CML cell, level shift, TSPC cells, output gates (µA) | 58.2, 0.049, 0.106, 0.003 | | |
| divider supply running before `pd` (mA) | 3.68 | 3.05 | 4.45 |
| divider CML buffer with the bias stopped (µA) | 2.9 | 4.7 | 1.8 |

The level shift and the TSPC cells are down to leakage. What remains is the CML cell's, which this change leaves as it was: its 2/3 vdd divider for the clock common mode (`RV1`, `RV2`, about 30 kΩ) draws about 40 µA, and `ib` rests at 0.16 to 0.20 V rather than at 0 with the bias cell stopped.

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

`benches/divider.sp` (signoff bench `divider`) drives the divider from the oscillator (`spice/vco.spice`) through the divider's CML buffer (`cml_buf`), with a second `cml_buf` and a `cml2cmos` as the output path's load on the tank. The bias cell supplies ib_vco, ib_cml1, ib_cml2 and ib_cml3. The control voltage comes through 500 Ω and 2 pF. The oscillator runs once in band 0 at 0.3 V and once in band 15 at 0.9 V.

The word comes from a 4-bit ripple counter of XSPICE flip-flops clocked by fdiv, through a dac with 50 ps edges into four `retime_dff` flops clocked by fdiv, whose outputs drive p0 to p3. Each modulus from 16 to 31 therefore appears once in 16 consecutive cycles. The counter is held in reset for the first 3 ns, so the first two fdiv edges both load word 0. The first fdiv cycle is skipped. The 16 counted cycles start at the second fdiv edge and carry words 0 to 15, and the run ends with an error unless every word was counted at both settings.

After 40 ns the counter reads 1 only once, after the 18th fdiv edge, which closes the last counted cycle. Each run is paused there (`stop when` on q0 to q3) and goes on for 0.5 ns. The drive edge that must follow the last window comes at most 1.5 drive periods after that fdiv edge, so 0.5 ns covers it down to 3 GHz. The transient's own stop time is only a ceiling: 2 ns plus 412 drive periods, reckoned at 3.45 GHz in band 0 and 4.0 GHz in band 15 (121 and 105 ns), which is about 10 ns past the last counted edge at the lowest frequency either band has reached at any corner or crossing (3.593 and 4.177 GHz, ff devices with wcs passives, oscillator bench). A lower frequency leaves an edge missing, and the run then ends with an error.

For each of the 16 cycles the word is read from the p nodes 1 ns after the fdiv edge that opens the cycle. The cycle is counted right when the expected number of rising zero crossings of clkp - clkn falls inside the cycle and one more does not. The window edges are the fdiv edges shifted to half a drive period away from the drive edges. A missing fdiv edge, drive edge or ripple edge, or a failed measure, ends the run with an error, so no figure is printed.

| figure | meaning |
|---|---|
| miscounts | cycles counted wrong, over the 16 moduli at both drive settings |
| delay_ps | falling zero crossing of clkp - clkn to the fdiv rising edge, mean of all counted cycles at both settings |
| delay_spread_ps | greatest minus least of that delay over the 16 cycles of one setting, worse setting |
| fmin_ghz, fmax_ghz | drive frequency over 256 periods in band 0 at 0.3 V and in band 15 at 0.9 V |

The delay is traced back through the chain (fdiv, third, second and first TSPC clocks, CML master output) to the drive edge that started it. It is referred to the falling drive edge because the master output, which the level shifter takes, changes on that edge. The rising edge that clocks the output flop comes half a drive period later.

The deck sets `rshunt` (10 MΩ at every node), because the operating point of the dynamic TSPC nodes and the closed counter loop does not converge without it, and KLU (see Run time). It saves only the nodes that it measures. The 5 ps step limit stays (see Run time). In the first version of the deck, 10 ps or 20 ps stopped the transient with a time step too small on `vctrl` in the first 3 ns (ss, 1.14 V, -40 °C, scratch run of 16 ns).

A delay that changes by half a drive period from one cycle to the next moves an fdiv edge across a window edge, and the bench then reports two miscounts in a row (one long and one short cycle) even though the divider counted right. That is still a fault of the divider, because the loop sees the same pattern-dependent step in the fdiv phase, and delay_spread_ps shows how close a corner comes to it.

`benches/divider_cold.sp` (signoff bench `divider_cold`, project row `divider_cold`, slow corner only) is the same circuit and count in band 15 at 0.9 V alone. The row sets the temperature (`at = {temp = -40}` with `corners = ["slow"]`), because signoff refuses a deck that sets its own. It prints miscounts, delay_ps, delay_spread_ps and fmax_ghz. It covers the case that once failed, at ss, 1.14 V and -40 °C, in about half the time of the full bench. It ends its run on the counter as the full bench does.

### Run time

The counter was first built from kit flip-flops (`sg13g2_dfrbp_1`) and kit buffers, about 120 transistors that did nothing but sequence the word. The XSPICE counter in their place, with `set xtrtol=7` because ngspice otherwise cuts trtol to 1 in a deck with an XSPICE device, ran the tt deck of e53111c in 196.3 s of analysis time against 294.3 s, side by side on a loaded machine, with 37,583 time points against 37,202. It gave no miscount, delay_ps 785.62 against 788.27 (the dac loads fdiv less than the kit flop's clock pin), the same delay spread (36.32 against 36.26 ps) and the same fmin and fmax. `signoff sim signoff/achillea.toml divider --corner slow` and `divider_cold --corner slow` then met their rows (0 miscounts) in 302 s and 195 s of user time.

The cost of every run is device evaluation, at about 7 ms a Newton iteration for the deck's 600 or so devices. Copies of the tt deck with `rusage` (build/work/cpu_divider/exp) give, in band 15 at 0.9 V:

| run | accepted points | time points in all | transient iterations | operating point iterations | CPU (s) |
|---|---|---|---|---|---|
| 20 ns, 5 ps limit | 6660 | 8043 | 25545 | 3398 | 215 |
| 20 ns, 10 ps limit | 8172 | 9873 | 31261 | 3398 | 244 |
| 12 ns, 5 ps limit | 3963 | 4782 | 15176 | 3398 | 144 |
| 12 ns, 3 ps limit | 4829 | 5313 | 16590 | 3398 | 143 |

The mean step is 3 ps, and 43% of the steps after the first 4 ns are below 2 ps, on the switching edges. The 5 ps limit does not set the step count: a 10 ps limit gave more points, because more steps are rejected and cut, and a 3 ps limit gave 11% more time points. With the output path's cml2cmos replaced by 15 fF on each buffer output (12 ns, trial only), the time points were the same (4809 against 4782), so no single load sets the step. At tt, and in band 0 at fast, the operating point fails the direct solution and dynamic gmin stepping and is found by source stepping. The deck skips the true gmin stepping that ngspice tries in between (`set dyngmin`), because it failed wherever it was reached, and source stepping clears the solution before it starts. That takes about 900 of the 3400 iterations away and leaves the operating point the same in every printed digit. At slow, in band 15 at fast and at the divider_cold crossing, dynamic gmin stepping converges (478 to 1992 iterations at slow and fast). The same 12 ns on ngspice's default sparse solver took 130 s against 144 s with KLU. The transient cost the same per iteration, and the operating point converged in 1655 iterations against 3398. The deck keeps KLU, because the sparse solver was not run at the corners.

The part that could go was simulated time. A fixed stop time had to suit the lowest frequency at any corner, so at tt it ran 15 ns past the last counted edge in band 0 and 13 ns in band 15. The pause on the counter ended each run 1 ns after the 18th fdiv edge (0.5 ns since, see CI time notes, Divider, oscillator and band-hold benches). Each run below is `signoff sim signoff/achillea.toml divider --corner C` with the deck before the change (fast from build/work/corners/divider_fast, the others in build/work/cpu_divider/base_C), and the same deck with the pause under a configuration outside the tree (build/work/cpu_divider/new_C). CPU is the user time of the whole run on a machine that carried six to nine other single-thread jobs.

| corner | end of band 0 run (ns) | end of band 15 run (ns) | CPU before (min) | CPU after (min) |
|---|---|---|---|---|
| tt | 121.4 to 107.0 | 105.0 to 92.7 | 25.6 | 21.3 |
| slow | 121.4 to 112.0 | 105.0 to 96.0 | 19.9 | 18.8 |
| fast | 121.4 to 103.0 | 105.0 to 90.3 | 23.8 | 21.4 |

| figure, before and after | tt | slow | fast |
|---|---|---|---|
| miscounts | 0, 0 | 0, 0 | 0, 0 |
| delay_ps | 788.278, 788.273 | 1066.51, 1066.51 | 598.541, 598.539 |
| delay_spread_ps | 36.28, 36.26 | 37.74, 37.74 | 21.91, 21.94 |
| fmin_ghz | 3.75186, 3.75186 | 3.61378, 3.61378 | 3.88225, 3.88225 |
| fmax_ghz | 4.34435, 4.34435 | 4.22922, 4.22921 | 4.45154, 4.45154 |

Every measured edge before 40 ns is equal to its printed digits (10 fs). Later edges moved by up to 0.25 ps, and since the edges of one cycle moved together, the delays moved by 0.03 ps at most and the frequencies by 10 kHz at most. The simulated time fell by 12%, 8% and 15%.

`divider_cold` has the same pause. At its row's crossing (`signoff sim signoff/achillea.toml divider_cold --corner slow --at temp=-40`, before in build/work/corners/divider_cold_slow, after under the outside configuration in build/work/cpu_divider/new_cold) its run ends at 95.3 ns in place of 105.0 ns. It gave miscounts = 0, delay_spread_ps = 66.81 and fmax_ghz = 4.23918 both times, and delay_ps = 1043.74 before and 1043.73 after, in 11.8 CPU minutes against 12.5.

## Results

From `signoff sim signoff/achillea.toml divider --corner CORNER --out build/work/corners/divider_CORNER` on the schematic (benches/divider.sp, with the oscillator, its buffers and the bias cell). The tt and slow runs had rshunt at 100 MΩ, the fast run 10 MΩ (see Failures). CPU time is the user time of the whole run, on a machine that carried six to seven other single-thread jobs on eight cores, which stretches it by an unknown factor against an idle machine.

| figure | tt | slow | fast |
|---|---|---|---|
| miscounts | 0 | 0 | 0 |
| delay_ps | 788 | 1066 | 599 |
| delay_spread_ps | 32 (both settings) | 57 (both settings) | 22 |
| fmin_ghz (band 0, 0.3 V) | 3.752 | 3.613 | 3.882 |
| fmax_ghz (band 15, 0.9 V) | 4.347 | 4.232 | 4.452 |
| CPU time (min) | 20.8 | 13.5 | 23.8 |

The tt and slow runs took the spread over both settings together, before the bench took it for each setting, so they include the difference in delay between band 0 and band 15. The bench simulates 121 + 105 ns in place of 2 × 150 ns. The time per corner is still 13 to 21 minutes on this machine, because each setting needs about 400 drive periods to show every modulus once and the deck carries about 600 devices, most of them PSP.

The project row `divider_cold` (`signoff sim signoff/achillea.toml divider_cold --corner slow --out build/work/corners/divider_cold_slow`, which runs at ss, 1.14 V, -40 °C) gives miscounts = 0, delay_ps = 1043.7, delay_spread_ps = 66.8 and fmax_ghz = 4.239, in 12.5 CPU minutes. Before the fix of the force current, the full bench at that crossing (`--corner slow --at temp=-40`) gave 2 miscounts. After it, the full bench there gives miscounts = 0, delay_ps = 1045.9, delay_spread_ps = 88.9 over both settings, fmin_ghz = 3.617 and fmax_ghz = 4.240 (build/work/corners/divider_slow_cold, 100 MΩ rshunt, 15.0 CPU minutes).

The other crossings were run once with the full bench: `signoff sim signoff/achillea.toml divider --corner fast --at vdd=1.14 --at temp=125`, and, because `--at` does not set the passive corners, `--corner ss_bcs` (ss, 1.14 V, 125 °C, bcs passives) with a configuration outside the tree that includes `signoff/achillea.toml` and adds that corner. Both had rshunt at 10 MΩ.

| figure | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C | ss_bcs |
|---|---|---|---|
| miscounts | 0 | 0 | 0 |
| delay_ps | 1045.9 | 718 | 1035 |
| delay_spread_ps | 88.9 (both settings) | 19 | 44 |
| fmin_ghz | 3.617 | 3.891 | 3.927 |
| fmax_ghz | 4.240 | 4.467 | 4.518 |
| CPU time (min) | 15.0 | 23.0 | 22.9 |

Every crossing counts right. The spread within one setting stays under 0.3 drive periods, the most being 67 ps in band 15 at ss, 1.14 V, -40 °C (the project row above), where half a period is 118 ps.

Not run: the crossing of ff devices with wcs passives (ff, 1.26 V, -40 °C), a mismatch run and the divider as a drawn block.

### Power-down switch and output gates

The divider bench and the divider_cold row were run before and after the level shift's switch and the nor in place of the buffer (before on commit ac1b8c5, after on 97f7154, schematic netlists), each at one corner:

| figure, before and after | divider, fast | divider_cold, ss, 1.14 V, -40 °C |
|---|---|---|
| miscounts | 0, 0 | 0, 0 |
| delay_ps | 596.52, 597.35 | 1040.6, 1042.6 |
| delay_spread_ps | 21.91, 21.87 | 66.75, 66.96 |
| fmin_ghz | 3.8822, 3.8822 | |
| fmax_ghz | 4.4516, 4.4516 | 4.2392, 4.2392 |

The commands were `signoff sim signoff/achillea.toml divider --corner fast --out build/signoff/base_divider_fast` and `--out build/signoff/pd_divider_fast`, and `signoff sim signoff/achillea.toml divider_cold --corner slow --at temp=-40` with `--out build/signoff/base_divider_cold_slow` and `--out build/signoff/pd_divider_cold_slow`. The delay grows by 0.8 and 2.0 ps. The figures before come from the decks of ac1b8c5, and the Results above hold 598.5 and 1043.7 ps from earlier runs. tt and the slow corner of the full divider bench were not run after the change.

## Failures

- Cause: the first level shifter was an AC-coupled inverter chain with self-bias and a cross-coupled pair at its second stage. After each swallow the pair latched and the chain dropped edges for about ten input periods. Fix: a mirror-loaded NMOS pair for each output, no latch.
- Cause: the CML latches did not toggle with the clock pair biased at 0.7 V, because the tail sat at 0.08 V and carried 185 µA of the intended 300. Fix: clock common mode at 2/3 vdd and wider clock pairs.
- Cause: with a 0.24 V swing on the swallow flop, the force pair leaked enough current into the output master to hold it near zero, and the cell stopped toggling. Fix: larger swing and a force pair of twice the width.
- Cause: a 20 kΩ, 150 fF clock coupling took 3 ns to settle, and the clock pair saw an offset of 0.14 V for the first nanoseconds. Fix: 5 kΩ.
- Cause: the operating point did not converge with the counter, the retiming flops and the divider closed in a loop. Fix: the counter is held in reset at the operating point, and rshunt gives the dynamic nodes a dc path (1 GΩ was enough at tt and slow, 100 MΩ is needed at fast).
- Cause: with the wider TSPC evaluate devices, the operating point of the band 15 run at the fast corner failed after gmin and source stepping with 100 MΩ of rshunt (the band 0 run converged only by source stepping). Raising the iteration and step counts (itl1 = 500, 50 gmin and source steps) did not help. Fix: 10 MΩ, which converges in 18 s (op-only scratch run). It leaks 0.1 µA at 1 V, against 50 µA of bias in every CML cell and dynamic nodes that hold for under 1 ns.
- Cause: the first `divider_cold` deck set -40 °C with `option temp` in its control block, and signoff voided the run because the deck did not run at the corner's temperature. Fix: the row sets the temperature with `at`, and the deck sets none.
- Cause: a `stop when` condition given before `reset` was dropped by the reset, and the run went on to its stop time (scratch deck). Fix: each run sets its pause after `reset`.
- Cause: `>` inside a `let` line of the control block is an output redirect in ngspice, and the run stopped with "ambiguous output redirect". Fix: `gt`, `lt` and `le`.
- Cause: at 4.6 GHz and tt, the mod return (level shifter, local clock inverter, mod flop, modout inverter, kit NAND) took 416 ps of the 434 ps window, and the first two cycles after start-up miscounted p0. Fix: the AND moved into the swallow master as series switches, clkb taken from the previous cell, and the mod flop's NAND fed from the dynamic fo node.
- Cause: at the slow corner the CML cell with 4 µm pairs and 1.2 kΩ loads had too little loop gain and did not toggle at 4.3 GHz. Fix: 6 µm pairs, 500 µA tails and 1.85 kΩ loads. 8 µm pairs toggle at 4.3 GHz but not at 4.6 GHz.
- Cause: at the slow corner the divider counted 20 instead of 21 at 4.3 GHz, because mo1 fell 475 ps after the CML clock edge, past the 465 ps window. Fix: the level shifter takes the CML output flop's master, which changes half an input period before the slave.
- Cause: at ss, 1.14 V, -40 °C the bench counted word 1 as 18 and word 2 as 17 at the start of the band 15 run, although the divider counted 17 and 18 drive periods between the drive edges that caused the three fdiv edges. The fdiv edge between them came 125 ps (0.53 drive periods) late. The force pair sank twice the latch current into the master's outp while the latch still pulled outn down, so both master outputs fell (outp to 0.45 V) and the level shifter's resistor-tailed pairs were left with almost no current (tail node at 0.02 V). The level shifter's next rising edge came 50 ps late, the clock-high pulse into the first TSPC cell shrank to 130 ps, and that cell's output flop evaluated only partly and switched 60 ps late. Only a swallow that ends a cycle with no TSPC swallow after it (word 1 first) shows this, because elsewhere the short pulse falls in a TSPC swallow period and is ignored. Fix: the force current cut to 1.3 times the latch current (13 units), which leaves outp at 0.53 V, and the TSPC evaluate path widened (MF9 and MF10 4 µm, MF11 5 µm). In scratch runs of the first 16 ns of band 15 at that crossing, the same fdiv edge came 0.53 drive periods late before the fix, 0.30 with the TSPC change alone, 0.14 with the force change alone and 0.15 with both. A 20 kΩ rppd from each mirror diode of the level shifter to vss was also tried, and its operating point did not converge.
- Cause: a pull-down on the level shift's `en` in power-down, with a pull-up on `ep`, drew 118 µA at tt. Both pair inputs rest high, so the current ran from the `dn` diode through `M1n`, the tail node and `M2n` into the pull-down, and `en` sat at 0.52 V. Fix: both mirror outputs pulled up, so `c1` and `c1b` both rest high.
- Cause: with the power-down inputs, the model bench's divider block run (`benches/model_divider.sp`, the oscillator, both buffers, the divider and the extracted pfd_cp as its load) found no operating point at fast in the CI run of 3b926b9: dynamic and true gmin stepping and source stepping failed, and the loop and model rows at fast had no value. The same deck with the level shift of 9d7396f converged by source stepping, and the divider benches, which hold the same divider, converged at every corner. Fix: the deck holds the level shift's inner `pd_b` at vdd, its own level, for the operating point (`.ic`). An op-only copy of the failing deck then converged by source stepping, and the full 17 ns run completed (build/work/mdiv). In the CI run of d75264f that preset converged at fast and stopped the operating point at tt, where the deck without it had converged, so `benches/model.py` now writes the preset into the deck at fast alone. `signoff sim signoff/achillea.toml model --corner C` of 6116c68 found the block run's operating point at all three corners (dynamic gmin stepping at tt and slow, source stepping at fast, build/signoff/model_fix_C). The cell was left as it is, and its operating point stays fragile in this deck.
- Cause: in the CI run of 8f09821 the bleed fault's copy, whose pump mirror is drawn narrower, found no operating point for the same deck at fast with the preset, so the fault could not be counted (its rows had no value). The patched deck converged with KLU and without the preset (source stepping), and the unpatched one with the preset and failed with KLU: which setting converges moves with the netlist. Scratch runs of the deck started from power-down (the bias takes 0.24 to 1.07 µs to wake) and from a supply ramp (timestep too small on `vctrl` at 1.7 ns at fast) did not serve. Fix: `benches/model.py` tries Sparse, KLU, the preset, and KLU with the preset, in that order, each in its own run folder, keeps the first that converges and prints the tries that failed. Each try is deterministic, and the block figures come from the last whole cycle: at fast the KLU run of the patched copy gave 721.9 ps and 3.01e10 V/s against 722.1 ps and 3.03e10 V/s from the preset run of d75264f. `signoff sim signoff/achillea.toml model --corner fast` on main (plain and KLU failed, the preset converged; build/signoff/model_fast_check) and on the patched copy (KLU converged; offset_margin missed at -405.4 ps, as the fault must) met and failed the rows as before.
