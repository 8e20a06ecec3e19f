# achillea-clock datasheet

achillea-clock is a fractional-N clock synthesizer IP on IHP SG13G2 (sg13_lv devices). From a 150 MHz CMOS reference it makes a 3.95 to 4.15 GHz half-rate clock for the serializer of an 8 Gb/s-class transmitter, which uses both edges of the clock. After lock a duty-cycle corrector trims the duty of clk_out and the interval from the rise of clk_out to the rise of clk_outb to 50 ± 1%. The duty of clk_outb alone is not held to that band.

The loop is a type-II charge-pump loop with a third-order passive filter and an LC oscillator with a 4-bit capacitor bank. It is linearised by a constant offset current: a bleed of 0.2 I_cp into the pump output makes the divider edge lag the reference by about 1.33 ns, which is more than the modulator's whole phase-error span of about four oscillator periods. The pump therefore works on its up branch alone, and its up/down mismatch does not fold the modulator's quantisation error into the band. The static phase offset that this leaves is reported below.

```
ref_in ──► PFD ──up/dn──► pump + bleed ──► filter ──vctrl──► LC VCO ──► CML buffer ──► converter ──► DCC ──► clk_out, clk_outb
            ▲   └─ lead ─► logic                              ▲  │                                 ▲  │
            │                                      band[3:0] ─┘  ▼                         trim[5:0]  └─► duty detector ─► cmp
            └──── fdiv ◄── MMD 16..31 ◄── CML buffer                                       lean (logic) ──────┘
                             ▲ p[3:0]
                   retiming flops ◄── MASH 1-1-1 (logic)
```

| block | contents |
|---|---|
| oscillator | NMOS cross-coupled pair, MOS varactors, 4-bit cap_cmim bank, coil of about 1 nH (Q = 10) outside the IP's drawn cells |
| divider | N = 16 + p, one CML 2/3 cell and three TSPC 2/3 cells, 23 to 31 in use |
| modulator | MASH 1-1-1, 15-bit accumulators with shaped LSB dither, on the reference falling edge, registered word |
| PFD and pump | tristate PFD of kit flip-flops with a reset delay, cascoded pump with replica feedback (I_cp = 100 µA), bleed sink (20 µA); the one drawn cell |
| filter | R1 C1 C2 and R3 C3 in rppd and cap_cmim, with a calibration switch to 0.3, 0.6 or 0.9 V |
| output path | CML buffer, AC-coupled self-biased converter on each side, duty-cycle corrector with two matched trim paths on one 6-bit code and a latch between the outputs, transistor detector with a deadband selected by the logic |
| logic | start-up sequencer, band search, range check, lock detection, reference watchdog, register block, trim counter |

## Pins

| pin | direction | description |
|---|---|---|
| ref_in | in | 150 MHz CMOS reference |
| clk_out, clk_outb | out | corrected clock and its complement, 3.95 to 4.15 GHz, to the serializer's clock input |
| rst_n | in | asynchronous reset, active low, released synchronously to each clock. Register writes take effect from the third rising edge of ref_in after rst_n rises |
| reg_addr[3:0] | in | register address |
| reg_wdata[15:0] | in | register write data |
| reg_we | in | register write enable, sampled on the rising edge of ref_in |
| reg_rdata[15:0] | out | register read data, combinational from reg_addr |
| lock | out | loop locked and the corrector trimmed |
| cal_fail | out | target outside the oscillator's reach, or no lock after three restarts |
| vdd, vss | supply | 1.2 V ± 5% |

The analog pins, from the power bench on the analog top with the serializer's clock input on each output (four flip-flop clock inputs and a wire), trim code 32 and the reference through two sg13g2_inv_2 (power notes, Pin electricals; schematic with the extracted PFD and pump):

