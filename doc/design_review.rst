Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each row below is a failing case they showed, its severity, the fix now in the design, and the test or run that covers it. Rows marked *not yet built* name work that later releases of the IP carry; their items stand in ``signoff/pending``.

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
     - bandwidth_low, bandwidth_high and phase_margin rows (model bench). The margin misses 50° at fast by 0.05°, because C3 and the varactor load add to C2 at the crossover; a filter with a smaller C3 was tried and taken back (doc/notes/filter.md)
   * - R2
     - Every counter ran on the reference clock, which sees only the beat of fdiv against ref, so band search and lock detection could not work.
     - fatal
     - Gray-coded counter clocked by fdiv, read through a synchroniser, and fdiv timed as a second clock.
     - logic bench (band search and lock around the model at slow and fast); the flow is not yet built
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
     - MASH self-checking test and the loop bench, which runs the modulator through d_cosim with the stated clock-to-output delay; the flow constraint is not yet built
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
     - Replica-feedback cascoded pump and a larger C2.
     - pump_mismatch (20 samples) and pump_mismatch_corners rows; offset_margin and no_crossing rows
   * - R10
     - The duty-cycle trim hunted by several codes because of its synchroniser and detector delay.
     - serious
     - Wait 32 reference cycles after each step and hold after the first reversal.
     - logic bench (trim case); the corrector is not yet built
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
     - not yet built (layout)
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
     - The transistor deck runs about twice as fast (ngspice cuts trtol to 1 when a deck holds an XSPICE device, and the deck sets it back to 7), and the whole run rewrites its record every 0.25 µs so that a stopped run still shows how far it got. It has not yet run to its end.
     - ``make loop-full``, recorded in the loop notes
