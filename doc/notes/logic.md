# Control logic

## Design

The logic is synthesisable SystemVerilog in `rtl/`, with `achillea_logic` as its top. It calibrates the oscillator band, closes the loop, decides lock, trims the duty-cycle corrector, powers the analog part down on request and holds the divide word and the bring-up controls in a small register block. The modulator (`rtl/mash.sv`, see the modulator notes) is instantiated unchanged and is held in reset whenever the loop is open. The IP's own top, `achillea` in `rtl/achillea.sv`, joins the logic to the analog top (see IP top).

| file | block |
|---|---|
| achillea_logic.sv | top, crossings, output gating |
| reset_sync.sv | reset release: the register block, the other ref-domain blocks and the fdiv domain |
| sync_bits.sv | two-flop synchroniser, on the rising edge or from the falling edge to the rising edge |
| gray_counter.sv | free-running 12-bit Gray counter (fdiv) |
| ref_watchdog.sv | missing-reference watchdog (fdiv) |
| fdiv_meter.sv | Gray decode and fdiv counts over 64 or 1024 reference cycles |
| lock_detect.sv | exact-window lock decision and loss of lock |
| sequencer.sv | start-up sequence, band search and range check |
| trim_counter.sv | 6-bit duty trim, search and tracking through the detector's deadband |
| registers.sv | register block |
| achillea.sv | the IP's top: the logic and the analog top |
| achillea_analog.sv | the analog top's pins, an empty black box for synthesis |

## Ports

| port | direction | description |
|---|---|---|
| ref_in | in | 150 MHz reference, rising edge (the modulator uses the falling edge) |
| rst_n | in | asynchronous reset, released through two flops in each clock domain |
| fdiv | in | divider output, rising edge |
| lead | in | the PFD's lead flop (dn sampled at the ref edge), registered once on ref |
| cmp | in | duty detector comparator, high when the duty is above 50% + δ with lean high, or above 50% − δ with lean low |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write port, sampled on the ref rising edge |
| reg_rdata[15:0] | out | register read data, combinational from reg_addr |
| lock | out | loop locked and the corrector trimmed |
| cal_fail | out | the target lies outside the oscillator's reach, or the loop failed to lock after three restarts |
| band[3:0] | out | oscillator bank code, 0 is the lowest frequency |
| p[3:0] | out | modulator word to the retiming flops, N = 16 + p |
| pump_en, bleed_en | out | pump and bleed enables |
| cal | out | filter calibration switch closed |
| sel[1:0] | out | filter preset level: 00 vmid, 01 vlo, 10 vhi |
| trim[5:0] | out | duty corrector code, a higher code gives a higher duty |
| lean | out | duty detector threshold select, high for 50% + δ and low for 50% − δ |
| pd | out | analog power-down, high while the power-down bit is set |

Every output except reg_rdata leaves a flop, or a gate of flops that do not change together, so a change of state does not glitch the analog controls or the modulator's asynchronous reset. pump_en, bleed_en and lock are also gated by the watchdog.

## Registers

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0 | integer part | [4:0] | 27 | read and write, a write restarts calibration |
| 1 | fraction | [14:0] | 700 | read and write, a write restarts calibration |
| 2 | band override | [3:0] band, [4] enable | 8, 0 | read and write, a write restarts calibration |
| 3 | control | [0] pump allowed, [1] bleed allowed, [2] power-down | 1, 1, 0 | read and write |
| 4 | status | [0] lock, [1] cal_fail, [2] lock decided, [3] trim done, [7:4] state, [11:8] band, [13:12] acquisition restarts, [14] trim saturated | | read only |
| 5 | trim | [5:0] trim code | 32 | read only |
| 6 | count | [11:0] fdiv count of the last window | | read only |

Other addresses read 0, and writes to addresses 3 to 15 never restart calibration, except that clearing the power-down bit releases the reset that it holds (see Power-down). The divide ratio is integer part + fraction / 2^15. The restart count in status is the number of acquisitions that timed out since the last lock decision, register write or reset. With cal_fail high it tells a failed acquisition (3) from a target outside the reach (0 to 2).

The register block leaves reset through its own two-flop synchroniser on ref_in, so a write on either of the first two rising edges of ref_in after rst_n rises is lost, and the IP then runs on the reset word 27 + 700/2^15. Writes take effect from the third rising edge.

## Sequence

| state | code | band | filter | pump, bleed, modulator | leaves when |
|---|---|---|---|---|---|
| PRESET | 0 | 8 | vmid | off, held | 1024 cycles have passed |
| SEARCH | 1 | trial | vmid | off, held | four counts are done |
| NEIGHBOUR | 2 | neighbour | vmid | off, held | its count is done |
| RANGE_LOW | 3 | 0 | vlo | off, held | 1024 cycles of settling and a count |
| RANGE_HIGH | 4 | 15 | vhi | off, held | 1024 cycles of settling and a count |
| RETURN | 5 | chosen | vmid | off, held | 1024 cycles have passed |
| ACQUIRE | 6 | chosen | open | on | 16 exact windows in a row, or 128 windows without them |
| TRIM | 7 | chosen | open | on | the trim is done |
| LOCKED | 8 | chosen | open | on | loss of lock or a restart, or a saturated trim (back to TRIM) |
| FAILED | 9 | chosen | vmid | off, held | a register write or a reset |

Each count takes 1024 reference cycles with the modulator held at 27. One count is 4 MHz of oscillator frequency, and the measured ratio is compared with the divide word as 864 × count against the word in units of 2^-15. The difference and its magnitude are registered, and the sequencer acts on them one cycle after the meter delivers the count, because the product and the comparisons after it do not fit one cycle at the slow corner. A count follows 16 cycles of settling after a band change and 1024 cycles (6.8 µs) after a change of filter level, because the preset needs up to 3.2 µs to settle at the crossings (filter notes).

The search is binary from band 8 down to bit 0, each trial keeping its bit when the oscillator is below the target. The last trial is an odd band. If it was below the target, the band above it is counted (band 15 counts itself again), otherwise the band below it. The nearer of the two is kept.

The range check counts band 0 at vlo and band 15 at vhi, the two ends of the oscillator's reach. cal_fail rises when band 0 at vlo is above the target or band 15 at vhi is below it. The sequencer then holds with the filter at vmid, pump, bleed and modulator off and lock low, until reset or a write to the word or band registers. The architecture describes this check as band 0 at vhi and band 15 at vlo. That reading fits a bank whose band 0 is the highest frequency. In this oscillator band 0 has every capacitor switched in and is the lowest, so the levels are swapped to keep the check on the reach. The oscillator bench shows what the other reading would cost. Band 15 at 0.3 V gives 4.157 GHz at the slow corner and band 0 at 0.9 V gives 3.941 GHz at the fast corner, both within 7 MHz (under two counts) of the ends of the divide range. At the crossing ss, 1.14 V, 125 °C with bcs passives, band 0 already reaches 3.926 GHz at 0.3 V (oscillator notes), so band 0 at vhi would lie above 3.95 GHz and cal_fail would rise on a target that band 0 can hold.

