Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each row below is a failing case they showed, its severity, the fix now in the design, and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The crossover was taken for the bandwidth. With the first filter the -3 dB bandwidth reached 2.41 MHz at 150 MHz/V, above the 2.0 MHz limit.
     - fatal
     - Loop gain cut by 0.8 (R1 = 13.6 kΩ, C1 = 37.5 pF, C2 = 1.5 pF), K_vco at lock held to 110 to 140 MHz/V, I_cp R1 within ±8%.
     - bandwidth_low, bandwidth_high and phase_margin rows (model bench), met at tt, slow and fast with the filter of row M2
   * - R2
     - Every counter ran on the reference clock, which sees only the beat of fdiv against ref, so band search and lock detection could not work.
     - fatal
     - Gray-coded counter clocked by fdiv, read through a synchroniser, and fdiv timed as a second clock.
     - logic bench (band search and lock around the model at slow and fast); flow bench (fdiv timed as a 5.0 ns clock asynchronous to ref, flow_setup and flow_hold rows)
   * - R3
     - A 256-cycle count resolved 15.8 MHz and could leave the lock voltage outside the pump range. Band 0 was never counted, and cal_fail was ambiguous between corners.
     - serious
     - 1024-cycle counts, a count of the unmeasured neighbour, a range check of band 0 at vhi and band 15 at vlo.
     - logic bench (search at both ends of the divide range with slow and fast curves, and the calibration that cannot succeed). Band 0 is the lowest band in this bank, so the range check counts band 0 at vlo and band 15 at vhi
   * - R4
     - Lock within ±1 count and loss of lock at ±4 counts accepted loops that slip cycles.
     - serious
     - Lock after 16 windows of exactly 64 counts with no lead event; any other window restarts calibration.
     - logic bench (railed loop, divide-word write, loss of lock and relock)
   * - R5
     - With the reference gone, lock stayed high on an off-frequency clock.
     - serious
     - Watchdog in the fdiv domain clears lock and disables pump and bleed.
     - logic bench (missing reference)
   * - R6
     - The chained 15-bit MASH settled after the next divider edge, so the retiming flops could load a mix of two words.
     - serious
     - MASH on the reference falling edge with a registered word, retimed by flops clocked by fdiv.
     - MASH self-checking test; flow bench, whose SDC holds p[3:0] to 2.5 ns after the falling edge (1.06 to 1.22 ns at slow, 0.45 to 0.52 ns at fast on the routed logic); the loop decks run the modulator through d_cosim with the slow corner's 1.22 ns
   * - R7
     - The loop run started from an undefined divider, PFD and oscillator state, so the applied phase step was unknown.
     - serious
     - Every state node is preset by .ic, and the initial error is measured from the waveform.
     - loop bench (loop.initial_error_ns)
   * - R8
     - The loop run ended before settling and its CPU time was scaled from the wrong length.
     - serious
     - Run to 1 ps settled plus 0.5 µs held, scaled from a timed 100 ns piece, with the two-run scheme above 25 minutes.
     - lock_tt row; the timing and the whole transistor run at tt are recorded in doc/notes/loop.md
   * - R9
     - The cascoded up branch lost its current at 0.9 V on the slow corner, and the bleed left saturation at 0.3 V.
     - serious
     - Replica-feedback cascoded pump and a larger C2 (1.5 pF). C2 was later cut to 1.0 pF for the phase margin (row M2), which moves the net pump charge at a fixed lag by at most 0.8 fC at 0.3 and 0.9 V.
     - pump_mismatch (20 samples) and pump_mismatch_corners rows; offset_margin and no_crossing rows
   * - R10
     - The duty-cycle trim hunted by several codes because of its synchroniser and detector delay.
     - serious
     - Wait 32 reference cycles after each step and hold after the first reversal.
     - logic bench (trim cases, lock only after the trim holds); dcc bench, which runs the same search on the transistor corrector and detector (duty_low and duty_high with 20 samples, duty_low_corners and duty_high_corners)
   * - R11
     - The jitter budget left out MASH quantisation noise and pump conduction during the reset pulse.
     - minor
     - Budget restated as 0.7 to 0.9 ps with both terms in the model.
     - jitter row and its breakdown (model bench), doc/plots/noise_tt.png
   * - R12
     - The reference spur needed K_vco from another bench running in parallel.
     - minor
     - The pump bench measures K_vco itself.
     - ref_spur row (pump bench)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The PFD and pump were never drawn, so pump mismatch, spurs, jitter and lock would all be judged on schematic netlists, and the wiring capacitance on the pump's switch and output nodes would be found only after the loop was finished.
     - serious
     - A configuration of kind analog for the drawn PFD, pump and bleed with DRC and LVS, whose extracted netlist the pump, model and loop benches use; CI runs both configurations.
     - signoff/pfd_cp.toml (DRC zero, LVS match, pump_mismatch_drawn at tt, slow and fast); every row of the models configuration that simulates the pump runs on the extracted cell (layout notes)
   * - S2
     - The locked control voltage follows vdd minus the varactor threshold. A band chosen at 1.26 V and 125 °C with lock at 0.45 V needs about 0.22 V at 1.14 V and -40 °C, below the pump's range, while every bench picks its band afresh.
     - serious
     - vmid follows vdd minus the threshold of a replica at the varactor length, centred on 0.6 V. A bench keeps the band chosen at each supply and temperature extreme and checks the control voltage at the other.
     - band_hold_low and band_hold_high rows (band-hold bench), met at tt, slow and fast after the vmid replica was moved to the varactor length
   * - S3
     - Lock rose before the duty-cycle trim, so a user would send data during up to 1.3 µs of trimming, and again after every relock.
     - serious
     - The step 4 decision stays internal and starts the trim; the lock port rises when the trim code holds or saturates.
     - logic bench (lock port after the trim holds or saturates)

