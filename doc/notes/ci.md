# CI time

`.ci/run` prints its wall time and the user and system time of all its child processes (`times` in its own shell). The issue's budget is 200 CPU minutes, so that a 2-core CI machine ends inside its 120-minute limit; the wall target is 30 minutes.

## Set-up

The README's two commands, `make loop` and `make check`, set up the Python environment themselves. Every target with a Python step depends on `.venv/.installed`, which make writes after `python3 -m venv .venv` and `pip install -r requirements.txt`, so the venv is made when that file is missing, as in a fresh clone, and made again when requirements.txt is newer. Every Python step runs `.venv/bin/python3`. Every `signoff run` and `signoff sim` that make starts has `.venv/bin` first on PATH and the venv's path in `VENV`, so the benches that signoff starts as `python3 benches/...` run in the venv, and a make that signoff or a test starts (the logic and flow benches, the tests' synthesis copies) takes the venv from `VENV` and leaves it as it is, which keeps it working in a copy of the project. A partial copy started without `VENV`, one without requirements.txt, takes the python3 on PATH. `make venv` makes the venv alone, for the model's command (`make venv && .venv/bin/python3 -m model ...`) or a `signoff sim` started by hand, which needs `PATH=$PWD/.venv/bin:$PATH` because signoff does not know the venv.

`.ci/run` installs the system packages that are missing (make, patch, rsync, GNU time and python3-venv), checks the tools, the PDK and the flow, and runs `make check`, then prints its wall and CPU time. It no longer makes the venv.

`make help` lists the targets that a user runs. `make loop` writes its lock plot to build/plots/lock_tt.png and prints that path, so a clone stays clean after it, and `make lock-plot` redraws the committed doc/plots/lock_tt.png from the record of the last `make loop`.

Fresh clones under /tmp with an empty HOME, VIRTUAL_ENV unset, PATH starting with /usr/local/bin:/usr/bin:/bin and the run pinned to two cores (`nice taskset -c 6,7`), on a machine that other jobs loaded to about 4:

| commit | command | wall | result |
|---|---|---|---|
| 9a9d646 | `make help` | at once | the ten targets |
| 9a9d646 | `make venv && .venv/bin/python3 -m model --fref 150e6 --integer 27 --fraction 700 --modulus 32768 --parameters model/corner_tt.json` | 15 s | the model's figures at tt |
| 9a9d646 | `make loop` | 17 min 40 s | lock at tt, model_agreement 8.41%, static_offset 1.3907 ns, build/plots/lock_tt.png, the clone clean after it; the flow took 3 min 8 s of it |
| 2b502b6 | `make test` | 4 min 18 s | 186 passed, the build included |

`make check` was not run in a fresh clone.

### Failures met

- Cause: the first venv rule stood as an order-only prerequisite of the logic synthesis, and the tests' synthesis copies, which hold no requirements.txt, stopped with no rule to make it (`make test` in a fresh clone of 9a9d646, two crossing tests failed). Fix: a make handed the venv in `VENV`, or one in a copy without requirements.txt, has no venv rule.

## Runs

Fresh clones (`git clone`, HOME empty, CI=true) on this machine, 8 vCPUs, with nothing else running.

| commit | wall (s) | CPU (min) | SIGNOFF | spec passed |
|---|---|---|---|---|
| a26510f | 4402 | not counted (the count read 0, since `times` ran in a pipe's subshell) | OPEN | 22 of 32, all misses pending; faults 4 of 4 in 305 s |
| fd90a4a | 3850 | 331.0 | OPEN | 22 of 32, all misses pending; faults 4 of 4 in 382 s |
| ff41a39 | 2500 | 212.7 | OPEN | 24 of 32, all misses pending; faults 4 of 4 in 288 s |
| 73e301f | 2459 | 213.1 | OPEN | 24 of 32, all misses pending, every figure as in the run of ff41a39; faults 4 of 4 in 211 s |
| c6173af | 2351 | 198.0 | FAIL | 24 of 32, all misses pending, first run on the extracted pfd_cp; faults 2 of 4 (the two circuit faults patched the schematic alone, layout notes), and signoff/pfd_cp.toml was not reached |
| 1e19da0 | 2160 | 177.5 | FAIL | spec open, every miss pending (its figures were not read before its folder was removed); faults 3 of 4: the bleed fault's layout build failed on a race in the kit's pcell library (layout notes), so its model runs did not run; signoff/pfd_cp.toml was not reached |
| ebb0d5e | 2766 | 227.1 | OPEN (achillea), PASS (pfd_cp) | 24 of 32, all misses pending, figures as in the run of c6173af; faults 4 of 4 in 409 s; pfd_cp: DRC, LVS, pump_mismatch_drawn 0.197, 0.783 and 0.424% and its layout fault |
| cc33566 | 3564 | 270.9 | PASS (achillea), PASS (pfd_cp) | 32 of 32, the first run with the flow, corrector and power benches; faults 4 of 4 in 266 s; it shared the machine with a whole transistor run (one thread) for its whole length and with the corrector's design runs (up to eight ngspice processes) for its first 30 minutes |
| ec7b425 | 2200 | 173.4 | PASS (achillea), PASS (pfd_cp) | 32 of 32, every figure as in the run of cc33566; faults 4 of 4 in 219 s; it shared the machine with the whole transistor run (one thread) alone |
| 95e8243 | 2103 | 169.6 | PASS (achillea), PASS (pfd_cp) | 32 of 32, every figure as in the runs of cc33566 and ec7b425; faults 4 of 4 in 245 s; nothing else ran on the machine |
| 0e53175 | 2825 | 227.7 | FAIL (achillea), pfd_cp not reached | 47 of 48, the miss (trim_hold_duty_high at fast) pending; faults 4 of 5 in 391 s: the corrector's outb fault was not counted as caught, because at slow its held code had no clock on outb and the bench then gave no figure (corrector notes) |
| 8077293 | 3052 | 250.0 | OPEN (achillea), PASS (pfd_cp) | 47 of 48, the same miss pending, every figure of values.csv as in the run of 0e53175; faults 5 of 5 in 451 s; pytest 186 passed; pfd_cp: DRC, LVS, pump_mismatch_drawn 0.197, 0.783 and 0.424% and its layout fault |
| 6762436 | 3176 | 253.5 | OPEN (achillea), PASS (pfd_cp) | 47 of 48, the same miss pending, values.csv identical to the run of 8077293 (the commits between change a comment in rtl/trim_counter.sv and documents); faults 5 of 5; pytest 186 passed |
| 035a8c9 | 3206 | 192.0 | OPEN (achillea), PASS (pfd_cp) | 47 of 48, the same miss pending, values.csv identical to the run of 6762436; faults 5 of 5 in 673 s; pytest 186 passed; the first run with one process a bench (Contention) |
| 7af29cd | 3220 | 206.3 | OPEN (achillea), PASS (pfd_cp) | 47 of 48, the same miss pending, values.csv identical to the run of 035a8c9 (the commit between changes documents and the pending list only); faults 5 of 5 in 624 s; spec check 2222 s; nothing else ran on the machine |
| e53111c | 3411 | 192.1 | OPEN (achillea), PASS (pfd_cp) | 47 of 48, the same miss pending, every row's figure as in the run of 035a8c9; faults 5 of 5 in 723 s; spec check 2320 s; `signoff run -j 6`, so two cores stayed free; nothing else ran on the machine |
| 49d7bc7 | 3408 | 187.5 | OPEN (achillea), PASS (pfd_cp) | 49 of 50, the same miss pending; the divider model's count register, the XSPICE word counter of the divider benches, the logic's view bench run once from the tests, the spur-grid and supply rows; faults 5 of 5; pytest 213 passed; nothing else ran on the machine |
| 3b926b9 | 3206 | 225.1 | FAIL (achillea), pfd_cp not reached | 35 of 51: the divider block run of the model and loop benches found no operating point at fast with the level shift's power-down input (divider notes, Failures), so every model and loop row at fast had no value; faults 4 of 5, cp_bleed_half_width not counted because offset_margin failed without it; the first run with the analog top, the power-down cells and the power-down bench; the whole transistor run was stopped (SIGSTOP) for the length of the run, and four op-only diagnostic decks ran in its last minutes |
| d75264f | 3414 | 230.4 | FAIL (achillea), pfd_cp not reached | 34 of 51: the preset that mended fast stopped the same block run's operating point at tt, and band_hold at fast stopped on two runs that read alike (band-hold notes, Failures met); no other row failed; faults 4 of 5 as in the run of 3b926b9; the whole transistor run was stopped for most of the run, and in its last 20 minutes it and the model benches at three corners, a band-hold, a loop and a pfd_cp run shared the machine, so its CPU time overstates the run's own |
| 6eac293 | 2898 | 179.5 | OPEN (achillea), PASS (pfd_cp) | 50 of 51, the miss (trim_hold_duty_high at fast) pending; the model's divider block run took the first of four solver settings that converges (divider notes); faults 5 of 5 in 706 s; spec check 1523 s; pytest 222 passed; a whole transistor run (`make loop-full`, one thread at nice 19) ran beside it for its whole length |
| 4016e4d | 2620 | 171.1 | OPEN (achillea), PASS (pfd_cp) | 50 of 51, the same miss pending, values.csv identical to the run of 6eac293 (279 values); the first run with the three savings below; 48 run folders of the loop and model benches read another bench's run; faults 5 of 5 in 696 s; spec check 1318 s; pytest 227 passed; the whole transistor run beside it as before |
| 8bd5ab0 | 3009 | 202.8 | OPEN (achillea), PASS (pfd_cp) | 50 of 51, the same miss pending; the commits since 4016e4d change documents and the pending list only, and every figure of the README's results table (127 values) is that of this run's values.csv (279 values); faults 5 of 5 in 875 s; spec check 1557 s; pytest 227 passed; nothing else ran on the machine; over the budget (The run of 8bd5ab0) |
| 2b1d787 | 2676 | 176.8 | OPEN (achillea), PASS (pfd_cp) | 50 of 51, the same miss pending, values.csv identical to the run of 8bd5ab0 (279 values); the first commit after it changes documents and the pending list only; lock check against a copy of shared passed; faults 5 of 5 in 723 s; spec check 1357 s; pytest 227 passed; nothing else ran on the machine |
| 0b4f783 | 3393 | 212.8 | OPEN (achillea), PASS (pfd_cp) | 50 of 51, the same miss pending; the drawn cell's substrate tie bands moved the rows on the extracted pfd_cp by up to 0.4 dB and 0.36 points (README, Results), every other row as in the run of 2b1d787; lock check against a copy of shared passed; faults 5 of 5 in 969 s; spec check 1680 s; pytest 229 passed; nothing else ran on the machine; over the budget |

The runs of ff41a39 and 73e301f shared the machine with two whole transistor runs (`make loop-full`, one thread each), so 6 of the 8 cores were free for it. Its loop bench logged 108 minutes of analysis time in the settling, check and probe runs of the three corners, against 163 in the run of fd90a4a, and its settling runs 65.7 minutes against 108. The filter of the phase-margin repair (filter notes) settles faster at fast, where the run stopped at 2.3 µs against 3.1 µs, and the runs at tt and slow stopped at 2.5 and 3.0 µs. The oscillator fit now reads each point at two step limits and the vco bench repeats eight runs at 2.5 ps, which adds a few CPU minutes a corner. The rest of the fall from 331 to 213 minutes was not broken down by bench. Part of it is likely less contention than in the run of fd90a4a, which had up to twelve processes on eight cores, but that was not measured.

## Where the time goes

CPU minutes of one `signoff sim` of each bench at tt, one thread each, on a machine shared with other runs:

| bench | CPU at tt (min) | corners in CI | from |
|---|---|---|---|
| loop (block runs of the model, fit, probe, settling run to lock, ten-cycle transistor check) | 48.8 (43.0 at slow, 58.0 at fast) | 3 | loop notes, Results |
| divider (16 moduli at the lowest and highest frequency, oscillator on transistors) | 21.3 to 21.6 (18.8 at slow, 21.4 at fast) | 3 | divider notes; 21.6 in a run of fd90a4a's deck |
| model (block runs and the model) | 7.1 | 3 | profile of commit 417f7bb |
| band_hold | 6.3 | 3 | band-hold notes |
| vco | 5.7 | 3 | profile of commit 417f7bb |
| pump | 3.5 to 3.9 | 3 | pump notes |
| mismatch (20 samples at tt) | 1.4 | 3 | profile of commit 417f7bb |
| divider_cold (slow, -40 °C) | 11.8 | 1 | divider notes |

These add up to about 295 CPU minutes before the faults, pytest and the build. Of the build, the stock OpenROAD flow on the logic (`make flow`, two threads) takes 5.9 to 7.7 CPU minutes, the second on a loaded machine, and the flow bench 5 s (flow notes). In the CI run of fd90a4a, with up to twelve processes on eight cores, the loop bench's settling, check and probe runs logged 163 minutes of analysis time over the three corners, against 202 minutes in the run of a26510f; the settling runs alone 108 minutes against 145. The loop bench alone, at about 150 minutes over three corners, is three quarters of the budget.

## Attempts on the budget

1. Commit 52bd3f7: the pump bench runs only its own half of the deck and skips gmin stepping (about 10 down to 3.5 CPU minutes a corner), the band-hold runs last 8 ns (about 20% less), and the divider runs end 1 ns after their last counted edge (6 to 17% less). Every figure stayed within its printed digits or far inside its row.
2. Commit 52bd3f7 also ran the settling run at trtol 7 with KLU (27% less CPU in a one-microsecond test). In its fresh-clone run the tt settling run stopped with "timestep too small", and commit a26510f took it back (loop notes, Failures met).
3. Commit fd90a4a: the settling run stops once it has held lock, at a 100 ps step limit with KLU, with the divider model's falling edge made smooth (35% fewer iterations in the settling runs of the three corners; offset_ns moved by 3.4 ps at most and step_error_pct by 0.5 points at most, and settled_ns by 13 ns at tt and fast and by 273 ns at slow, whose run stopped 0.6 µs earlier; loop notes).
4. The mismatch deck reads each output level from the operating point of a 2 ps transient. Without a step limit of its own each such run took 59 time points and 116 Newton iterations after an operating point of about 94, because ngspice limits the step to a fiftieth of the run. The short runs now have a 2 ps limit (16 points), and the first pump state runs on the deck as loaded, without a `reset`. The last level keeps its 1 ns free run at 20 ps. Side by side, `signoff sim -j 1 signoff/achillea.toml mismatch --corner tt` (the nominal run and 20 samples, extracted pfd_cp) took 409.7 s of CPU before (a copy of the tree at HEAD, build/work/cpu/mm_before_tt) and 266.5 s after (build/work/cpu/mm_after_tt). All five figures of the 21 runs are equal in every printed digit (updn_pct 0.196796%, samples 0.10427 to 1.6354%). After the change the replica fault still gives 199.917% at tt and signoff/pfd_cp.toml gives 0.782956% at slow, as in the fresh-clone run of ebb0d5e. The deck runs 29 times in CI, which saves about 3.3 CPU minutes.
5. The preset runs of the model bench (`tran 10p 2n 1.95n`) stepped at 1 ps, since ngspice's default limit is the smaller of the print step and a fiftieth of the span written. They now run with a 10 ps limit. Their last point only seeds the `.nodeset` of the filter or noise run that follows.
6. The noise run with all pump sources off found the output driver's threshold with a 7000-point DC sweep at 0.2 mV. It now sweeps at 10 mV and then at 0.2 mV over 40 mV around that crossing, on the same grid. At tt the threshold came out at 0.6248362 V and the run took 3.3 s of CPU in place of 23.3 s.
7. The loop bench measured every block of the model, although its step_error_pct reads only the oscillator fit, the charge curve with the bleed, the filter impedance and the divider delay. It now runs only the charge run with the bleed, the filter run with its preset and the divider run. The model bench runs the rest at every corner on the same netlists, so no check is lost. This leaves out 122.4 s of CPU a corner at tt (the charge run without the bleed, the four noise runs and their presets, the kick run and the tank noise). After entries 5 to 8, `LOOP_WORKERS=2 MODEL_WORKERS=1 signoff sim -j 1 signoff/achillea.toml loop --corner tt` (build/work/cpu/loop_after_tt) printed every figure as the fresh-clone run of ebb0d5e did (step_error_pct 8.70, offset_ns 1.3893, settled_ns 2054.4) and took 1521.5 s of CPU, of which 110.0 s in its block runs.
8. The transistor deck of the loop bench (`benches/loop_lock.sp`, the probe and the check run) sets `dyngmin`, as the divider decks do. At tt and fast, where true gmin stepping failed in every run, the operating point of the probe and of the check run is equal in all 2966 vectors at the first time point, and it saves about 1000 of 3400 iterations (3 s at tt and 5.6 to 6.5 s at fast a run, decks of the fresh-clone run of ebb0d5e in build/work/cpu/op). In the tt loop bench of entry 7 the probe and the check run took 1010 iterations fewer each than in the fresh-clone run, with the same 4060 and 26345 time points. At slow, dynamic gmin stepping converges and nothing changes.
9. Not kept: `dyngmin` in the charge deck and in the divider deck of the model bench. Their true gmin stepping also fails, and it would save 1.3 to 2 s and 3.6 s a run, but source stepping then reaches an operating point that differs by 0.4 nV (charge deck without the bleed at fast) and 4 nV (divider deck at fast) at a few nodes, so the saving was not worth a check of every figure.
10. `tests/test_rtl.py` runs the modulator's co-simulation for 715 ns at the 10 ps step that its print step set. The deck now has a 50 ps limit, the rise time of the word outputs, and the two cases took 11 and 10 s in place of 21 s. Both still match the RTL bench word for word.

Entries 5 to 7 were measured together, side by side with `MODEL_WORKERS=1 signoff sim -j 1 signoff/achillea.toml model --corner tt` before (the copy at HEAD, build/work/cpu/model_before_tt) and after (build/work/cpu/model_after_tt), with each ngspice run's CPU logged by a wrapper around ngspice (extracted pfd_cp, the other blocks on their schematics):

| runs at tt | CPU before (s) | CPU after (s) |
|---|---|---|
| five preset runs | 51.3 | 12.9 |
| noise run with all off (driver sweep) | 23.3 | 3.3 |
| oscillator fit (ten runs) | 49.2 | 51.2 |
| other block runs | 198.5 | 198.2 |
| whole bench (`/usr/bin/time`) | 330.6 | 273.8 |

All 41 printed figures are equal in every digit, and so is every value in parameters.json except the filter's z_real at its 27 lowest frequencies (1 to 20 kHz), which moved by 2.8e-5 of its value at most. At fast, the same command after the change (build/work/cpu/model_after_fast) printed all 41 figures as the fresh-clone run of ebb0d5e did, with the five presets at 17.0 s and the noise run with all off at 2.7 s of CPU. With the settling record of the tt loop bench of the fresh-clone run of ebb0d5e, step_error_pct comes to 8.699538281870563 with the parameters before and 8.699538280344353 after. The model bench runs six times in CI (three corners and the bleed fault) and the loop bench three, so entries 5 to 8 save about 12.6 CPU minutes if the other corners save what tt does.

Taken together, entries 4 to 10 save about 16 CPU minutes, which would bring the run of ebb0d5e to about 211 minutes, still above the budget.

What is left is set by the benches' content. Every transistor run with the oscillator at 4 GHz takes steps of about 3 ps that the oscillator's truncation error sets, and a Newton iteration costs about 4 ms over the settling run's 270 transistors and about 7 ms over the divider deck's 600 devices. The divider bench must count 16 division cycles at each end of the range, the loop bench must run its settling run for its settling time and a 0.5 µs hold at three corners, and its ten transistor cycles a corner are the check that the models stand for the transistors. A larger step or truncation tolerance moved the divider edges of the settling run by several picoseconds (loop notes), against a lock judged to 1 ps.

## Divider, oscillator and band-hold benches

Copies of the decks that `signoff sim` wrote at tt for the schematic, with `rusage` after each run (build/work/ci), show where these benches spend their time. Device evaluation takes 84 to 89% of the analysis time and the matrix factor and solve 5 to 9%, so the cost follows the number of Newton iterations.

| run | length | time points and iterations | analysis (s) |
|---|---|---|---|
| divider, band 0 at 0.3 V | 107.0 ns | 21447 accepted, 2 rejected, 73290 iterations | 239 |
| divider, band 15 at 0.9 V | 92.7 ns | 30822 accepted, 6600 rejected, 122495 iterations | 444 |
| vco, one of 50 at 5 ps (band 0, 0.3 V) | 5 ns | 1030 accepted, 2 rejected, 3154 iterations and 273 for the operating point | 2.5, and 0.2 to read the deck again at `reset` |
| band_hold before the change, one of 35 decks (hot_high, band 8) | 8 ns | 1845 accepted, 147 rejected, 6579 iterations and twice 273 for the operating point | 4.1, and 0.5 to read the deck |

The band 0 run of the divider and the oscillator runs step at the 5 ps limit. Band 15 of the divider costs twice as much a nanosecond, with a mean step of 3.0 ps and 18% of its steps rejected. The oscillator deck alone shows the same over 5 ns at 5 ps: 1032 time points in band 0 at 0.3 V, 1402 in band 0 at 0.9 V, 1114 in band 15 at 0.3 V and 1923 in band 15 at 0.9 V, of which 2, 149, 51 and 323 were rejected. The truncation error of the varactors at a high control voltage and of the bank with every unit off sets those steps, so the steps and tolerances stay as they are.

Three changes were made, and none moves a point that a run keeps:

- The divider decks `set dyngmin`, which skips the true gmin stepping that ngspice tries between dynamic gmin stepping and source stepping. It failed in every run that reached it (tt, and band 0 at fast), and source stepping clears the solution before it starts, so the operating point is the same in all 16 printed digits of its 2381 node voltages and branch currents, at the three corners and in both bands (op-only copies of the decks). At tt this saves about 900 of 3400 operating point iterations a run. At slow, in band 15 at fast and at the divider_cold crossing, dynamic gmin stepping converges and nothing changes.
- The divider runs go on for 0.5 ns after the pause on the counter in place of 1 ns. The last edge measured comes at most 1.5 drive periods after the 18th fdiv edge, which 0.5 ns covers down to 3 GHz, and the oscillator reaches at least 3.593 GHz at every crossing.
- Each band-hold run reads vmid from the first point of its transient in place of a separate `op`. The transient's own operating point is the same (vmid 0.6807866339632667 V, and 4.033685305990323 GHz either way at hot_high, band 8, 0.6808 V), and each of the 33 transient runs saves 273 iterations.

Each pair below ran at the same time on this machine, with other jobs bringing the load to between 3 and 15 on 8 cores. Single runs of one deck at different times differed by up to 17%, which is more than the saving. The divider rows are ngspice on the decks that signoff wrote with `rusage` added (build/work/ci/pair_tt and pair_cold), and the band_hold row is `signoff sim` of the bench before (a copy of the tree at HEAD) and after (build/work/ci/new_band_hold_tt).

| bench | CPU before (min) | CPU after (min) | Newton iterations before | after |
|---|---|---|---|---|
| divider, tt | 11.42 | 11.31 | 195785 | 192940 |
| divider_cold, slow at -40 °C | 6.68 | 6.63 | 105995 | 105438 |
| band_hold, tt | 3.19 | 3.09 | not counted | 33 × 273 fewer |
| vco, tt | 3.74 | unchanged | | |

The printed figures, all on the schematic, are the same before and after (`signoff sim signoff/achillea.toml divider --corner C`, in build/work/ci/base_divider_C and new_divider_C), and so are all 429 measure results of the divider deck at each corner, all 216 of divider_cold and the vmid_v, freq_ghz and swing_v of every band-hold run:

| figure | tt | slow | fast |
|---|---|---|---|
| divider.miscounts | 0 | 0 | 0 |
| divider.delay_ps | 788.273 | 1066.51 | 598.539 |
| divider.delay_spread_ps | 36.26 | 37.74 | 21.94 |
| divider.fmin_ghz | 3.75186 | 3.61378 | 3.88225 |
| divider.fmax_ghz | 4.34435 | 4.22921 | 4.45154 |
| band_hold.vctrl_min_v | 0.3534 | not rerun | not rerun |
| band_hold.vctrl_max_v | 0.8347 | not rerun | not rerun |

divider_cold gave miscounts = 0, delay_ps = 1043.73, delay_spread_ps = 66.81 and fmax_ghz = 4.23918 both times. The saving is about 1% of the divider benches and 3% of band_hold, about 40 CPU seconds over the three corners and the cold row, against the 13 minutes by which CI is over its budget.

Tried and not kept:

- Straight to source stepping (`.option noopiter gminsteps=0`) took 388 to 544 operating point iterations in place of 478 to 3398, and gave the same operating point at tt and in band 0 at fast. At slow and in band 15 at fast, where dynamic gmin stepping converges, it reached another state of the retiming flops (p0 high in place of low, and 282 to 567 nodes moved), which would move the start-up and every edge after it.
- In the oscillator bench, `alter` on the band and control sources in place of `alterparam` and `reset`, to save reading the deck 58 times (0.2 s a run, 6% of the bench). The operating point of the second run came out with the tank at 12.4 V and 170 mA from the supply, and the run did not oscillate, also with `noopiter`. The bench keeps `reset`.
- `noopiter` alone in the oscillator bench would skip its failed direct solution (100 of 273 operating point iterations, 3% of the bench) but moves the operating point in the tenth digit. It was not run through the figures.

The oscillator bench is unchanged. Every run is a frequency that a row or the tuning plot needs, at the 5 ps or 2.5 ps step it needs, and each ends with its last window (4 to 5 ns).

## The flow, corrector and power benches

The run of cc33566 adds the stock flow to the build (5.9 to 8.3 CPU minutes on its own, flow notes), the corrector bench (23 runs of 13 to 26 s) and the power bench (2 CPU minutes alone), and takes off the savings of entries 4 to 10 (about 16 minutes). It took 270.9 CPU minutes. Its loop bench logged 7684 s of ngspice analysis time, of which the settling runs took 1786, 1596 and 1586 s at tt, slow and fast and the check runs 763, 630 and 790 s, and the power bench logged 348 s against about 120 s when run alone. The machine carried a load of 9 to 16 for much of the run (a whole transistor run and the corrector's design runs beside it), which inflates every CPU figure on these 8 vCPUs, so the increase over the run of ebb0d5e was not broken down by bench. the row stayed open after it.

The run of ec7b425, with the same benches and figures and only the whole transistor run beside it, took 173.4 CPU minutes and 2200 s. Its settling runs logged 1073, 941 and 907 s of analysis time and its check runs 447, 383 and 454 s, against 1786, 1596, 1586, 763, 630 and 790 s in the run of cc33566, and its power bench 206 s against 348 s. The decks and figures of the two runs are the same, so the difference is taken to come from the load on the 8 vCPUs, which was not measured apart. The budget of 200 minutes is met in this run, and ci_cpu_budget was taken off the pending list. A run on a loaded machine can still exceed it.

## The output path and the slow mismatch runs

The runs of 0e53175 and 8077293 add the corrector's mismatch run at the slow corner (21 runs), its cold crossing, the pump's mismatch run at slow (20 runs), the trim-hold bench (four decks a corner), the corrector's planted fault and the longer logic bench, and the corrector's runs now take about 17 s in place of 13 s at tt. From the spans of their run folders in the run of 0e53175, the corrector bench took about 16 minutes, the mismatch bench 8, the trim-hold bench 5 and the corrector's fault 2, against about 5, 4, 0 and 0 before, which accounts for about 22 of the 58 minutes over the run of 95e8243. The two runs of this release, with the same decks and every figure equal, took 227.7 and 250.0 CPU minutes with nothing else running. Their settling runs logged 1173, 1187 and 1356 s and 1053, 1070 and 1219 s of analysis time at tt, slow and fast, against 1073, 941 and 907 s in the run of ec7b425 on the same loop decks, and the flow's build took 349 and 495 s of user time, so the load of more parallel runs on the 8 vCPUs inflates every figure, by an amount that was not measured apart. No saving was made in this release, and ci_cpu_budget went back on the pending list until the run of 035a8c9 (Contention).

## Contention

The same deck costs more CPU time the more processes share the 8 vCPUs. The transistor check of the loop bench at tt (the deck of the fresh-clone run of 6762436, 26355 time points and 84497 iterations every time) took 345.7 s of analysis time alone on the machine, 415 to 446 s in each of eight copies started together, and 586.1 s in that CI run, where 9 to 14 processes ran at once while it ran. One oscillator run of the loop bench's fit (5 ns) took 3.22 s of user time alone, 3.36 s with four copies at once, 3.34 s with eight and 4.12 s with sixteen. The two small runs fit in the caches, so the large decks lose more to a full machine than they do.

`signoff run` already starts one bench for each core, and counts a command bench as one. The loop and model benches started up to three ngspice processes each, so the spec check ran 12 to 14 processes at once for much of its first 15 minutes. `make signoff` now sets `LOOP_WORKERS=1` and `MODEL_WORKERS=1`, and with one worker the loop bench runs its block runs after the settling run and the transistor check, one ngspice process at a time. The main job (`make loop`) and a `signoff sim` by hand keep three workers.

The fresh-clone run of 035a8c9 gave every figure of values.csv as the run of 6762436 did, in 3206 s of wall time and 192.0 CPU minutes, against 3176 s and 253.5 minutes. Its spec check took 2129 s against about 2390 s, and its faults 673 s against 509 s. A sampler read the CPU time of every process of that run whose working folder lay in the clone once a second (a script outside the project):

| part | CPU (min) |
|---|---|
| loop bench, three corners | 70.8 |
| divider bench, three corners | 27.0 |
| corrector bench, tt and slow with 20 samples each, fast, cold crossing | 12.8 |
| model bench, three corners | 11.0 |
| bleed fault (model bench at three corners on the patched copy) | 10.1 |
| oscillator bench | 7.9 |
| mismatch bench | 6.8 |
| band-hold bench | 5.7 |
| pump bench | 4.9 |
| divider_cold | 4.7 |
| Icarus runs (the logic bench, its fault and the modulator's fault) | 3.4 |
| trim-hold bench | 2.6 |
| power bench | 1.7 |
| corrector and replica faults | 2.1 |
| pfd_cp configuration | 0.7 |
| other sampled processes (Python, KLayout) | 2.7 |
| not sampled (the flow, which runs in its own folder, pytest's temporary folders and processes shorter than a second) | 16.9 |

The margin under the budget was 8 minutes, less than the 10% by which two runs of the same commit have differed on this machine. The next fresh-clone run, of 7af29cd with the same code and nothing else running, took 206.3 CPU minutes, with the loop bench at 73.3, the divider bench at 30.3 and the corrector bench at 15.5 minutes by the same sampler, every part a few percent above the run of 035a8c9. ci_cpu_budget therefore stays on the pending list. Not tried yet: cheaper divider and corrector runs.

The run of e53111c gave `signoff run` six cores of the eight (`-j 6`), so that no more than six decks shared the machine. It took 192.1 CPU minutes, as the run of 035a8c9 on eight cores did, and 205 s more wall time. By the same sampler the loop bench took 70.2 minutes, the divider bench 24.9, the corrector bench 13.1, the model bench 11.5 and the bleed fault 10.9. One loop bench at tt, run by hand with two other benches on the machine (`LOOP_WORKERS=1 MODEL_WORKERS=1 signoff sim signoff/achillea.toml loop --corner tt`), took 1454 s of user time, of which the settling run logged 875.5 s (121,989 time points, 435,812 iterations) and the transistor check 350.7 s, so the loop bench at three corners costs about 70 minutes however full the machine is. Contention therefore accounts for little of the total once each bench has one process, and the commit after e53111c gives signoff every core again. The budget needs less work in the benches themselves. The settling run is the largest single part (about 45 of the 70 loop minutes), and the behavioural divider's count, first two windowed analog track-and-holds with a 33 ps time constant, is now a digital register and dac, which takes 8 to 10% of the settling run's iterations away at each corner (loop notes, Count register of the divider model).

## The drawn cell

The run of ebb0d5e is the first with every fault working on the extracted cell. It took 227.1 CPU minutes against 198.0 for c6173af, whose bleed fault ran the model bench on an extracted cell without its slip and whose replica fault stopped at once. The difference was not broken down by bench; candidates are the bleed fault's model runs at three corners, the mismatch bench's transient operating points (about three times its former CPU, pump notes) and a whole run that shared the machine for the run's first four minutes. ci_cpu_budget stays open.

## The run of 6eac293

The project's CI run of 8f09821 ended SIGNOFF FAIL after 3612 s and 245.5 CPU minutes: the bleed fault's copy found no operating point in the model's divider block run at fast (divider notes), and its rows had no value. The fresh-clone run of 6eac293, which mends that, passed in 2898 s and 179.5 CPU minutes, and ci_cpu_budget left `signoff/pending` with it. A sampler outside the project read the CPU time of every process whose working folder lay in the clone once a second (161.6 of the 179.5 minutes):

| part | CPU (min) |
|---|---|
| loop bench, three corners | 60.2 |
| divider bench, three corners | 16.9 |
| corrector bench, tt and slow with 20 samples each, fast, cold crossing | 14.4 |
| Icarus runs in the project's root (the view bench of `make test` and the logic bench) | 11.4 |
| model bench, three corners | 11.0 |
| bleed fault (model bench at three corners on the patched copy) | 10.5 |
| oscillator bench | 7.6 |
| mismatch bench | 6.2 |
| band-hold bench | 5.7 |
| pump bench | 4.7 |
| divider_cold | 3.1 |
| trim-hold bench | 3.0 |
| Python in the root (pytest's own process, generators) | 2.1 |
| power bench | 1.7 |
| corrector and replica faults | 2.0 |
| power-down bench, pfd_cp configuration, KLayout, OpenROAD | 1.1 |
| not sampled (the flow's own folder, pytest's temporary folders, the logic fault's copy, processes shorter than a second) | 17.9 |

Of the loop bench, the settling runs took 11.6, 11.6 and 13.8 minutes at tt, slow and fast, the transistor checks 4.7, 3.8 and 4.8, the probes 0.9, 0.7 and 0.8, and the runs that the model bench makes as well (the oscillator fit, the charge curve with the bleed, the filter and the divider block run) 2.3, 2.3 and 2.6.

Three savings follow it:

- The logic bench under signoff (`make logic-bench STOP_AT_FAILURE=1`) ends at its first failing case and prints the cases that it did not run. The lock-window fault fails the first case, so its run takes about 6 s in place of the whole list (505 s in the run of d75264f). Without a failure every case runs as before.
- The oscillator curves of the logic bench and of the view (`scripts/vco_curves.py`) are tables read by index in place of a case over 48 codes, which took most of Icarus's time (perf: the compares of the case and the vector pushes of its constants). The whole logic bench took 277 s of user time in place of 368 s, on a machine loaded to 8 both times, and every case log of the logic and view benches is the same as before the change, line for line, apart from the simulator's closing line.
- The loop bench makes its oscillator fit with the model bench's runner, and both benches file each run under the hash of its deck in the spec folder (`benches/model.py`, tests/test_shared_runs.py), so the one that reaches a run first makes it and the other reads its folder. The model bench now takes the loop bench's cell list, so that the two write the same decks. With the model bench of 9a6f5e1 run at tt, a loop bench's fit and block runs on the same folder made no simulation, and the model bench's 14 rows at tt were those of the run of 6eac293 to the last digit. The saving is the 7.2 minutes above, less the waits of whichever bench comes second.

The fresh-clone run of 4016e4d, the first with all three, gave the same values.csv as the run of 6eac293 in 2620 s and 171.1 CPU minutes. By the same sampler (159.1 minutes sampled) the loop bench took 58.6 minutes, its fit alone now, the model bench 9.4, the Icarus runs in the root 9.0 and the bleed fault 10.4; the divider bench (18.1), the corrector bench (14.5) and the settling runs (12.2, 12.3 and 14.6 minutes) came out a few percent above the run of 6eac293 on the same decks.

## The run of 8bd5ab0

The fresh-clone run of 8bd5ab0, on the same decks and cells, took 202.8 CPU minutes, above the budget of 200, with nothing else on the machine. Its tt settling run made the same work as before (109,358 time points and 402,785 iterations, against 109,267 and 402,740 in the loop notes), but its settling runs took 14.9, 15.0 and 17.7 minutes of analysis time at tt, slow and fast against 12.2, 12.3 and 14.6 in the run of 4016e4d, and the spec check (1557 s against 1318 s) and the faults (875 s against 696 s) were slower by about as much. The tt probe deck of that run, run again alone on the idle machine, took 66.0 s against 70.9 s inside the run, so contention accounts for about 7% of it. `make logic-bench` in the same clone took 273.7 s of user time against 277 s before, so Icarus ran no slower. The rest was not traced further. The work of the settling runs was the same, so it lies in the time that each point took, and no saving was made. The fresh-clone run of 2b1d787 on the same machine, whose changes since 8bd5ab0 are documents and the pending list, took 176.8 CPU minutes, with settling runs of 12.9, 12.9 and 15.2 minutes. Two runs of unchanged decks on one machine thus differ by 15%, twice the 7% seen before, and one of them was over the budget, so ci_cpu_budget stands in `signoff/pending` again.

The fresh-clone run of 0b4f783 took 212.8 CPU minutes, over the budget. Its drawn cell gained two tie bands, which add 0.1 to 0.3 fF to vss on a few nodes of the pump. Its tt settling run made about the same work as before (109,381 time points and 403,068 iterations) in 14.9 minutes of analysis time, and the slow and fast ones took 14.8 and 17.8 minutes, as in the run of 8bd5ab0 and against 12.9, 12.9 and 15.2 in the run of 2b1d787. No bench was run alone on the idle machine to measure contention, and no saving was made. ci_cpu_budget stays in `signoff/pending`.