In ACQUIRE the loop is closed and the meter runs windows of 64 reference cycles back to back. Lock is decided after 16 windows in a row of exactly 64 fdiv counts with no lead event. A bad window during ACQUIRE clears the run, so the decision comes at least 16 exact windows after the last bad one. The decision starts the trim, and the lock port rises only when the trim is done, that is, settled in the band and not saturated. From TRIM on, a window of any other count or a single lead event restarts the sequence at PRESET, as do a write to registers 0 to 2 and a missing reference.

An acquisition that reaches no decision within 128 windows times out. The band may have drifted between the search and the closing, or a count may have misread it, and the loop then sits railed with no lock. The first three time-outs in a row restart the sequence at PRESET, so the band search runs again. The fourth goes to FAILED and raises cal_fail, with the filter at vmid and pump, bleed and modulator off. A lock decision, a register write or a reset clears the count of time-outs.

| limit | value |
|---|---|
| window | 64 reference cycles (427 ns) |
| exact windows in a row for a decision | 16 (6.8 µs) |
| windows in ACQUIRE without a decision | 128 (54.6 µs) |
| time-outs restarted before cal_fail | 3 |
| longest time from a write to cal_fail by time-outs | 4 × (75.6 + 54.6) µs = 521 µs |

With a bandwidth of 1.2 to 1.9 MHz the loop settles within a few µs of closing, so 128 windows leave room for a slow settling and several spoilt runs of 16 before a time-out.

With the band override enabled, PRESET goes straight to ACQUIRE with the register band, with no search and no range check. The acquisition then has no time-out, because a restart would return to the same band. The loop stays closed on the register band with lock low, as bring-up needs.

## Duty trim

The duty detector has a deadband, selected by the `lean` output. With lean high, cmp is high only when the detector's average is above 50% + δ, and with lean low when it is above 50% − δ, where δ is about 0.4% of the period. The comparator settles within about 3 reference cycles of a change of lean, and cmp reaches the trim counter through the two-flop synchroniser.

A decision takes 40 reference cycles. The counter waits 32 cycles with lean low, after a code change or after the previous decision, and takes the first reading. It then raises lean for 8 cycles, which leaves 3 cycles for the comparator, 2 for the synchroniser and 3 in hand, takes the second reading and lowers lean again.

| first reading (lean low) | second reading (lean high) | decision |
|---|---|---|
| high | high | above the band, a lower code wanted |
| low | low | below the band, a higher code wanted |
| high | low | in the band |
| low | high | in the band (not expected from the detector, and taken as no request) |

The trim starts at code 32 and decides bits 5 to 0 in turn, clearing the bit under test when the decision is above the band. It then takes single steps, one a decision, and ends at the first decision in the band, at a reversal (without taking the reversed step), or at code 0 or 63 with the decision still asking to go beyond it. The trim is done when it ends in the band or at a reversal, and TRIM then goes to LOCKED. The shortest trim is seven decisions (280 cycles, 1.9 µs).

In lock the counter goes on deciding every 40 cycles. A step needs 3 of the last 4 decisions on the same side of the band, counted since the code last moved, and a decision in the band never moves the code. The code can therefore move at most once in three decisions (120 cycles, 0.8 µs). A duty at the balance between two codes reads in the band at both, because δ is about one code, and the code stays put. A comparator with one threshold would ask to move at every decision there.

A trim is saturated when the code is 0 or 63 and the decision asks to go beyond it: the last decision of the search, or 3 of the last 4 decisions in lock. Status bit 14 is then set and trim done (bit 3) is low. The sequencer goes from LOCKED back to TRIM, and lock falls two cycles after the flag with the loop still closed and no new search. The flag clears when 3 of the last 4 decisions are in the band, or when 3 of them ask for a step away from the end, which is then taken. Trim done then rises again, and lock follows through LOCKED. The trim is held while the loop is unlocked, and a new lock decision runs the whole search again.

## Power-down

Bit 2 of the control register powers the analog part down through the pd output. While it is set, the logic holds every block but the register block in reset: the sequencer with its band search and count of time-outs, the frequency meter, the lock detector, the trim counter, the modulator, the Gray counter and the watchdog. lock, cal_fail, pump_en and bleed_en are low, and the other controls stand at their reset values (band 8, cal high with the filter at vmid, p = 11, trim 32, lean low). The registers keep their contents and can be written, and status reads 0800 (hex), that is PRESET, band 8 and no restart. Clearing the bit releases the blocks, and the sequence starts at PRESET with a band search, as after a write to the word. The bit resets to 0, so the IP powers up as before.

The ref-domain blocks and the fdiv domain each have a reset synchroniser of their own on rst_n AND NOT the bit, so the bit asserts both resets at once without a clock. The fdiv domain needs this because the divider stops with the oscillator and would never take a synchronous reset. Its release waits for the second fdiv edge after the divider starts again, so a first edge that is short or late cannot release the Gray counter and the watchdog half way. The ref-domain blocks are released two reference cycles after the bit clears, and PRESET then waits 1024 cycles (6.8 µs) before the first count, which leaves the oscillator time to start.

The watchdog is held in reset, so ref_lost stays low while the divider runs down and while it is stopped. A watchdog left running would see the toggle of the ref domain stop with the bit and raise ref_lost once the divider had run on for 8 edges (slip below). The count of time-outs is held at 0 as well, so a power-down never counts towards cal_fail. The falling-edge copies of the word for the modulator stay on the register block's reset, since they only follow the registers.

In power-down the analog top holds clk_out low and clk_outb high, fdiv and cmp high and lead low (analog top notes, Power-down). fdiv therefore rises once as the divider stops, after the bit has already reset the fdiv domain, and the divider starts again from a fall. The behavioural view and the loop model hold the same levels.

## Clocks and crossings

The ref domain holds everything except two blocks in the fdiv domain: the Gray counter and the watchdog. Three reset synchronisers, each asserted asynchronously and released by two flops on its own clock, reset the register block (rst_n), the other ref-domain blocks and the fdiv domain (rst_n and not power-down).

The Gray counter is clocked by fdiv and leaves a register. The ref domain samples it on the reference falling edge, and a second flop takes the sample on the next rising edge, so the decode and the count after it have the whole cycle. In lock the count changes 0.9 to 1.8 ns after the reference rising edge, so a rising-edge sample would sit within about 1 ns of the change, and a ref clock tree that much later than fdiv's would read windows of 63 or 65 in lock. The falling edge comes 3.33 ns after the rising edge, about 1.5 ns clear of the change. fdiv runs at most 1.33 times faster than ref, so two Gray bits at most can change between samples, and only one of them can be near the sampling edge. The sampled value is therefore one of two consecutive counts, and the flow must keep the skew of the 12 bits within one fdiv period (5.0 ns). Both ends of a window see the same synchroniser delay, so counts are exact in lock. The flow bounds every path between the two domains at 2.0 ns without clock latency, which keeps the skew of the Gray bits far inside one fdiv period (flow notes).