Review of the first loop
------------------------

The first closed loop was reviewed as it stood: its netlists, benches, run records and open items, with a whole CI run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The settling run stopped at 2.7 µs. At the fast corner the slow tail of the filter zero kept the loop from settling to 1 ps until 2.51 µs, so only 0.19 µs of the 0.5 µs hold fitted and ``lock`` failed there.
     - serious
     - The settling run may run to 3.3 µs at every corner, so the slowest corner (fast, settled at 2.52 µs) still holds more than 0.5 µs. It is judged every 0.1 µs from 1.5 µs on and stops as soon as it has held lock 0.5 µs.
     - ``lock`` and ``no_crossing`` at tt, slow and fast (loop bench)
   * - L2
     - At ss, 1.14 V and -40 °C the divider miscounted the first two band-15 cycles (18 and 17 for words 1 and 2).
     - serious
     - The divider counted right, but one fdiv edge came half a drive period late. The swallow's force pair sank twice the latch current and starved the level shifter. The force is now 1.3 times the latch current and the first TSPC cell evaluates faster.
     - ``divider_cold`` row (divider at the slow corner and -40 °C)
   * - L3
     - The pump bench took K_vco in band 8 at every corner, while the loop locks in band 12 at slow and band 5 at fast, and K_vco grows about as f³ across the bank.
     - minor
     - The pump bench runs bands 0 and 15, picks the band that holds 4.0532 GHz and takes K_vco there (bands 8, 12 and 5 at tt, slow and fast).
     - ``ref_spur`` at tt, slow and fast (pump bench)
   * - L4
     - The bleed conducts for the whole reference period, so a jitter budget that duty-cycles every pump source reads low.
     - serious
     - The model carries the bleed's noise at full weight and the up source at its duty, and prints each share.
     - ``jitter`` with its breakdown (model bench)
   * - L5
     - The whole transistor loop at tt had not run to its end, so the settling run's phase-domain oscillator and divider had not been compared with transistors over a whole settling.
     - serious
     - The transistor deck runs about twice as fast (ngspice cuts trtol to 1 when a deck holds an XSPICE device, and the deck sets it back to 7), and the whole run rewrites its record every 0.25 µs so that a stopped run still shows how far it got. A whole run on the previous filter ran to its end and locked (row M3), and run C on the schematic cells with the present filter ran to 2.7 µs and locked (settled at 2.066 µs, offset 1.3790 ns). Run D with the drawn PFD and pump ran to 2.7 µs and locked (settled at 2.186 µs, offset 1.3856 ns, 4.39% from the model's step response).
     - ``make loop-full``, recorded in the loop notes

Review of the model, logic and corners
--------------------------------------

The model, the logic and the three corners were reviewed as they landed: the settling and transistor decks, the oscillator fit, the model's equations and spur path, and the logic and its bench, with short runs at the slow corner, planted logic slips run on copies, and a whole CI run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The settling deck preset ``up`` and ``dn`` but not the PFD flip-flops' slave latches, which could rest set at the operating point depending on unrelated parts of the matrix. With the down latch set, the slow run of the smaller-C3 filter lost its preset (``vctrl`` 0.47 to 0.08 V in 50 ns) and slipped.
     - serious
     - The settling deck presets the slave latch of both flops clear. The run's record holds ``qup`` and ``qdn``, first written at 0.5 ns, before the first reference edge, and the loop bench stops with an error when either is set there.
     - ``lock`` at tt, slow and fast (loop bench); ``tests/test_loop_settle_start.py`` runs 30 ns of the settling deck at tt and shows a start with the down flop set refused
   * - M2
     - The phase margin was 51.67, 50.16 and 49.95° at tt, slow and fast. C3 and the varactors sit behind R3, so at the 0.9 MHz crossover they add to C2, and the row missed at fast with nothing left for extraction.
     - serious
     - C1 41 units (38.4 pF), C2 1.0 pF, R3 9.0 kΩ, C3 0.25 pF: 58.92, 60.36 and 55.70° with a bandwidth of 1.430, 1.320 and 1.417 MHz (model bench). The ripple on ``in`` rises by 36 to 39%, and the net pump charge at a fixed lag moves by at most 0.8 fC at 0.3 and 0.9 V.
     - phase_margin, bandwidth_low and bandwidth_high (model bench), ref_spur (pump bench), ``lock`` and ``no_crossing`` at the three corners (loop bench)
   * - M3
     - The oscillator fit ran trap at a 5 ps limit, which reads the frequency about 5.5 MHz low at 4 GHz, so the settling run's oscillator ran slower than the whole transistor run's and the tuning figures read low.
     - serious
     - The loop's fit and the tuning figures are read at 5 and 2.5 ps and extrapolated, f = f(h/2) + (f(h/2) − f(h))/3. The whole transistor run starts from the settling run's own first lag, measured in a first-cycle run of the settling deck. At slow the fit now takes band 11 at 0.750 V, because the target falls between the windows of bands 11 and 12, while the logic's search keeps band 12 (row M6). The pump bench reads its band at 5 ps and takes band 12 at slow.
     - vco bench rows; loop fit; the whole run against the settling run and the model (loop notes: 3.95% of the initial error from the model over 1.99 µs on this release's cells; on the previous filter the whole run locked at 2.7 µs, 4.35% from the model over 2.49 µs)
   * - M4
     - The spur-location figure took the strongest line of the folded error without the offset. That record repeats every 2^15 cycles, so it is a floor of lines f_ref/2^15 apart, and at fast a floor line at 595 kHz beat the attenuated fundamental at 3.204 MHz (81.4%).
     - serious
     - A spur is a line at least 10 dB above the median of its 60 neighbours on the 2^15 grid (±32 lines, ±2 left out). The figure is the distance from X f_ref / 2^15 (folded about f_ref/2) to the nearest spur of the folded part without the offset, the worse of X = 150 and 700. A word with no spur fails the bench, and each spur's prominence and level are printed.
     - spur_location at tt, slow and fast (model bench); ``tests/test_model_spur.py`` (a line among noise-like lines, a missing line, a factor of 2 in f_ref)
   * - M5
     - The jitter estimate left the reference's own noise out without saying so.
     - minor
     - The reference is stated as noiseless beside jitter_ps, in the model command's jitter line, in the model notes and in the README. A -155 dBc/Hz floor would add 39 fs rms at tt.
     - jitter row's printout (model bench)
   * - M6
     - Slow loop and model figures read as the IP's but are for band 11, which the search does not keep. The duty band read as covering clk_outb, and writes lost right after reset went unstated.
     - minor
     - Narrowed.
     - README, datasheet and notes
   * - G1
     - A decision that counted 16 good windows in all, not in a row, passed every case, because the bench's loop settles inside the first window.
     - serious
     - The detector already cleared its count on a bad window. A case puts a swallowed edge and a phase jump about ten windows into the count, and every case checks that the decision follows 16 exact windows in a row.
     - logic bench (lock_count); the slip fails lock_count, acquire_drift and watchdog_railed
   * - G2
     - A fraction-only write was never tried, so a slip that left it without a restart passed.
     - serious
     - Cases in lock write the fraction alone and the integer alone, each restarting calibration within 3 cycles, and write other registers, which do not restart it.
     - logic bench (word_writes); the slip fails word_writes and acquire_fail
   * - G3
     - ACQUIRE had no time-out. A band that could not hold the target left the sequencer closed, with lock and cal_fail low, for ever.
     - serious
     - 128 windows without a decision rerun the band search; the fourth time-out raises cal_fail with the pump off. The restart count is in status bits 13 and 12.
     - logic bench (acquire_drift, acquire_fail); the slip fails both
   * - G4
     - The Gray count was sampled on the reference rising edge, about 1 ns from where it changes, and a synchroniser cut to one flop passed every case.
     - serious
     - The ref domain samples the count on the reference falling edge. A structural check over the netlist that Yosys writes fails the synthesis step unless every crossing flop takes its input straight from a flop of the other domain and drives only a second flop. The flow bounds the crossing paths.
     - synthesis step (16 crossings, none in violation); pytest with a one-flop copy (12 violations); flow bench, whose SDC bounds every path between ref and fdiv to 2.0 ns without clock latency
   * - G5
     - The calibration-fail cases lay far outside the bands' reach, so a range check on the wrong levels passed.
     - minor
     - Cases two counts beyond and two counts inside each end of the reach, at slow and fast.
     - logic bench (range_slow_low, range_slow_high, range_fast_low, range_fast_high); the swapped-level slip fails all four

Review of the drawn PFD and pump
--------------------------------

The drawn cell was reviewed as it first passed DRC and LVS, by a reviewer new to the project: the layout script and its GDS, the extracted netlist (every coupling capacitance parsed), the schematics and the benches that moved to the combined cell, with short charge, skew and operating-point runs on the extracted and schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The Metal4 trunks were sorted by name, so ref, fdiv and lead ran for 110 µm beside ib, rep, na and pa, and the PFD's outputs shared the bias row's channel. Switching nets coupled 22.4 fF into rep and 29.8 fF into ib, and a charge run at fixed lag gave 4.3% less pump gain than the same netlist with those couplings grounded.
     - serious
     - Trunks ordered by kind with a supply between the pump's nodes and the switching nets, switching tracks at the channel edges with a grounded track beside any analog neighbour, the PFD's nets kept to the PFD's own channel, and ref, fdiv and lead brought out at the bottom edge. The largest coupling from the PFD into a pump node is now 2.79 fF (ap, from the up switches' own gate lines), 0.98 fF or less elsewhere.
     - tests/test_layout_coupling.py (1 fF into high-impedance nodes, 3 fF into steered source nodes; eight nodes fail on the first drawing); the pump, model and loop rows on the extracted cell
   * - X2
     - The pass gates sat 45 µm from the inverters they join, and up and upb crossed 60 and 92 ps apart at tt and slow against 5 ps on the schematic. The pump notes still claimed 9 ps.
     - moderate
     - Each pass gate pair centred under its two inverters, the lead flop beside the down path, and the output branch of each switch row nearest the trunks. The up pair now crosses 36, 58 and 27 ps apart at tt, slow and fast, and the down pair 9, 14 and 8 ps. The rest comes from the complement path's two extra wired nets (13 fF), which the pass gate's match to the flop's inner inverter does not include; it is left as it stands and recorded.
     - pfd bench of the drawn cell's configuration (`signoff sim`, extracted, every corner; no row uses it, so CI does not run it); layout and pump notes
   * - X3
     - The up and replica sources were drawn as eight 20 µm fingers while the schematic had sixteen of 10 µm, so the extracted up current at slow and 0.9 V read 0.65 µA below the schematic's.
     - moderate
     - The schematic now has ng=8, as drawn.
     - LVS; the mismatch rows on both netlists
   * - X4
     - The bench changes removed the wire loads without the layout key, so the models configuration would have simulated a schematic with no PFD or pump wire load at all.
     - serious
     - The layout key of pfd_cp lands in the same change, so every bench of the models configuration simulates the extracted cell.
     - values.csv of the CI run (netlist column) for the pump, mismatch, model and loop rows
   * - X5
     - The sampled mismatch row runs at tt only, and at slow and 0.9 V the amplifier's PMOS pair is starved, so rep sits 16 mV below out.
     - moderate
     - 20 samples run at slow on the extracted cell give at most 2.20% against 5%. The amplifier is unchanged.
     - `signoff sim signoff/achillea.toml mismatch --corner slow --samples 20`, recorded in the layout notes
   * - X6
     - The drawn cell's mismatch deck fed an ideal 20 µA into ib, which moves the pump's current by -14% and +15% at slow and fast and stands in for an analog block.
     - moderate
     - The drawn cell's configuration runs benches/mismatch.sp with the bias cell's schematic included.
     - pump_mismatch_drawn row (drawn cell's configuration)
   * - X7
     - A 42 ns charge run took 44% more CPU on the extracted cell than on the schematic, with CI already over its budget.
     - moderate
     - Most of that came from the switching kicks of X1 on high-impedance nodes. The CI run of this change records the loop bench's time on the extracted cell; the budget row stays in ``signoff/pending`` while it is over.
     - CI notes
   * - X8
     - The bias diode that sets I_cp sits in the bias row, one row below the down sinks' centroid, so a gradient across 13 µm moves I_cp.
     - minor
     - Not changed, and the gradient's effect was not measured. The bleed-to-pump ratio that sets the offset does not depend on the diode, and the bandwidth rows take I_cp from the drawn cell and the bias cell at each corner.
     - bandwidth rows at the three corners
   * - X9
     - The layout script carried dead code, a row parameter named like the net up, an uncommented trunk order, a clash check that skipped the supply pairs, unexplained pcell offsets and layers outside its table.
     - minor
     - Dead code removed, the parameter renamed `rising`, the orders commented, the supply pairs checked like any other nets (only the Metal5 join strap is left out), the offsets explained and every layer taken from the table.
     - `make layout`
   * - X10
     - The layout notes gave no result or run, and the pump notes kept the 9 ps claim.
     - minor
     - Both notes updated with the figures of the extracted cell and the run behind them.
     - layout and pump notes

Review of the drawn pump, the corrector, the flow and the power
---------------------------------------------------------------

The release that first ended SIGNOFF PASS on both configurations was reviewed: the corrector, detector and converter netlists, the dcc and power benches, the drawn cell, the datasheet against its run and the logic's new cases, with the corrector bench run at the slow corner on the 20 fixed mismatch seeds, planted logic slips run on copies, the model's command given bad input, and a whole CI run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The duty rows ran on mismatch samples at tt only. At slow, with the same 20 seeds, 11 samples failed and six gave no clock at all, because the mirror-loaded CML-to-CMOS pair's pull-up weakens at ss and -40 °C (its duty spread over 33.7 to 59.6% at slow and was 42.5% at ss, 1.14 V, -40 °C).
     - serious
     - The output path has a converter of its own (``output_converter``): each CML side is AC-coupled through 294 fF into a 10/5 µm inverter biased at its own switching point through 8 kΩ, then two inverters and a latch between the two outputs. Its duty is 49.8, 50.0 and 51.4% at tt, slow and ss, 1.14 V, -40 °C. The divider keeps ``cml2cmos``.
     - duty_low_slow, duty_high_slow and pump_mismatch_slow (20 samples at slow); duty_low_cold, duty_high_cold, interval_low_cold and interval_high_cold (ss, 1.14 V, -40 °C); the other crossings at fixed codes in the corrector notes
   * - D2
     - The trim held its code for good after the first reversal, while the balance code moves about 9 codes from -40 to 125 °C, so a code trimmed at one temperature extreme gave 52.3 or 48.5% at the other.
     - serious
     - The trim tracks in lock: a step needs 3 of the last 4 settled decisions outside the detector's deadband on the same side, a decision inside it never moves the code, and a code at 0 or 63 still asking for more sets status bit 14 and holds lock low until it clears.
     - logic bench (trim_drift, trim_constant, trim_low_end, trim_high_end, trim_recover); trim_hold rows at tt, slow and fast, of which trim_hold_duty_high stays missed at fast (51.45%, pending)
   * - D3
     - clk_outb lagged clk_out by 15 to 30 ps (one inverter more on the outb side), so the interval from the rise of out to the rise of outb was 56 to 63% of the period, which the averaging detector could not see.
     - serious
     - out and outb come from two copies of one trim path, the outb path on the inverted code, each fed by its own side of the converter, with a latch between the two outputs. A higher code lengthens the interval, and the bench prints it as interval_pct.
     - interval_low and interval_high at tt, slow and fast; interval_low_slow and interval_high_slow (20 samples at slow); the planted fault dcc_outb_extra_inverter
   * - D4
     - The corrector bench voided a run where out stopped toggling at a visited code, and a search ending at code 63 set done, so lock could rise with no clock.
     - minor
     - A visited code that does not toggle is a decision from its constant averages, and only the held code must toggle. The bench prints ``saturated`` and the logic holds lock low on a saturated trim.
     - dcc bench at slow with 20 samples; logic bench (trim_low_end, trim_high_end); trim_hold_saturated
   * - D5
     - The power notes' table gave the corrector as 2.544 mW and the total as 20.30 mW, where the run that the README and datasheet named gave 2.56 and 20.32 mW.
     - minor
     - The power notes' table is taken from the run that it names, which also has the new output path (21.29 mW).
     - power notes; power row
   * - D6
     - The oscillator's pushing was about its own tuning gain (-52 MHz/V at band 0, 0.3 V and -179 MHz/V at band 15, 0.9 V at tt), because the filter's capacitors held vctrl to vss while the coil's centre tap holds the tank at vdd, so 1 mV of supply ripple at 10 MHz gave a spur near -41 dBc.
     - serious
     - C1, C2 and C3 of the filter return to vdd. Pushing at the lock band fell to -50, -17 and -43 MHz/V at tt, slow and fast, and 1 mV at 10 MHz gives -50.0, -56.5 and -50.5 dBc (estimates from the supply bench and the model). At 1 MHz the divider's delay (-0.78 to -1.70 ps/mV) and the oscillator's tail current still give -28.9 to -32.0 dBc, which stays open (supply_spur_1mhz in ``signoff/pending``).
     - supply_spur_10mhz row at every corner (model bench); supply bench, outside CI (filter notes, Supply reference)
   * - P1
     - spur_location took the nearest line standing 10 dB above its neighbours, and hundreds of lines pass that test, so with the fundamental missing the figure would still read 1.00% and meet its row.
     - serious
     - The figure is the distance to the most prominent line of the folded error without the offset, and a word whose most prominent line stands less than 10 dB out stops the model.
     - spur_location at tt, slow and fast (0% at each, the fundamental 23.0 to 25.0 dB out); tests/test_model_spur.py removes the fundamental from a record whose neighbours stand 12 dB out and reads 81%
   * - P2
     - The model's command hung with ``--spurs 0`` or ``-1``, ended in a traceback with ``--fref inf``, and for an integer outside the divider's reach named no range.
     - minor
     - Clear errors with a non-zero exit that name the valid range: a spur count of 1 to 50, a finite positive reference, an integer part of 26 or 27, and an output inside the oscillator's reach that the parameter file holds. A fraction of 0 prints no spur lines.
     - tests/test_model_command.py
   * - G6
     - The restart count was not tested for its clearing, so with the line that clears it removed every case passed.
     - serious
     - A case fails an acquisition, writes the word, and checks that the restart count reads 0 and that cal_fail again needs four time-outs.
     - logic bench (restart_count); the slip tests/cases/logic_slip_restarts_kept.patch fails it with 3 checks, run once on a copy
   * - G7
     - The window count was not cleared at RETURN, and the case's 700 µs deadline still passed with later time-outs of 256 windows.
     - minor
     - Every time-out's length is checked in windows (128).
     - logic bench (acquire_fail, restart_count); the slip tests/cases/logic_slip_window_count_kept.patch fails both, run once on a copy

Review of the plan's next steps
-------------------------------

The change to the architecture for the corrector's tracking, the matched outputs, spread-spectrum clocking and the next drawn blocks was reviewed against the specification and the measured figures. Rows A1, A2, A4 and A5 belong to spread-spectrum clocking and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A3
     - A detector that compares the averages of out and outb is blind to a constant delay between the two paths, and a ±1 track in lock dithers between two codes every 32 cycles, a 2.3 MHz duty modulation of about 1.7 ps at slow.
     - serious
     - The detector has a deadband of 0.21 to 0.36% of the period on either side, selected by the logic's ``lean`` output, and the logic's 3-of-4 rule holds the code still inside it. The paths are matched and latched together. A set-reset latch detector of the interval was built and dropped, because its offset had a sigma of 0.7 to 1.6% over slow mismatch seeds, so the detector still compares averages and a constant delay between the drawn paths stays uncorrected (interval_detector in ``signoff/pending``).
     - interval rows at every corner and on the slow mismatch run; logic bench (trim_constant); the planted fault dcc_outb_extra_inverter fails interval_low, and on it the duty rows fail as well (the search saturates at code 63 at tt, 46.06% duty, 47.49% interval)
