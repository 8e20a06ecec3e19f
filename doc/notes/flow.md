# Logic flow

The control logic (`achillea_logic`, the files of LOGIC_SOURCES in `mk/rtl.mk`) is placed and routed by the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2), from synthesis to the merged GDS. `make flow` empties `build/flow` and runs the flow's `finish` target there under `/usr/bin/time -v`. The log goes to `build/flow/flow.log`, the time to `build/flow/time.txt`, and the results, logs and reports to ORFS's own folders under `build/flow`. `make` runs it as part of `all`.

| file | contents |
|---|---|
| `flow/config.mk` | the flow's design configuration |
| `flow/achillea_logic.sdc` | constraints |
| `flow/post_cts.tcl` | reads the SDC again once the clock tree is built, then repairs timing and legalises |
| `flow/make_tracks.tcl`, `flow/fastroute.tcl` | routing tracks and the global router's layer adjustment |
| `flow/corner.tcl`, `flow/bench.py` | the flow bench: one OpenROAD session for each corner on the routed design |
| `flow/pin_timing.tcl` | the register port's setup and hold at ref_in, clock to output, the load on ref_in and rst_n's paths (`make flow-pins`) |
| `scripts/routed_probes.py` | the wrapper that puts the routed netlist under the logic testbench |

Yosys reads the SystemVerilog with its own reader (`read_verilog -sv`), so the slang front end is not used. The flow's `make lvs` fails as installed and is left out.

## Settings

| setting | value | note |
|---|---|---|
| CORNERS | slow fast | SLOW_LIB_FILES is the kit's 1.08 V 125 °C view, FAST_LIB_FILES its 1.32 V -40 °C view |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns each | |
| ABC_AREA | 1 | area mapping, see Failures met |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 holds on the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC path is passed as LOGIC_SDC, since SDC_FILE is unset in that step |
| MAKE_TRACKS | pitch 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the cells' site and row grid; TopMetal1 and TopMetal2 as the platform |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells as fill after routing break the routing rules |
| OR_SEED, NUM_CORES | 1, 2 | |

Two runs with these settings wrote identical netlists, DEF and databases at every step (the SPEF differs in its date line only).

## Constraints

Clocks are created on the ports and propagated once the tree is built. Every figure is timed with a derate of 0.95 early and 1.05 late on cells and nets, a clock uncertainty of 0.1 ns for setup and 0.05 ns for hold, inputs driven by sg13g2_buf_4 and 10 fF on every output.

| ports or paths | constraint | reason |
|---|---|---|
| ref_in | clock ref, 6.667 ns | 150 MHz reference |
| fdiv | clock fdiv, 5.0 ns | its shortest period, 23 VCO periods at 4.6 GHz |
| reg_addr, reg_wdata, reg_we | input delay 2.0 ns max, 0.1 ns min, from the mean arrival of ref at the registers | register port in the ref domain |
| reg_rdata, lock, cal_fail, band, pump_en, bleed_en, cal, sel, trim, lean, pd | output delay 2.0 ns max, 0 min, from the same arrival | status and quasi-static controls, read in the ref domain |
| lead | input delay 1.0 ns max, 0.1 ns min, from ref_in | it leaves the PFD's lead flop, which is clocked by ref_in itself |
| p[3:0] | output delay 4.167 ns max and 0 min against the falling edge of ref | the word must settle within 2.5 ns of the falling edge at ref_in |
| cmp, rst_n | max delay 2.0 ns to the first flops, no hold check | no clock, each enters through a two-flop synchroniser |
| fdiv to ref and ref to fdiv | max delay 2.0 ns without clock latency, no hold check | asynchronous clocks, every crossing has a two-flop synchroniser, and the Gray bus skew stays far inside one fdiv period |
| fdiv to the ref-domain outputs | max delay 6.667 ns without clock latency | ref_lost gates lock, pump_en and bleed_en, and lock's status bit, with no flop in between |

The register-port budgets use `at_mean_arrival` from the sign-off tool's SDC helper (`/opt/signoff/sdc.tcl`). It gives `-clock ref` before the tree and adds a reference pin at the register nearest the mean clock arrival once `::clock_tree_built` is set, which is why the SDC is read again after clock tree synthesis and before the timing repair. The p[3:0] and lead delays count from ref_in instead, because the word's window and the lead flop are both set by the reference edge at the PFD, which is ref_in itself.

## Bench

`make flow-bench` (bench `flow` in `signoff/achillea.toml`, no corner of its own) times the routed design one corner at a time. Each OpenROAD session reads one corner's Liberty and `6_final.odb`, extracts the parasitics with the flow's OpenRCX rules, scales R and C by 1.1 at slow and 0.9 at fast (the rules are nominal), writes and reads the SPEF, and reads the SDC with the tree built. It prints the worst setup and hold slack, the max slew, capacitance and fanout violations, the antenna nets (`check_antennas`) and the arrival of p[3:0] after the falling edge.

| figure | meaning |
|---|---|
| violations | routing DRC violations in `5_route_drc.rpt`, plus max slew, max capacitance and max fanout violations at both corners, plus antenna nets |
| setup_slack_ns | worst setup slack (recovery and path delays included) over slow and fast |
| hold_slack_ns | worst hold slack (removal included) over slow and fast |

The bench exits non-zero, with no figure, when the DRC report is missing or has text without violation lines, when a session fails, reports an error or leaves out a figure, and when a slack is not a finite number below 1000 ns.

## Results

From `make flow` and then `make flow-bench` on the logic with the power-down bit and its pd output (logic notes), on the routed layout with extracted parasitics:

| figure | slow | fast | result | row |
|---|---|---|---|---|
| setup slack (ns) | 0.328 | 1.589 | 0.3281 | flow_setup, at least 0 |
| hold slack (ns) | 0.212 | 0.060 | 0.0595 | flow_hold, at least 0 |
| max slew, max capacitance, max fanout | 0, 0, 0 | 0, 0, 0 | | |
| routing DRC, antenna nets | 0, 0 | | violations = 0 | flow_violations, at most 0 |
| p[3:0] after the falling edge at ref_in (ns) | 0.985 to 1.149 | 0.420 to 0.490 | | |

The slow setup slack is now set by the recovery of the modulator word's falling-edge copies (here mash_fraction[10]) after the release of the register block's reset, which has half a cycle. The fast hold slack is the removal of ref_phase[1] after the release of the other ref-domain blocks' reset (core_reset). Before the power-down bit the layout left 0.406 ns of setup slack, on the register read path from reg_addr to reg_rdata, and 0.050 ns of hold slack on the synchronisers. Before the deadband trim it left 0.557 ns of setup slack on the same read path and 0.067 ns of hold slack. The p[3:0] arrival includes the clock tree, so it is the clock-to-output delay that a loop deck needs for the modulator at each corner.

| quantity | value |
|---|---|
| standard cells (fill aside) | 2,742: 359 flip-flops, 1,662 multi-input gates, 339 inverters, 83 clock buffers, 144 clock inverters, 155 timing-repair buffers |
| cell area | 40,394 µm² |
| core, die | 78,545 µm², 100,115 µm² |
| fill cells | 10,933 |
| wall time, CPU time | 3 min 48 s and 6.26 min (355.7 s user, 19.9 s system), with the oscillator bench running beside it |

The layout before the power-down bit had 2,673 cells (356 flip-flops) and 39,913 µm² of cell area in a core of 77,087 µm².

Yosys maps every flip-flop to sg13g2_dfrbpq (reset to 0 only), so the 44 registers that reset to 1 are stored inverted, with an inverter at D and at Q.

`make flow-power` reported the logic's power at the typical view (1.20 V, 25 °C) with nominal extraction, on the layout before the power-down bit (not run again): 8.15 mW, of which 3.76 mW in the flip-flops, 2.71 mW in the clock trees and 1.68 mW in the gates (7.87 mW before the deadband trim). It is a vectorless estimate from OpenSTA, with an input activity of 0.1 and fdiv at 200 MHz, its shortest period, against 150 MHz in lock.

`make flow-pins` times the register port, the outputs, the load on ref_in and rst_n's paths on the parasitics of the last flow bench (logic notes, Pin timing).

The logic testbench on the routed netlist is in the logic notes.

## Failures met

- The modulator's accumulators missed setup by 1.9 ns at slow. Cause: the word left the register block on the rising edge and entered the falling-edge accumulators through a 15-bit three-input adder, in half a cycle. Fix: `achillea_logic` passes the word through falling-edge flops (`mash_integer`, `mash_fraction`), so the adder has the whole cycle. The word changes only with the modulator held in reset, so the half cycle of extra latency changes nothing.
- The fdiv meter's count missed setup by 1.86 ns at slow. Cause: both flops of the Gray synchroniser were on the falling edge, so the decode and the 12-bit subtraction had half a cycle. Fix: the second flop of `sync_bits` with FALLING takes the first on the next rising edge. The first flop still samples on the falling edge, where the bus is quiet, and has half a cycle to settle.
- The sequencer's band choice missed setup by 0.09 ns at slow with the 10% extraction margin (the flow's own timer, at nominal extraction, gave +0.015 ns). Cause: the count times 864, less the word, its magnitude and the comparison with the last distance, in one cycle. A setup margin of 0.2 ns in the flow made it worse (-0.15 ns). Fix: the sequencer registers the distance and its sign a cycle after each count (`weighed`) and decides on them then.
- The first SDC bounded every path from fdiv to ref at 2.0 ns, and the path from ref_lost through lock to reg_rdata[0], with its output delay, failed by 1.3 ns. Fix: the paths from fdiv to the ref-domain outputs get one reference period.
- reg_addr to reg_rdata failed by 0.06 ns at slow with 2.5 ns input and output budgets. Fix: 2.0 ns each, 30% of the period.
- With the speed mapping the flow placed 3,300 cells and took 14.5 CPU minutes, 9.4 of them in detailed routing. With the timing fixes above it still took 11.4 CPU minutes for 2,777 cells at two threads. Fix: ABC_AREA = 1 gives 2,633 cells and 5.85 CPU minutes, with 0.56 ns of setup slack left at slow. Utilisations of 55% and 60%, tried with the speed mapping, did not shorten the run.
- The first gate-level run of cold_slow_low failed its check of the mean oscillator frequency, because the probe read the word as 1 instead of 26. Cause: the registers that reset to 1 are stored inverted (see Results), and the probe read their Q. Fix: `scripts/routed_probes.py` takes ~Q for every register whose flop type resets to 1, and fails on a flop of any other cell.
- ORFS records its cts metrics before POST_CTS_TCL runs, so `4_1_cts.json` shows the slack before the repair (a hold slack of -0.46 ns in one run). Read the global route and finish metrics, or the bench, instead.
- `make -j2 all` stopped in the stock flow with "No rule to make target .../2_1_floorplan.sdc", because the flow's own make then runs under the project's jobserver and its floorplan steps race. Not fixed: plain `make`, as the README's commands and CI run it, builds the flow in one pass.

## Not run

- The flow's `make lvs`, which fails as installed, and a KLayout DRC of the merged GDS. The router's DRC and `check_antennas` are the only layout checks here.
- Metal fill and the flow's typical-corner timing. Power is taken at the typical view only.
- A gate-level simulation with delays. The routed netlist runs with the kit's models at zero delay, so it checks the mapped logic and not its timing.
- The flow on the ORFS slang front end.