The watchdog samples a ref-domain toggle through two flops on fdiv. The toggle is bit 1 of a two-bit counter, so it changes every second reference cycle. ref itself is never sampled, because in lock fdiv would see it at the same phase every cycle. A toggle that changed every cycle would be sampled at about its own rate, and a loop that slips would hide its changes (see Failures met). When the toggle has not moved for 8 fdiv cycles, ref_lost rises and removes pump_en, bleed_en and lock at once, since the ref domain is frozen while ref is missing. ref_lost is held until the ref domain answers through a two-flop handshake, so a reference that returns for a single edge still restarts the sequence. The cmp input is synchronised by two flops on ref. lead comes from a flop clocked by ref and is registered once.

`make logic-synth` writes the netlist (`build/rtl/logic_netlist.json`) and runs `scripts/check_crossings.py` on it. The clock domains are the input ports that clock flip-flops (ref_in on either edge, and fdiv), and cmp is checked as a domain of its own. A flip-flop whose data comes from another domain must take its D input straight from a flip-flop of that domain (or from cmp itself), have no enable or synchronous reset, and drive exactly one load, the D input of a second flip-flop of its own domain. An asynchronous set or reset fed from another domain is allowed only on a reset synchroniser: at least two plain flip-flops of one domain on the same reset net, the first loading a constant and each next one the Q of the one before, each Q but the last driving the next stage alone. Any other asynchronous pin fed from another domain is a violation. A violation fails the synthesis step, and so `make all`.

rst_n reaches every flip-flop through the six stage flops of the three synchronisers, whose reset it drives directly or through one AND gate. A low pulse resets the whole logic once it resets those six flops, so the shortest pulse is the kit flip-flop's minimum pulse width on RESET_B at the slew of the routed net, lengthened by the difference between the path's fall and rise delays (figures under Pin timing). The release is always synchronous, two edges of each clock after rst_n rises, whether or not the clocks run during the pulse.

## IP top

`achillea` (`rtl/achillea.sv`) is the IP's top. It instantiates `achillea_logic` and the analog top `achillea_analog`, whose pins follow the SPICE subcircuit's order: vdd, vss, ref_in, clk_out, clk_outb, pd, fdiv, lead, cmp, band0 to band3, p0 to p3, pump_en, bleed_en, cal, sel0, sel1, trim0 to trim5 and lean, each bus split into single bits. For synthesis the analog top is the empty module of `rtl/achillea_analog.sv`, marked as a black box.

| port | direction | description |
|---|---|---|
| vdd, vss | inout | 1.2 V supply and ground |
| ref_in | in | 150 MHz reference |
| clk_out, clk_outb | out | corrected clock and its complement |
| rst_n | in | asynchronous reset, active low |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write port, sampled on the rising edge of ref_in |
| reg_rdata[15:0] | out | register read data |
| lock, cal_fail | out | as on the logic |

vdd and vss are inout nets, as supplies of a mixed-signal top are. They reach the analog top only, because the logic's cells take their supply from the power grid of its layout, which the integration ties to the same pins. The flow runs on `achillea_logic` alone. `make top-check` (part of `make all`) elaborates `achillea` in Icarus and in Yosys (read_slang, hierarchy -check), and asserts that the analog top is the one black box. A missing or renamed pin of the analog top fails both.

`tests/rtl/achillea_tb.sv`, run by `make logic-bench`, simulates `achillea` with the behavioural view at tt through the IP's own ports. It waits for lock from reset at the reset word, counts clk_out over 4096 reference cycles (within 1 MHz of N f_ref) and checks that clk_outb is its complement, sets the power-down bit for 3000 cycles (lock low, clk_out low and clk_outb high with no edge), clears it and checks lock and the output again.

## Behavioural view

`views/achillea_analog.sv` is a behavioural model of the analog top with the same module name and pins, for a system simulation of `achillea`. It is compiled with `-I views` in place of `rtl/achillea_analog.sv`, and its parameter CORNER (tt, slow or fast, tt by default) selects the oscillator curves and the other corner figures. `set_corner` changes the corner before a run.

| part | model |
|---|---|
| oscillator | the band's cubic at the corner through the oscillator bench's points at 0.3, 0.6 and 0.9 V, continued at its end slopes (`views/achillea_analog_curves.svh`) |
| divider | N = 16 + p, p taken at each fdiv edge and used from the next division cycle, fdiv high for 2 ns |
| PFD and lead flop | tristate on the rising edges of ref_in and fdiv, lead = dn at the reference edge, 0.1 ns later |
| pump, bleed, filter | 100 µA and 20 µA into R1 = 13.6 kΩ and C1 = 37.5 pF, the pump's current stopping beyond 0.2 and 1.0 V. With cal high the control voltage settles to the level of sel with the preset time constant |
| output | clk_out rising at each whole cycle of the oscillator's phase and falling at the trim's duty into it, clk_outb its complement |
| detector | RC average of the duty, cmp above 50% + δ with lean high and above 50% − δ with lean low, the threshold following lean after the comparator's settling time |
| power-down | pd stops the oscillator and the divider, clears the PFD and holds the control voltage. clk_out and lead are low, clk_outb, fdiv and cmp high, as the analog top's notes give. The divider starts a fresh cycle with fdiv low when pd falls |