| parameter | tt | slow | fast | unit |
|---|---|---|---|---|
| clk_out, clk_outb high level | 1.225 | 1.099 | 1.291 | V |
| clk_out, clk_outb low level | -0.020 | 0.038 | -0.028 | V |
| clk_out rise, fall (20 to 80%) | 45.7, 41.7 | 55.7, 49.6 | 33.2, 31.6 | ps |
| clk_outb rise, fall (20 to 80%) | 45.5, 41.9 | 55.4, 49.9 | 33.1, 31.6 | ps |
| fall of clk_outb after the rise of clk_out | -0.65 | -0.55 | 0.86 | ps |
| ref_in load of the analog top | 18.5 | 19.9 | 18.7 | fF |
| ref_in edge simulated (20 to 80%) | 53.7 | 74.2 | 37.5 | ps |

ref_in's rising edge is the PFD's active edge, and its falling edge clocks the modulator. Its high time must be at least 3.0 ns (45% duty at 150 MHz), because the logic is timed with a 50% reference and its tightest half-cycle path leaves 0.33 ns at the flow's slow corner. The PFD's flip-flops need at least 0.21 ns high and low at the slow view, far below that. No edge slower than 74 ps was simulated, and the loop's figures assume such an edge. The logic adds at most 44 fF to ref_in (Digital timing). In power-down clk_out and lead rest low and clk_outb, fdiv and cmp high.

## Registers

The register port is in the reference clock domain. A write to the integer part, the fraction or the band override restarts calibration from the band search, and lock falls within three reference cycles.

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0 | integer part | [4:0] | 27 | read and write |
| 1 | fraction | [14:0] | 700 | read and write |
| 2 | band override | [3:0] band, [4] enable | 8, 0 | read and write |
| 3 | control | [0] pump allowed, [1] bleed allowed, [2] power-down | 1, 1, 0 | read and write |
| 4 | status | [0] lock, [1] cal_fail, [2] lock decided, [3] trim done, [7:4] state, [11:8] band, [13:12] restarts, [14] trim saturated | | read only |
| 5 | trim | [5:0] duty trim code | 32 | read only |
| 6 | count | [11:0] fdiv count of the last window | | read only |

The output frequency is f_ref (integer + fraction / 2^15). The integer part must be 26 or 27, so that the modulator's swing of -3 to +4 keeps the divider within 23 to 31, and the word must lie between 26.33 and 27.67, which gives the output range of 3.95 to 4.15 GHz from a 150 MHz reference. The band override enters the sequence at the lock step with the given band, for bring-up.

With control bit 2 set, the logic holds the sequencer, band search, lock detector, watchdog, trim and modulator in reset, and lock, cal_fail, pump_en and bleed_en are low. The registers keep their contents and can be written, and no time-out or lost reference is counted while the divider is stopped. Clearing the bit restarts calibration from the band search. The logic drives the analog top's pd from this bit. pd stops every bias current, and with it the oscillator, the CML buffers, the divider and the pump, takes the oscillator's bank units out, opens the output converter's and the duty detector's bias, and holds clk_out low and clk_outb high. The analog top then draws 78.5, 76.3 and 98.5 µW at tt, slow and fast with the reference running, most of it in the divider's CML cell, which has no power-down input (power-down bench, analog top notes). The logic's own clocked power is not included. After the bit is cleared the bias is back within 1.1 µs (bias notes), and the sequence waits 1024 reference cycles (6.8 µs) before its first count.

## Views

