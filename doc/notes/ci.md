# CI time

`.ci/run` prints its wall time and the user and system time of all its child processes (`times` in its own shell). The issue's budget is 200 CPU minutes, so that a 2-core CI machine ends inside its 120-minute limit; the wall target is 30 minutes.

## Runs

Fresh clones (`git clone`, HOME empty, CI=true) on this machine, 8 vCPUs, with nothing else running.

| commit | wall (s) | CPU (min) | SIGNOFF | spec passed |
|---|---|---|---|---|
| a26510f | 4402 | not counted (the count read 0, since `times` ran in a pipe's subshell) | OPEN | 22 of 32, all misses pending; faults 4 of 4 in 305 s |
| fd90a4a | 3850 | 331.0 | OPEN | 22 of 32, all misses pending; faults 4 of 4 in 382 s |
| ff41a39 | 2500 | 212.7 | OPEN | 24 of 32, all misses pending; faults 4 of 4 in 288 s |
| 73e301f | 2459 | 213.1 | OPEN | 24 of 32, all misses pending, every figure as in the run of ff41a39; faults 4 of 4 in 211 s |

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

These add up to about 295 CPU minutes before the faults, pytest and the build. In the CI run of fd90a4a, with up to twelve processes on eight cores, the loop bench's settling, check and probe runs logged 163 minutes of analysis time over the three corners, against 202 minutes in the run of a26510f; the settling runs alone 108 minutes against 145. The loop bench alone, at about 150 minutes over three corners, is three quarters of the budget.

## Attempts on the budget

1. Commit 52bd3f7: the pump bench runs only its own half of the deck and skips gmin stepping (about 10 down to 3.5 CPU minutes a corner), the band-hold runs last 8 ns (about 20% less), and the divider runs end 1 ns after their last counted edge (6 to 17% less). Every figure stayed within its printed digits or far inside its row.
2. Commit 52bd3f7 also ran the settling run at trtol 7 with KLU (27% less CPU in a one-microsecond test). In its fresh-clone run the tt settling run stopped with "timestep too small", and commit a26510f took it back (loop notes, Failures met).
3. Commit fd90a4a: the settling run stops once it has held lock, at a 100 ps step limit with KLU, with the divider model's falling edge made smooth (35% fewer iterations in the settling runs of the three corners; offset_ns moved by 3.4 ps at most and step_error_pct by 0.5 points at most, and settled_ns by 13 ns at tt and fast and by 273 ns at slow, whose run stopped 0.6 µs earlier; loop notes).

What is left is set by the benches' content. Every transistor run with the oscillator at 4 GHz takes steps of about 3 ps that the oscillator's truncation error sets, and a Newton iteration costs about 4 ms over the settling run's 270 transistors and about 7 ms over the divider deck's 600 devices. The divider bench must count 16 division cycles at each end of the range, the loop bench must run its settling run for its settling time and a 0.5 µs hold at three corners, and its ten transistor cycles a corner are the check that the models stand for the transistors. A larger step or truncation tolerance moved the divider edges of the settling run by several picoseconds (loop notes), against a lock judged to 1 ps.