The loop is the testbench's second-order loop, and the word reaches the divider through p, so the loop locks to (integer + fraction/2^15) × f_ref, settling within the first window of 64 cycles (427 ns) after it closes, and the control voltage at lock is where the band's curve gives that frequency. Outside the pump's range the loop rails and slips. The band search, the range check and the lock detector therefore see the counts they would see on the chip, and the watchdog sees the divider run on while ref_in is missing, with the PFD pulling the control voltage down until pump_en falls.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| vlo, vmid, vhi (V) | 0.302, 0.588, 0.901 | 0.287, 0.545, 0.856 | 0.317, 0.645, 0.946 | bias bench |
| preset time constant (µs) | 0.43 | 0.66 | 0.26 | filter bench's vhi-to-vmid settling (0.85, 1.22, 0.57 µs), the tt value halved |
| duty of out at code 31, step a code (%) | 49.84, 0.160 | 49.72, 0.459 | 50.37, 0.096 | corrector runs at codes 16, 31 and 46, a line through 16 and 46 |
| δ below, δ above (%) | 0.24, 0.29 | 0.27, 0.36 | 0.23, 0.24 | detector's thresholds |
| detector time constant, comparator settling (ns) | 36, 17 | 36, 17 | 29, 14 | detector notes (the slow time constant taken as tt's) |

The view leaves out the C2 and R3 C3 poles, the noise, the supply and the pump's mismatch. Each output edge is placed from the loop's state at the edge before, so an event of the loop between two edges moves the next one by a few ps at most, and the count of output cycles follows the loop. In power-down the bias is off, so nothing drives the filter and its voltage is held, and the oscillator starts again as soon as pd falls. The analog top's notes give neither the filter's drift nor the start-up time, so both are assumptions of the view, covered by the 1024 cycles of PRESET. The supply pins are not modelled.

### Curves

`scripts/vco_curves.py` writes both `tests/rtl/vco_curves.svh` (testbench) and `views/achillea_analog_curves.svh` (view) from `tests/cases/vco_bands.txt`, and `--check`, which `make logic-bench` runs, fails when either differs from what the table gives. The table holds the points of the oscillator bench on the schematic at tt, slow and fast, copied from the `band N vctrl V f_ghz F` lines at the 5 ps step of the runs named in its header (the tt run is build/work/logic/vco_tt, on this branch). Nothing compares the table with a later oscillator bench run, so a change to the oscillator's cells needs a new run at each corner and a new table.

`tests/rtl/view_curves_tb.sv`, run by `make logic-bench`, holds the control voltage of the view at tt (pump, bleed and preset off) and measures the frequency of clk_out and of fdiv over 50 ns (about 200 and 7 cycles) at every band and at 17 control voltages from 0.2 to 1.0 V. Each must lie within 0.1 MHz of the testbench's curves, and clk_out within 0.1 MHz of the bench's 48 points at 0.3, 0.6 and 0.9 V read from the table itself. It also checks the duty of clk_out at codes 16 and 46 against the corrector's runs at tt (47.37 and 52.18%) within 0.1%.

## Testbench

`tests/rtl/logic_tb.sv` closes the loops around `achillea_logic` in Icarus with behavioural models:

- `tests/rtl/loop_model.sv` makes the reference and fdiv and models the oscillator, the divider, the tristate PFD with its lead flop, the pump, the bleed and the filter. The oscillator follows the band curves of `tests/rtl/vco_curves.svh`, generated by `scripts/vco_curves.py` from `tests/cases/vco_bands.txt`. That table holds the oscillator bench's points on the schematic at the slow and fast corners (`signoff sim signoff/achillea.toml vco --corner slow` and `--corner fast`, run folders build/work/logic/vco_slow and build/work/logic/vco_fast). Each band is a cubic through its points at 0.3, 0.6 and 0.9 V, whose slope at 0.6 V is the band's mean slope times the ratio that band 8 shows between its gain from 0.55 to 0.65 V and its mean slope. K_vco at 0.6 V in band 8 is then 142.7 MHz/V at slow and 116.3 MHz/V at fast, as the bench measured. Outside 0.3 to 0.9 V the curves continue at their end slopes.
- The loop is second order: I_cp = 100 µA, I_off = 20 µA, R1 = 13.6 kΩ and C1 = 37.5 pF. The voltage across R1 acts as a phase kick, and C2 and R3 C3 are left out. At N = 27 the -3 dB bandwidth is 1.23 MHz and the damping 0.86 at 116 MHz/V, and 1.45 MHz and 0.96 at 143 MHz/V. The pump's current stops beyond 0.2 and 1.0 V. With cal high the filter settles to the selected level with a time constant of 0.66 µs (slow) or 0.26 µs (fast), from the filter bench's vhi-to-vmid settling times. The levels are the bias bench's (vlo, vmid, vhi of 0.287, 0.545, 0.856 V at slow and 0.317, 0.645, 0.946 V at fast).
- The divider divides by 16 + p, where p is taken at each fdiv edge and used from the next division cycle, as through the retiming flops.
- With pd high the oscillator and the divider stop with fdiv high and the PFD clears, and with pd low they start again with fdiv low and a fresh division cycle. Both follow pd 100 ns late, so the divider runs on for about 20 edges into power-down, as an oscillator that dies away would. The delay is an assumption of the bench, there to give a watchdog left out of reset the edges it would count.
- `tests/rtl/duty_model.sv` gives a duty of 50% + offset + 0.41% × (code - 32), averaged with a 25 ns time constant before the comparator. The comparator's threshold is 50.4% with lean high and 49.6% with lean low, and it follows lean three reference cycles late. The bench can slew the offset to a new value at a set rate, which stands in for a die that warms or cools. The transistor corrector measures 0.14% (fast), 0.21% (tt) and 0.68% (slow) a code, and its detector's time constant is 29 to 36 ns (duty-cycle corrector notes). The model keeps the planned 0.41% and 25 ns, which these cases were not run with. The band (0.8%) is wider than a code at each of those steps, so a code in the band exists at any of them. The duty rows of the dcc bench judge the transistor corrector.

Every lock is checked for a control voltage within 0.3 to 0.9 V, and every case also checks, over its whole run, that lock falls within 72 reference cycles of a cycle slip (a reference period with no divider edge or with two), that lock is decided only after 16 windows in a row of exactly 64 counts with no lead event (the bench follows the meter's windows and the registered lead itself), that lock rises only after the trim is done, at least 280 cycles after the decision, that in lock the trim moves by one code at a time, at least 120 cycles after its last move and only with the duty at the old code outside 50 ± 0.4% on the side that the step corrects (within 0.1%, to allow for the slew since the decisions), that the duty is within 50 ± 1% whenever lock is high, that pump and bleed are off whenever the filter is preset, that the watchdog never flags a running reference, and that no output is unknown after reset.

| case | corner | what is checked |
|---|---|---|
| cold_slow_low, cold_slow_high | slow | cold start at 26.33 and 27.67: lock, no cal_fail, band nearest the target at vmid (within two counts), control at lock within 0.6 ± 0.15 V, duty after trim within 50 ± 1% (offsets +4.7% and -6.3%), mean VCO over 4096 cycles within 0.5 MHz of N f_ref, lock held for 30 µs with the modulator running |
| cold_fast_low, cold_fast_high | fast | the same, offsets +9.1% and -10.9% |
| word_change | fast | lock at 26.33, a write of 27.67 clears lock and restarts within 3 cycles, relock in a new band at the new word |
| relock | slow | at 27 + 700/2^15, a divider edge moved 2.5 ns early (a lead event) clears lock within 6 cycles, a swallowed divider edge (a window of 63) clears it within two windows, and lock returns after each |
| missing_ref | fast | ref stopped for 500 ns in lock: lock, pump_en and bleed_en low within 100 ns and while ref is missing, calibration restarts when it returns, relock |
| cal_fail_high | slow | target 30.5 × 150 MHz, above every band: cal_fail rises and holds, lock never rises, pump and bleed stay off, a reachable word clears cal_fail and locks |
| cal_fail_low | fast | the same at 23.5, below every band |
| railed | slow | after lock at 26.33 the oscillator drifts down over 20 µs until its band at the rail is 20 MHz short: lock falls, then returns in a higher band |
| override | slow | band override with the nearest band locks within 40 µs without a search, an override three bands low leaves the loop railed with lock low, clearing the override recalibrates and locks |
| trim_low_end, trim_high_end | slow, fast | band override, duty offsets of +14.5% and -14.5%: the trim saturates at 0 and 63, status bit 14 (trim saturated) is high and bit 3 (trim done) low, lock stays low for 30 µs with the loop closed and decided |
| trim_drift | slow | band override, offset +2.0%: after lock the offset slews at 0.05%/µs by six codes up and then twelve codes down, the code follows each time (five to seven codes, then eleven to thirteen) and ends with the duty in the band, lock stays high and nothing saturates |
| trim_constant | slow | band override, offset +3.075%, the balance between codes 24 (49.795%) and 25 (50.205%): the trim ends on one of them and never moves over 200 µs of lock, and lock stays high |
| trim_recover | slow | band override, offset -10%: after lock the offset slews to -14.5% at 0.05%/µs, the code saturates at 63, the status bit rises and lock falls with the loop closed. When the offset slews back, the bit clears, lock rises again with no restart and the code follows the duty back into the band |
| registers | slow | reset values, read-back, status, trim and an unused address |
| lock_count | slow | a swallowed divider edge, and after a new word a divider edge moved 2.5 ns early, each after 10 exact windows of the first acquisition: the fault spoils a window, and lock is decided at least 16 windows later |
| word_writes | slow | in lock at 27 + 700/2^15, a write of the fraction alone (27.5) and then of the integer alone (26.5) each clear lock and restart within 3 cycles and relock at the new word, writes to the control, status, trim and an unused address leave lock and LOCKED alone for 1024 cycles |
| acquire_drift | slow | at 26.33, the oscillator drifts down in the first 2 µs after the loop closes until its band at the pump's rail is 40 MHz short: no decision, the search restarts 128 windows after the closing, status counts one restart, lock in a higher band and the count cleared |
| acquire_fail | slow | the oscillator runs 120 MHz low whenever the pump is on: four closings, each time-out after 128 windows (127.9 to 128.5), cal_fail after the fourth, status counts three restarts, pump off and filter preset for 50 µs, lock never rises, a word write with the oscillator restored clears cal_fail and locks |
| restart_count | slow | the acquisition failure as in acquire_fail, then a word write with the oscillator still low: cal_fail clears and the restart count reads 0, and cal_fail again needs four time-outs of 128 windows each, with status counting three restarts |
| watchdog_railed | slow | at 26.33, the band override holds the loop railed 30 MHz short for 300 µs, slipping a cycle about every 0.9 µs: the loop stays closed with lock low and no restart, lock rises when the oscillator returns |
| range_slow_low, range_slow_high, range_fast_low, range_fast_high | slow, fast | targets two counts (7.9 MHz) beyond and then two counts inside one end of the reach (band 0 at vlo or band 15 at vhi): cal_fail with the pump off beyond, lock with cal_fail low inside |
| power_down | slow | lock at 26.33, the power-down bit set for 100 µs with a write of 27.67 while down: pd high, lock, cal_fail, pump and bleed low within 3 cycles, every control at its reset value, no divider edge, status 0800 (hex), no closing, decision or time-out while down, and around the view clk_out low and clk_outb high with no edge. Clearing the bit starts calibration within 3 cycles, and the loop locks at 27.67 after one closing, with no time-out and no cal_fail |
| reset_pulse | fast | lock at 26.33, a 1 ns rst_n pulse between reference edges: lock, pump and bleed low and the sequence at PRESET at once, the word and control register at their reset values, lock at the reset word. Then the power-down bit and a 1 ns pulse across a rising edge of ref_in with the divider stopped: pd falls, calibration starts and the loop locks |
| cold_tt | tt | around the view only: cold start at 27 + 700/2^15, as the cold cases |

`tests/rtl/logic_reset_tb.sv` is the reset test. It powers up with rst_n low and both clocks running, releases reset and samples every output at each ref edge (reg_rdata at all 16 addresses) for 2000 cycles, then asserts rst_n with both clocks stopped. An output that is ever x or z is counted, and the outputs must hold their reset values in both resets.

`make logic-bench` also runs the testbench a second time around the behavioural view (`-DANALOG_VIEW`, build `build/rtl/logic_view_tb.vvp`). The view replaces the loop and duty models, and `tests/rtl/ref_source.sv` makes the reference with the same stop window as the loop model. The view keeps its own duty at each corner, so the duty offsets of the cold cases do not apply to it. Every case that needs no knob of the models runs there. The others run around the models only:

| case | knob it needs |
|---|---|
| relock, lock_count | a divider edge moved early or swallowed |
| railed, acquire_drift, watchdog_railed | an oscillator frequency shift |
| acquire_fail, restart_count | an oscillator pulled 120 MHz low while the pump is on |
| trim_low_end, trim_high_end | a duty offset beyond the corrector's reach |
| trim_drift, trim_constant, trim_recover | a duty offset set between two codes or slewed in lock |

`make logic-bench` compiles the bench around the loop model and the reset test, checks that both curve files are what their generator gives, runs each case and the reset test, and prints `failures = N` (failed checks of every case, plus reset value errors) and `unknown_outputs = N`. It exits non-zero, with no figure, when a tool is missing or a run ends without its closing line. The bench `logic` in `signoff/achillea.toml` runs it with no corner and with STOP_AT_FAILURE set, so that the first failing case ends the list and the cases left are printed as not run. `make logic-view-bench`, which `make test` runs once, compiles and runs the cases around the view, the view's curve test and the IP top's test, and prints `view failures = N`. The run of the Results below took 631 s of wall time and 10.5 CPU minutes on one core, on a machine with a load average of about 9: 326 s for the cases of the loop model, 288 s for those of the view and 16 s for the two tests. Before the view and the power-down cases, the whole bench took 3.3 minutes (3 min 16 s and 3 min 18 s). On the same loaded machine, restart_count alone took 38.6 and 39.7 s with the bench before the power-down bit and 49.7 s with this one, so the bench itself got slower as well as longer. perf on the case cold_slow_high (5.9 s) then put most of Icarus's time in the curve functions, each a case over 48 codes that compares the codes one by one, called about 20 times a reference cycle. The generator now writes each coefficient as a table read by index, filled at the first call, with a band of unknown bits giving 0 as the case's default did. cold_slow_high took 4.5 s, `make logic-bench` (the cases around the loop model and the reset test) 277 s of user time against 368 s and `make logic-view-bench` 267 s (both on a machine loaded to 8), and every case log of both was the same as before, line for line, apart from the simulator's closing line.

`make logic-bench-routed` runs the cases of the loop model and the reset test on the flow's routed netlist (`6_final.v`) with the kit's Verilog models, at zero delay. The testbench instantiates `achillea_logic` by name and reads internal signals (dut.loop_on, dut.trim_done and so on), so `scripts/routed_probes.py` renames the netlist's module to `achillea_logic_routed` and writes a wrapper `achillea_logic` with the same ports around it. The wrapper reads each probed register from its flip-flops (inverted for a register that resets to 1, see the flow notes). It derives lock_decided from the state register as the sequencer defines it, and trim_done from the trim counter's phase and saturation flops as the counter defines it. The phase carries `fsm_encoding = "none"`, because synthesis would otherwise make it one-hot, and trim_done is no longer a net of its own once the sequencer's logic absorbs it. A probe that the netlist lacks stops the script, so every check of the RTL run also runs on the netlist. The target is not part of CI, because it takes about 5 CPU minutes.

## Results

From `make logic-bench` and the logs it leaves in build/rtl, on the RTL with the power-down bit, around the loop model and around the behavioural view (models, no transistors), run of build/work/logic/logic_bench3.txt:

| figure | result |
|---|---|
| failures | 0 (507 checks in 29 cases around the loop model, 321 in 18 cases around the view, 7 in the view's curve test and 7 in the IP top's test) |
| unknown_outputs | 0 |

The cases of the loop model gave every figure below as before the power-down bit, to the last digit.

| case | band chosen (nearest at vmid) | control at lock (V) | lock decided, lock port (µs from reset) | trim code, duty (%) |
|---|---|---|---|---|
| slow 26.33 | 9 (9) | 0.586 | 83.09, 84.97 | 21, 50.19 |
| slow 27.67 | 14 (14) | 0.576 | 83.09, 84.97 | 48, 50.26 |
| fast 26.33 | 1 (1) | 0.716 | 82.66, 84.55 | 10, 50.08 |
| fast 27.67 | 8 (8) | 0.558 | 83.09, 84.97 | 59, 50.17 |

Around the view the cold starts chose the same bands, with its own duty per corner:

| case | band chosen (nearest at vmid) | control at lock (V) | lock decided, lock port (µs from reset) | trim code, duty (%) |
|---|---|---|---|---|
| tt 27 + 700/2^15 | 8 (8) | 0.713 | 83.09, 84.97 | 33, 50.16 |
| slow 26.33 | 9 (9) | 0.588 | 82.66, 84.55 | 32, 50.18 |
| slow 27.67 | 14 (14) | 0.576 | 83.09, 84.97 | 32, 50.18 |
| fast 26.33 | 1 (1) | 0.716 | 82.66, 84.55 | 29, 50.18 |
| fast 27.67 | 8 (8) | 0.558 | 83.09, 84.97 | 29, 50.18 |

At tt the view holds code 33, as the corrector bench does at tt (duty-cycle corrector notes). Every locked run around the view averaged N f_ref to within 1.4 kHz over 4096 cycles.

In power_down the loop locked at 26.33 in band 9, the bit was held for 100 µs with no divider edge, no output edge around the view and status 0800 (hex), and after the bit was cleared the loop locked at 27.67 in band 14, with the lock port rising 300.13 µs (loop model) and 299.71 µs (view) from reset, after one closing and no time-out. In reset_pulse both builds locked again at the reset word in band 5 after each pulse. The view's curve test found clk_out and 27 times fdiv within 0.1 kHz of the curves at all 272 points and clk_out within 0.1 kHz of the bench's 48 points at tt, and the duty at codes 16 and 46 of 47.436 and 52.245% against 47.37 and 52.18%. The IP top's test locked at 84.94 µs and counted 4.0532 GHz on clk_out before and after a power-down.

A cold start takes 85 µs to the lock port: 75.6 µs of presets and counts, 6.8 µs of the 16 windows and 1.9 µs of trim. The behavioural loop settles within the first window after it closes, so the first 16 windows are all exact. The lock fell 66.5 ns after the last reference edge in the missing-reference case, and the railed loop lost lock by a lead event as it slipped its first cycle, because the modulator's word moves the divider edge across the reference edge while the pump is railed. Every locked run averaged N f_ref to within 2 kHz over 4096 cycles, where the check allows 0.5 MHz.

In the lock_count case the swallowed edge and the phase jump each spoilt one window after 10 exact ones, and lock was decided 17.02 windows after each fault. In acquire_drift the search restarted 128.03 windows after the loop closed (control 0.987 V, at the rail) and the loop then locked in band 11 against band 9 before. In acquire_fail cal_fail rose 521.4 µs after reset, after four closings, and every time-out came 128.02 windows after its closing. In restart_count the status read 0800 (hex) after the word write, with no restarts counted, and cal_fail rose again 1042.8 µs after reset, after four more closings of 128.02 windows each.

The trim cases gave:

| case | code at the end of the search (duty) | afterwards | result |
|---|---|---|---|
| trim_low_end | 0 (51.38%) | lock low, status 4c74 (hex) | saturated, bit 14 set |
| trim_high_end | 63 (48.21%) | lock low, status 4574 (hex) | saturated, bit 14 set |
| trim_drift | 28 (50.36%) | duty six codes higher: code 22 (50.36%), then twelve codes lower: code 33 (49.95%) | 17 single steps, lock high throughout |
| trim_constant | 25 (50.205%) | 200 µs at constant duty | no step |
| trim_recover | 57 (50.25%) | code 63 and lock low at 78.57 µs, lock high again at 144.17 µs, back to code 57 (50.25%) | one lock fall, no restart |

The range cases gave:

| corner, end | reach (GHz) | two counts beyond | two counts inside: band, control at lock (V) |
|---|---|---|---|
| slow, low | 3.6083 | cal_fail | 0, 0.387 |
| slow, high | 4.2290 | cal_fail | 15, 0.766 |
| fast, low | 3.8818 | cal_fail | 0, 0.410 |
| fast, high | 4.4554 | cal_fail | 15, 0.810 |

`make logic-synth` (yosys 0.69, read_slang, generic synth, part of `make`): 356 flip-flops and 2004 generic cells, of which the modulator takes 75 flip-flops, and check -assert finds no problem. The deadband trim added 11 flip-flops and 78 cells to the 345 and 1926 before. Earlier, the acquisition time-out, its restart count and the watchdog's two-bit toggle added 11 flip-flops and 97 cells to the 289 and 1816 before them, and the timing fixes of the flow notes 45 flip-flops to the 300 after them. The crossing check finds 16 crossings and no violation:

| from, to | first flop (edge) | second flop |
|---|---|---|
| fdiv, ref_in | gray_crossing.first[0] to [11] (falling) | gray_crossing.q[0] to [11] |
| fdiv, ref_in | lost_crossing.first (rising) | lost_crossing.q |
| cmp, ref_in | cmp_crossing.first (rising) | cmp_crossing.q |
| ref_in, fdiv | watchdog.toggle_sync[0] (rising) | watchdog.toggle_sync[1] |
| ref_in, fdiv | watchdog.ack_sync[0] (rising) | watchdog.ack_sync[1] |

`tests/cases/logic_sync_one_flop.patch` cuts the Gray synchroniser to one flop. On a copy with it, `make logic-synth` fails with 12 violations, one for each bit of gray_crossing.q, which now feeds the decoder's gates (pytest `test_crossing_check_fails_on_a_one_flop_synchroniser`; the unpatched copy passes with 16 crossings).

### Routed netlist

On the routed netlist of the flow run with the power-down bit (flow notes), `make logic-bench-routed` passed all 507 checks of the 29 cases with failures = 0 and unknown_outputs = 0, in 443 s of CPU (run of build/work/logic/routed.txt). In power_down the lock before and after the power-down came 0.42 µs (one window) earlier than on the RTL (84.55 and 299.71 µs against 84.97 and 300.13 µs), as in the slow cold starts below, and reset_pulse printed the RTL's figures. The table below is the run before the power-down bit, on its own routed netlist, with the deadband trim (kit cell models, zero delay).

| case | passed, failed | case | passed, failed |
|---|---|---|---|
| cold_slow_low | 16, 0 | trim_recover | 14, 0 |
| cold_slow_high | 16, 0 | registers | 16, 0 |
| cold_fast_low | 16, 0 | lock_count | 24, 0 |
| cold_fast_high | 16, 0 | word_writes | 32, 0 |
| word_change | 24, 0 | acquire_drift | 19, 0 |
| relock | 28, 0 | acquire_fail | 16, 0 |
| missing_ref | 25, 0 | restart_count | 18, 0 |
| cal_fail_high | 14, 0 | watchdog_railed | 10, 0 |
| cal_fail_low | 14, 0 | range_slow_low | 11, 0 |
| railed | 22, 0 | range_slow_high | 11, 0 |
| override | 17, 0 | range_fast_low | 11, 0 |
| trim_low_end | 13, 0 | range_fast_high | 11, 0 |
| trim_high_end | 13, 0 | | |
| trim_drift | 14, 0 | | |
| trim_constant | 12, 0 | | |

That is 453 checks passed and none failed, with failures = 0 and unknown_outputs = 0 (the reset test included). The run took 326 s of CPU (5 min 27 s of wall time). The cold starts chose the same bands and trim codes as the RTL run. In slow 26.33 the lock was decided one window earlier than on the RTL (82.66 against 83.09 µs, control 0.588 V), as in the routed runs before the deadband trim, and the other three cold starts matched the RTL's times. In trim_recover the lock fell and rose again 0.43 µs (one window) later than on the RTL, and the trim codes and duties were the same. The other trim cases, acquire_fail and restart_count printed the same figures as on the RTL. The cause of the one-window differences was not traced.

## Pin timing

From `make flow-pins` on the routed logic of the flow run in the flow notes (the run with the power-down bit), with the parasitics that the flow bench extracts at the slow and fast corners (1.08 V, 125 °C and 1.32 V, -40 °C, R and C scaled by 1.1 and 0.9). `flow/pin_timing.tcl` times every register port from the rising edge at ref_in itself, with the SDC's derate (0.95 early, 1.05 late), clock uncertainty (0.1 ns for setup, 0.05 ns for hold) and input drive (sg13g2_buf_4). With the data changing at the edge, a port's setup time is the period less the worst setup slack to the flops it feeds, and its hold time is the negative of the worst hold slack.

| figure (ns) | slow | fast |
|---|---|---|
| reg_addr setup, hold | 2.332, 0.212 | 0.934, 0.133 |
| reg_wdata setup, hold | 0.318, 0.365 | 0.154, 0.200 |
| reg_we setup, hold | 1.771, 0.328 | 0.724, 0.184 |
| reg_addr to reg_rdata | 2.239 | 0.838 |
| ref_in to reg_rdata, latest and earliest | 3.163, 0.790 | 1.246, 0.304 |
| ref_in to lock, latest and earliest | 1.506, 1.182 | 0.607, 0.485 |
| ref_in to cal_fail, latest and earliest | 1.227, 1.081 | 0.501, 0.443 |

The register port therefore needs its inputs stable from 2.4 ns before to 0.4 ns after the rising edge of ref_in over both corners. reg_addr has the longest setup, because it decodes the write enable of every register. Every hold time is positive, because the clock tree's insertion delay is longer than the shortest path from a port to its flop. reg_rdata also follows reg_addr without a clock.

The load on ref_in, from OpenSTA's `report_net` on the same parasitics, is 15.6 to 16.2 fF of pin capacitance and 27.7 fF of wire (43.3 to 43.9 fF in all) at slow, and 18.2 to 18.6 fF and 22.6 fF (40.8 to 41.3 fF) at fast. The ranges are the rise and fall values of the Liberty.

For rst_n, the same run reports each edge's delay from the port to the six reset pins and the pin's slew. A low pulse reaches a pin lengthened by the rise delay less the fall delay, and must be as long there as the minimum pulse width of sg13g2_dfrbpq_1 on RESET_B, which the kit's Liberty tabulates against slew (0.166 ns at 19 ps and 0.852 ns at 516 ps at slow). The table below takes the width at the pin's fall slew, interpolated linearly.

| pins | corner | fall, rise delay (ns) | fall slew (ns) | minimum width at the pin (ns) | shortest rst_n pulse (ns) |
|---|---|---|---|---|---|
| ref_reset (two) | slow | 0.156, 0.164 | 0.093 | 0.269 | 0.262 |
| core_reset, fdiv_reset (four, through the power-down gate) | slow | 0.386, 0.546 | 0.157 | 0.357 | 0.197 |
| ref_reset | fast | 0.066, 0.071 | 0.040 | 0.110 | 0.106 |
| core_reset, fdiv_reset | fast | 0.160, 0.233 | 0.068 | 0.154 | 0.081 |

The shortest pulse that resets the logic is thus 0.26 ns at slow. The datasheet gives 1 ns, which leaves room for a slower edge at the pin. The reset_pulse case runs a 1 ns pulse on the RTL, where any width resets, so it checks that one pulse shorter than a reference cycle resets every block and that the logic recovers from it, also with the divider stopped.

## Fault

`tests/faults/logic_lock_window_loose.patch` makes the lock detector take windows of 63 to 65 counts as exact. signoff applies it to a copy and reruns the `logic_bench` row. Checked with a configuration holding only the logic bench and this fault (`signoff run ... --only faults`), before the cases below were added: caught by spec:logic_bench, 2 (at most 0), from the relock case (the swallowed divider edge leaves lock high, and the slip monitor sees lock still high 72 cycles after the slip). The patch still applies unchanged. On the logic with the power-down bit, the relock case alone on a copy with it (build/work/logic/fault_lock_window_loose) failed the same two checks, the swallowed edge and the slip monitor. `make logic-bench` on a copy with it (`build/work/logic/fault_lock_window_loose`) gave 8 failures before the deadband trim, and the same 8 with it and its new cases: the same two in relock, the lock_count swallowed edge decided too early, and the check that lock is decided only after 16 exact windows in a row in cold_slow_low, railed, lock_count, word_writes and range_slow_high, whose acquisitions saw windows of 63 or 65 while the loop settled.

## Slips

Each slip is a deliberate test bug in `tests/cases/`, applied to a copy of the logic and its bench in `build/work/logic/logic_slip_NAME`, where the whole `make logic-bench` was run once. The table gives the run on the RTL with the deadband trim and the 27 cases above. The first five slips had failed the same cases with the same counts in the earlier bench of 23 cases, except for the checks added since (each time-out's length, and restart_count).

| slip | patch | failing cases (failed checks) |
|---|---|---|
| lock counted over 16 good windows in all, not in a row (review G1) | logic_slip_lock_count_in_all.patch | lock_count (3), acquire_drift (4), watchdog_railed (2) |
| a fraction write without a restart (review G2) | logic_slip_fraction_no_restart.patch | word_writes (4), acquire_fail (2), restart_count (3) |
| no acquisition time-out (review G3) | logic_slip_acquire_no_timeout.patch | acquire_drift (3), acquire_fail (5), restart_count (8) |
| range check on band 0 at vhi and band 15 at vlo (review G5) | logic_slip_range_levels_swapped.patch | range_slow_low, range_slow_high, range_fast_low, range_fast_high (1 each, the target inside the reach) |
| watchdog toggle changing every reference cycle | logic_slip_watchdog_every_cycle.patch | watchdog_railed (2): ref_lost 4 times in 300 µs, the first 76.1 µs after reset, and 4 closings |
| restart count not cleared by a write, a loss of lock or a lost reference (review G6) | logic_slip_restarts_kept.patch | restart_count (3): status 3800 (hex) after the word write, and cal_fail after one time-out (651.8 µs from reset) |
| window count not cleared at RETURN (review G7) | logic_slip_window_count_kept.patch | acquire_fail (1), restart_count (3): the first time-out after 128.02 windows and every later one after 256.02, cal_fail at 685.3 µs |
| power-down that leaves the ref-domain blocks running | logic_slip_power_down_running.patch | power_down (4): lock, pump or bleed still on after the write, controls away from their reset values and status 0f92 (hex) while down, and the lock after power-down not the first closing or after a time-out |
| power-down that leaves the fdiv domain out of reset | logic_slip_power_down_watchdog.patch | power_down (1): the watchdog flags the running reference at 115.06 µs, as the divider runs down after the write |

The G6 and G7 slips are caught. With the G7 slip, cal_fail in acquire_fail rose at 685.3 µs, inside the case's 700 µs deadline, and only the check of each time-out's length failed there. The G2 slip also fails restart_count, because that case writes the fraction.

The two power-down slips were run on copies (build/work/logic/logic_slip_NAME) with the power_down case alone, on the bench with the loop model. `tests/cases/logic_reset_sync_one_flop.patch` cuts the reset synchroniser to one flop. On a copy with it, `make logic-synth` fails with one violation, the fdiv domain's reset released by a single flop (pytest `test_crossing_check_fails_on_a_one_flop_reset_synchroniser`).

## Failures met

- The first bench runs counted an unknown output in every case. Cause: Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known. Fix: the bench tests the reduction XOR of the outputs against x, and the reset test calls `$isunknown` on one port at a time.
- Icarus 13 stopped with "Net arg not a signal" on a `case` statement over a string. Fix: the bench selects its case with an if-else chain.
- cal and pump_en were decoded from the state register, and the bench saw both high for a delta cycle at every restart. The same decode drove the modulator's asynchronous reset and the lock port, where a glitch in hardware would reset the modulator or flash lock. Fix: loop_on, lock and cal_fail leave flops, one cycle after the state.
- An abrupt 56 MHz step of the oscillator in the railed case broke lock by a window of 62 before the loop ever reached the rail, so the case did not test a railed loop. Fix: the drift is a ramp over 20 µs, which the loop tracks until the rail.
- A phase monitor that required every divider edge within 0.2 to 3 ns of its reference edge while lock is high failed on a loop drifting slowly out of lock, because a count detector can only see a whole slipped cycle. Fix: the monitor requires lock to fall within 72 cycles of a cycle slip.
- The missing-reference watchdog flagged a running reference while the loop slipped. In the first run of the no-time-out slip, the acquire_drift case restarted the sequence by ref_lost 115 µs after the loop closed, railed 40 MHz short. With the old watchdog, the watchdog_railed case raised ref_lost 3 and 4 times in 300 µs when run 20 and 30 MHz short (debug runs with the shortfall as a plusarg). Cause: the watchdog's toggle changed every reference cycle and fdiv, at about the same rate, sampled it. When a slip brings the divider edge to the reference edge, the modulator moves it to either side from one cycle to the next, and each crossing hides one change, so 8 fdiv cycles without a change occur with the reference running. A false ref_lost also clears the count of acquisition time-outs, so a loop that can never lock could restart for ever without cal_fail. Fix: the toggle changes every second reference cycle, and the longest run of unchanged samples in the same case fell from 8 to 2 fdiv cycles (the limit is 8). The watchdog_railed case and the whole-run watchdog check cover it.
- The first trim counter named its in-band decision `inside`, which is a SystemVerilog keyword, and Icarus stopped with syntax errors. Fix: the decision is `in_band`.
- The flow's Yosys reader (`read_verilog -sv`) stopped at the size casts of the first majority vote, which Icarus had accepted. Fix: the vote is written as gates of the four decisions.
- The constant-duty case first failed its check that lock stays high, because the bench counts lock's change from x to 0 at time zero as a fall. Fix: the trim cases count the falls after their own lock, as the other cases do.
- The first routed run with the deadband trim stopped in `scripts/routed_probes.py` with "no net control.trim_done in the netlist". Cause: trim done became a gate of the trim counter's phase and saturation flag, and synthesis merged it into the sequencer's next-state logic, while the phase itself was recoded one-hot. Fix: the phase keeps its binary encoding (`fsm_encoding = "none"`), and the wrapper derives trim_done from the phase and saturation flops.
- Three paths missed setup at the slow corner in the first flow runs: the word into the modulator's falling-edge accumulators, the Gray decode after a synchroniser that ended on the falling edge, and the band choice after the count's product. Causes and fixes are in the flow notes.
- The first band curves used the band-8 gain scaled by the cube of the frequency for every band. For band 15 at the slow corner this gave a slope at 0.6 V of 176 MHz/V against a mean of 123 MHz/V, and the cubic fell near 0.9 V. Fix: every band takes band 8's ratio of peak to mean slope, and the generator refuses a curve that does not rise at 0.3 and 0.9 V.
- Icarus 13 stopped with a failed assertion (eval_tree.cc) on the view's comparison of its string parameter CORNER with a literal of another length. Fix: the view copies the parameter to a string variable and compares that.
- Around the view, every locked run first averaged 27.5 to 54.9 kHz below N f_ref over 4096 cycles, against under 2 kHz around the loop model. Cause: the bench read the view's cycle count at the reference edge, before the view had brought its state to that time, so both ends of the window read the count of the last divider edge and the window lost its fraction of a cycle. Fix: the view's `cycles_now` integrates up to the present, and the bench reads that.
- The view's output clock first took its period from the oscillator's curve at every half cycle, and a cold start took 30 s in Icarus against 6 s around the loop model. The next version took the period once at each event of the loop, and the IP top's test then counted clk_out at 4.2121 GHz in lock against 4.0532 GHz. Cause: the period was taken at the reference edge, where the pump's up pulse lifts the frequency by R1 × I_cp times the gain, and held for the cycle. Fix: clk_out rises where the oscillator's integrated phase crosses a whole cycle and falls at the duty into it, from the phase's frequency and slope kept at each event, so its count follows the loop. A cold start around the view takes about 10 s.

## Not run

- The crossing check on the flow's mapped netlist. It runs on the generic netlist that Yosys writes.
- The routed netlist with delays. `make logic-bench-routed` runs it at zero delay, and around the loop model only.
- The logic with transistors or in co-simulation in a loop deck. The modulator alone runs there (modulator notes).
- Oscillator curves at the crossings. The table holds tt, slow and fast, and the cases run at slow and fast, with cold_tt at tt around the view.
- The logic with the transistor duty detector and its lean input. The model's deadband is exactly 50 ± 0.4%, and the view's is the detector's DC thresholds.
- A detector with offset, and a comparator that chatters near either threshold. The model is noiseless, so the majority vote in lock was exercised by the slewed duty only, not by noise.
- A reference that stops for less than 8 fdiv cycles, and fdiv stopping outside power-down.
- A divider that restarts after power-down with a runt or late first edge. The models restart with a clean edge, so the fdiv domain's reset synchroniser is checked by the crossing check and not in simulation.
- The IP top with the analog top's transistor netlist. The system runs use the behavioural view only.
- The crossing check on the IP top. It runs on `achillea_logic`.
- `make flow-power` on the layout with the power-down bit.