| view | file | use |
|---|---|---|
| IP top | rtl/achillea.sv | the IP's ports, joining the logic and the analog top, which is a black box (rtl/achillea_analog.sv) for synthesis |
| logic | rtl/achillea_logic.sv and the files it instantiates | synthesisable, routed by the stock flow |
| analog top, transistors | spice/achillea_analog.spice (subcircuit achillea_analog, the blocks' netlists from build/netlist and spice/) | circuit simulation of the IP: every analog block on its schematic, the PFD and pump as drawn, with the logic's pins as ports; the power bench and the whole transistor run (`make loop-full`) simulate it |
| analog top, behavioural | views/achillea_analog.sv (compile with `-I views`, parameter CORNER tt, slow or fast) | system simulation: frequency from band, control voltage and word, lock after the loop's settling time, duty from the trim, the watchdog on a missing reference, power-down |
| phase-domain model | model/, `python3 -m model --corner tt` | bandwidth, margin, jitter, phase noise and fractional spurs for a word |

`make logic-view-bench` runs the logic's self-checking bench around the behavioural view (18 cases), compares the view's frequency with the oscillator bench's curves at tt at 272 points, and runs the IP top with the view from reset to lock, through power-down and back.

## Digital timing

From the routed logic with extracted parasitics at the flow's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) corners, with a 5% derate (`make flow-pins`, logic notes).

| parameter | min | max | unit |
|---|---|---|---|
| reg_addr, reg_wdata, reg_we setup to ref_in rising | 2.4 | | ns |
| reg_addr, reg_wdata, reg_we hold after ref_in rising | 0.4 | | ns |
| reg_rdata valid after reg_addr | | 2.3 | ns |
| reg_rdata after ref_in rising | 0.30 | 3.2 | ns |
| lock, cal_fail after ref_in rising | 0.44 | 1.6 | ns |
| rst_n low pulse | 1 | | ns |
| ref_in load of the logic | | 44 | fF |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.2 | 1.26 | V |
| junction temperature | -40 | 27 | 125 | °C |
| reference frequency | | 150 | | MHz |
| divide ratio | 26.33 | | 27.67 | |
| output frequency | 3.95 | | 4.15 | GHz |

The corners of every figure below are tt at 1.2 V and 27 °C, slow (ss devices, worst-case passives, 1.14 V, 125 °C) and fast (ff devices, best-case passives, 1.26 V, -40 °C).

## Start-up and calibration

After reset the pump and bleed are off, the filter is switched to 0.6 V, the bank is at band 8 and the modulator is held. The logic then runs these steps, each in the reference domain:

1. Band search. With the divider at 27, the logic counts fdiv over 1024 reference cycles for each trial band (4 MHz of oscillator frequency a count), a 4-bit binary search followed by a count of the neighbour that the search did not measure. The nearer of the two is kept.
2. Range check. The lowest band is counted with the filter at 0.3 V and the highest at 0.9 V. A target outside both raises cal_fail, and the sequence holds with the pump off.
3. Lock. The filter switch opens, pump and bleed turn on and the modulator starts. Lock is decided after 16 windows of 64 reference cycles in a row, each with exactly 64 fdiv counts and no lead event. After 128 windows without a decision the sequence restarts, and three restarts raise cal_fail.
4. Duty trim. Each decision of the trim counter is a pair of comparator readings taken 32 reference cycles after a step, one with the detector's deadband raised (`lean` high) and one with it lowered. Both high means the interval from the rise of clk_out to the rise of clk_outb lies above the deadband, both low below it, and otherwise inside. The counter runs a binary search from code 32 and then single steps until a decision lies inside the deadband, the steps reverse, or an end code is reached. The lock pin rises after that. In lock the trim goes on tracking: a step needs 3 of the last 4 decisions on the same side of the deadband, and a decision inside it never moves the code, so the code stays still at a constant temperature. A code at 0 or 63 whose decisions still ask for more sets status bit 14 (trim saturated), clears bit 3 and holds the lock pin low with the loop closed, until the decisions come back.

In the logic's bench around the behavioural loop, lock is asserted 84.55 to 84.97 µs after reset at both ends of the divide range, at the slow and fast oscillator curves (doc/notes/logic.md). Loss of lock (a window other than 64 or a lead event), a register write that restarts calibration, or a missing reference clears lock and restarts from step 1. The watchdog, clocked by fdiv, turns the pump and bleed off after 8 fdiv cycles without a reference edge.

## Electrical characteristics

The figures come from the fresh-clone CI run of commit 0b4f783 (`signoff run signoff/achillea.toml`, SIGNOFF OPEN with the one miss below in `signoff/pending`; the interval of the 20 samples at tt from the same run's corrector logs, which no row reads), as min, typical (tt) and max over the tt, slow and fast corners, and the range of 20 mismatch samples where a row is a mismatch run. The run column says whether a figure comes from the model, from a schematic, or from the extracted PFD and pump cell. The jitter is an estimate from .noise and simulated sensitivities, and takes the reference as noiseless.

At slow the logic's search keeps band 12, where the target needs about 0.44 to 0.47 V and K_vco is 143.4 MHz/V (pump bench, pump notes). The model, loop and power benches choose their band by the loop bench's own window of 0.45 to 0.75 V, which takes band 11 at 0.750 V with K_vco at 113.4 MHz/V. Their slow figures below (bandwidth, margin, jitter, fractional spurs, offset margin, static offset, model agreement and power) are therefore for a lock point that the IP does not use. No run of these benches in band 12 with the present filter is recorded. The reference spur comes from the pump bench in band 12.

| parameter | limit | min | typical | max | unit | run |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 at 0.3 V | at most 3.95 | 3.613 | 3.755 | 3.885 | GHz | oscillator bench, schematic |
| highest frequency, band 15 at 0.9 V | at least 4.15 | 4.235 | 4.347 | 4.453 | GHz | oscillator bench, schematic |
| least overlap of adjacent bands | at least 20 | 26.64 | 30.12 | 30.58 | MHz | oscillator bench, schematic |
| closed-loop -3 dB bandwidth | 1.2 to 2.0 | 1.322 | 1.428 | 1.428 | MHz | model fitted to block runs, extracted pfd_cp, other blocks schematic; 1.322 at slow is for band 11, which the search does not keep |
| phase margin | at least 50 | 55.6 | 58.83 | 60.3 | ° | model fitted to block runs, extracted pfd_cp, other blocks schematic |
| integrated jitter, 10 kHz to 75 MHz (estimate, reference noiseless) | at most 1.5 | 1.18 | 1.33 | 1.425 | ps rms | model fitted to block runs, extracted pfd_cp, other blocks schematic |
| reference spur | at most -42 | -58.01 | -56.96 | -54.74 | dBc | pump bench, extracted pfd_cp, other blocks schematic |
| largest fractional spur, 27 + 150/2^15 | at most -40 | -70.44 | -68.81 | -68.58 | dBc | model fitted to block runs, extracted pfd_cp, other blocks schematic |
| largest fractional spur, 27 + 700/2^15 | at most -40 | -68.46 | -67.40 | -67.01 | dBc | model fitted to block runs, extracted pfd_cp, other blocks schematic |
| static phase offset, divider edge after reference | reported | 1.341 | 1.391 | 1.531 | ns | loop bench, settling run, extracted pfd_cp, other blocks schematic; 1.531 at slow is for band 11, which the search does not keep |
| offset less the modulator's phase-error span | at least 0 | 357.8 | 388 | 522.6 | ps | model fitted to block runs, extracted pfd_cp, other blocks schematic |
| pump up/down mismatch, 0.3 to 0.9 V | at most 5 | 0.1968 | 0.1968 | 0.783 | % | mismatch bench, extracted pfd_cp, other blocks schematic |
| pump up/down mismatch, 20 mismatch samples at tt | at most 5 | 0.1043 | | 1.635 | % | mismatch bench, extracted pfd_cp, other blocks schematic |
| pump up/down mismatch, 20 mismatch samples at slow | at most 5 | 0.4758 | | 1.599 | % | mismatch bench, extracted pfd_cp, other blocks schematic |
| duty cycle of clk_out after trim | 49 to 51 | 50.08 | 50.08 | 50.68 | % | corrector bench, schematic |
| duty cycle of clk_out after trim, 20 mismatch samples at tt | 49 to 51 | 49.67 | | 50.51 | % | corrector bench, schematic |
| duty cycle of clk_out after trim, 20 mismatch samples at slow | 49 to 51 | 49.27 | | 50.50 | % | corrector bench, schematic |
| rise of clk_out to rise of clk_outb after trim, in % of the period | 49 to 51 | 50.22 | 50.22 | 50.31 | % | corrector bench, schematic |
| the same, 20 mismatch samples at tt | | 49.82 | | 50.94 | % | corrector bench, schematic |
| the same, 20 mismatch samples at slow | 49 to 51 | 49.56 | | 50.72 | % | corrector bench, schematic |
| duty cycle of clk_out and interval at ss, 1.14 V, -40 °C | 49 to 51 | 49.45 | | 50.15 | % | corrector bench, schematic |
| duty cycle of clk_out, trimmed at one supply and temperature extreme and tracked at the other | 49 to 51 | 49.45 | 50.03 to 50.61 | 51.38 | % | trim-hold bench, schematic; 51.38% at fast is open |
| interval, the same | 49 to 51 | 49.87 | 49.87 to 50.12 | 50.20 | % | trim-hold bench, schematic |
| supply power in lock, logic aside | at most 90 | | 21.29 | | mW | power bench, extracted pfd_cp, other blocks schematic, tt only |
| supply power in lock, logic aside, slow and fast (reported) | | 16.58 | | 26.61 | mW | power bench on the analog top, runs of f92026b (power notes) |
| supply power in power-down, logic aside (reported) | | 76.3 | 78.5 | 98.5 | µW | power-down bench on the analog top, runs of f92026b (analog top notes) |
| model against transistors, phase-step response | at most 20 | 6.17 | 8.38 | 12.62 | % | loop bench, extracted pfd_cp, other blocks schematic |
| logic setup slack, flow's slow and fast corners, 5% derate | at least 0 | 0.328 | | 1.589 | ns | flow bench, routed logic with extracted parasitics |
| logic hold slack, same corners | at least 0 | 0.060 | | 0.212 | ns | flow bench, routed logic with extracted parasitics |
| time from reset release to lock, both ends of the divide range | | 84.55 | | 84.97 | µs | logic bench, RTL around the behavioural loop at the slow and fast oscillator curves |

The power figure covers every analog block and the output path, on transistors. The routed logic adds about 8.2 mW at the typical view by the flow's vectorless estimate (flow notes), so the IP draws about 29 mW in all. The largest shares are the oscillator (7.30 mW), the divider (4.37 mW), the two CML buffers (3.50 mW), the corrector (3.32 mW) and the output converter (1.68 mW).

The trim servos the averages of clk_out and clk_outb, which the latch between them keeps complementary. It therefore does not correct a constant delay between the two drawn output paths, which must be drawn alike: at the slow corner 12 fF more on one path's buffer node moves the interval by about 0.55% and the trim would carry it to about 51.4% (corrector notes). At ff, 1.14 V and 125 °C, a crossing outside the three corners, the corrector holds the interval at 50.32% and the duty of clk_out at 51.73%. No row judges the duty of clk_outb alone. The corrector bench at slow on commit 371895e (schematic) gave it 49.41% at the slow corner, 49.02 to 50.67% over the 20 mismatch samples and 49.10% at ss, 1.14 V, -40 °C (corrector notes).

## Phase noise and spurs

Estimates from the model fitted to block runs (extracted pfd_cp, other blocks on their schematics) at 27 + 700/2^15, with the reference noiseless (model bench at db3db9d, model notes). The slow column is for band 11 at 0.750 V, which the search does not keep (see Electrical characteristics).

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| L(10 kHz) | -87.4 | -86.7 | -88.1 | dBc/Hz |
| L(100 kHz) | -93.9 | -92.3 | -95.2 | dBc/Hz |
| L(1 MHz) | -96.6 | -96.6 | -97.8 | dBc/Hz |
| L(10 MHz) | -118.9 | -120.0 | -118.8 | dBc/Hz |
| jitter, 10 kHz to 75 MHz | 1.329 | 1.426 | 1.182 | ps rms |
| jitter, 1 MHz to 75 MHz | 0.773 | 0.731 | 0.714 | ps rms |

The largest fractional spur over 127 words from 26.33 to 27.67 (`make spur-grid`, the same model) is -49.00 dBc at 26.875 (tt), -48.22 dBc at 26.75 (slow) and -48.72 dBc at 26.875 (fast), against -40 dBc. The model bench holds the 19 words of the quarters, eighths, sixteenths and 27.5 as the row frac_spur_worst. The words within 10 dB of the limit are the quarters, eighths and sixteenths, whose modulator patterns repeat every 8 to 32 reference cycles. 27 + 16384/2^15 gives -53.1, -55.1 and -52.4 dBc at 37.47 MHz, the modulator's four-cycle pattern at f_ref/4, moved 32 kHz by the dither. Words whose fraction is a multiple of 2^15/64 or finer stay below -60 dBc.

![largest fractional spur against the word, model](plots/spur_grid.png)

## Supply sensitivity

The loop filter's capacitors return to vdd, so a fast supply step leaves the varactors' voltage nearly unchanged. Estimates from transistor runs and the model for 1 mV of ripple on vdd (supply bench, filter notes, Supply reference), at the model bench's lock point, which at slow is band 11 at 0.750 V and not the search's band 12:

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| static pushing at the lock band | -50.1 | -17.2 | -43.1 | MHz/V |
| the same with the filter to vss (before) | -171.4 | -124.7 | -156.9 | MHz/V |
| divider delay against supply | -1.16 | -1.70 | -0.78 | ps/mV |
| spur from 1 mV at 10 MHz | -50.0 | -56.5 | -50.5 | dBc |
| spur from 1 mV at 1 MHz | -28.9 | -32.0 | -29.9 | dBc |

The 10 MHz figure of the oscillator alone is the row supply_spur_10mhz (model bench). At 1 MHz the loop gives no suppression, and the divider's delay and the oscillator's tail current set the spur, which stays open (`signoff/pending`, supply_spur_1mhz): the ripple near 1 MHz must stay below about 0.28 mV for a spur under -40 dBc.

## Plots

Each plot names the run that made it in its title: the tuning curves from the oscillator bench on the schematic, the lock transients from the loop bench's settling run and from the whole transistor run D, both with the extracted PFD and pump, the phase noise by source from the model fitted at tt, and the drawn cell from its layout script (`make layout-plot`).

![tuning curves at tt](plots/tuning_tt.png)

![lock transient at tt, settling run](plots/lock_tt.png)

![lock transient at tt, every block on transistors](plots/lock_whole_tt.png)

![phase noise by source at tt](plots/noise_tt.png)

![drawn PFD and pump](plots/layout_pfd_cp.png)

## Open rows

Every row of the specification is met in the run above, except the stretch goal for jitter (at most 1.0 ps rms), which stands at 1.18 to 1.43 ps. These items are open in `signoff/pending`:

| item | state |
|---|---|
| duty cycle after trim hold at fast | trimmed at 1.14 V and -40 °C and tracked at 1.26 V and 125 °C, the duty of clk_out is 51.45% with the interval at 50.11%, because the output latch's crossing point moves with temperature (corrector notes, Trim hold). |
| duty cycle at ff, 1.14 V, 125 °C | a crossing outside the three corners, 51.73% for the same cause. |
| interval detector | the detector compares averages and does not see a constant delay between the two output paths. A detector of the interval itself, built from a set-reset latch, had an offset sigma of 0.7 to 1.6% at slow and was not kept. |
| band held at ff with wcs passives | a band chosen at 1.14 V and -40 °C needs 0.930 V of control at the other extreme, above the 0.9 V of the pump's range (band-hold notes). |
| lock band at slow | the logic's search keeps band 12, while the slow loop, model, power and supply figures are for band 11 at 0.750 V, the loop bench's own choice (Electrical characteristics). |
