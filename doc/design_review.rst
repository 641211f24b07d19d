Design review
=============

The plan was reviewed before design work, and the design again as its stages landed, by reviewers
who had no part in it, working concrete cases through the requirements, the plan and the runs. Each
table keeps the failing case, the fix taken into the plan, and the test or run that covers it now.
Where that test is not built yet, the row says so, and the part stands on the pending list in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - fb near 25 MHz sampled by the 25 MHz reference shows only the beat, so every band decision reads
       slow, and in lock the first synchroniser flop samples on fb's edge.
     - fb is counted by a Gray counter in its own domain, and the count is synchronised into the
       reference domain. fb is a second, asynchronous clock in the flow.
     - Logic bench cases r1_fb_above, r1_fb_below and r1_fb_aligned (``signoff sim signoff/biar.toml
       logic``). The flow's constraints are not built yet.
   * - R2
     - serious
     - Slow corner at 1.14 V, band one step off, count error, code shift and a 60 C ramp need 21% of
       control range against 15%, and cycles slip.
     - Bands tune 36% or more, counts run over 64 cycles, and the final band is the nearer of two
       after calibration.
     - The tuning bench prints each band's span at every corner and both temperature ends, and the
       model bench runs six ramps a corner from the worst lock point that its fitted tables predict
       (ramp_slips, ramp_band_changes).
   * - R3
     - serious
     - A compensation pole at 50 MHz leaves a fifth of the raw sensitivity at 10 MHz, which a model
       fitted from DC steps misses.
     - Branch pole at 300 MHz or beyond, delay mismatch 0.5 ns or less, a 10 MHz case in the supply
       bench, and the measured lag in the model.
     - The supply bench's 10 MHz case at every corner, and jitter_deterministic from the model
       bench. Both miss. In the CI run of commit 5d0a94b the model gives 67.7 ps at slow (36.6 ps at
       typical, 24.7 ps at fast) against 50, and the ring on transistors misses at slow and 400 MHz
       as well (rows C1 and C2). Pending.
   * - R4
     - serious
     - From rest all eight ring nodes rise together, the common-mode latch wins, the ring stays dead,
       and calibration ends in cal_fail with no cause.
     - Stage 1 held differentially in power-down, latch gain 0.2 or more, first count checked with
       three power-up tries, then ring_fail.
     - The tuning bench starts the ring from power-down with no initial condition, at every corner
       and both temperature ends, and fails if it does not oscillate, and ``make crossings`` runs it
       at the six crossings of the ranges. Logic bench cases r4_v5_dead_ring and r4_second_try.
   * - R5
     - serious
     - At the fast corner the residual sensitivity after calibration reaches 0.166 to 0.184 against
       0.15.
     - Half-weight trial leg for the nearest code, regulated header step of 45 to 60 mV, bias
       sensitivity 0.01 or less, comparator noise 0.2 mV rms or less.
     - sensitivity_400 and sensitivity_600 from the supply bench, which runs the search on
       transistors and prints the header step at each corner. In the CI run of commit 5d0a94b the
       search ends without cal_fail at every corner, with 0.056 or less after calibration and a
       header step of 54.7 to 57.5 mV. The bench's CPU time stays pending. The bias sensitivity and
       the comparator noise are rows of the project's configuration at every corner and both
       temperature ends (0.0082 or less and 161 uV rms or less in the same CI run). The comparator's
       offset under a real supply is row C3.
   * - R6
     - serious
     - At the implied CPU cost per device and step, CI would take 119 minutes on two cores.
     - One transient per band, the loop bench characterises only its own band, cost measured first,
       two-run form kept as the fallback.
     - The loop bench prints the measured CPU cost per device and step. ``.ci/run`` prints its wall
       time and the CPU sum of every run (row C11).
   * - R7
     - moderate
     - With C1 = 40 pF and C2 = 4 pF the phase margin falls to 39.5 degrees at high oscillator gain.
     - C1 = 60 pF, C2 = 2.5 pF, pump trim holding Icp Kv within 25% of nominal.
     - model_agreement from the loop bench, and the phase margin at each pump trim printed by the
       model bench. With the pump's legs at half width the margin with R and C 10% off is 50.0,
       55.5 and 54.7 degrees at the reset trim at slow, typical and fast in the CI run of commit
       5d0a94b.
   * - R8
     - moderate
     - Calibration hold during a search freezes a trial code.
     - Hold takes effect at the end of a running search.
     - Logic bench case r8_hold_during_search.
   * - R9
     - moderate
     - A 256-cycle lock window makes lock time exceed 100 us.
     - Lock qualified on exact counts over 64 cycles, loss of lock on a running count.
     - lock_time from the model bench, and the logic bench's lock cases.

Second review
-------------

These cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - The code is calibrated in band b, the final band step moves to b+1 (6% in frequency, about
       86 mV of control), and the code is kept. The change of sensitivity with band and control is not
       in the residual budget.
     - After the final band re-acquires, a one-step recalibration runs before lock is asserted. The
       supply bench follows the same order of band and code.
     - Logic bench case s1_recal_before_lock, and the supply bench, which runs the same order.
   * - S2
     - serious
     - A trial leg in the trial's own sign tests each trial half a step high, so the search ends 0.5 to
       1.5 steps short (7 where 8.4 is needed), a residual of 0.14 against 0.05.
     - The half-weight leg acts against the sign of the trial, so the search tests code minus half a
       step and ends on the nearest code.
     - The crossed trial leg in the ring, and the search on transistors in the supply bench.
   * - S3
     - serious
     - A steady frequency error below 1/16 never gives a count difference of two in a 16-cycle window,
       so lock stays asserted while the loop slips.
     - A running difference of fb and ref counts is kept from the moment of lock, and lock drops at a
       magnitude of two.
     - Logic bench cases s3_small_error_fast and s3_small_error_slow.
   * - S4
     - serious
     - Away from nominal supply a calibrated code moves the free-running frequency by up to 10.5%, so
       the final band step can take a band with too little control range left, and the model's
       frequency has no code term.
     - The model's free-running frequency carries the code at each corner's supply. The final band
       step keeps counting until two bands bracket the target.
     - The model's code term, and logic bench case s4_bracketing.
   * - S5
     - serious
     - A legal write of N changes P but starts no band search, so a move from 16 to 24 leaves the
       loop unlocked.
     - Every accepted change of N clears lock and restarts from the band search, also during a
       search.
     - Logic bench case s5_n_change.

Review of the first transistor loop
-----------------------------------

These cases were found by running the first loop on transistors as it landed, on the first-cut
blocks of commit 549e5b7. Each figure comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - serious
     - The loop bench preset the PFD's dynamic nodes with .ic, because the PFD had no defined state
       from power-up.
     - The PFD's reset is forced while pd or vforce is asserted, so it starts idle.
     - The PFD testbench ramps the supply from 0 V with no .ic and shows up and dn at 2 mV or less
       before the first edge at three corners. The loop bench presets no PFD node.
   * - L2
     - serious
     - The 1.6 us whole-loop run cost 25 to 39 CPU-minutes a corner, and its error was still
       drifting at its end.
     - Two-run loop bench: a settling run with PFD, pump, filter and bias on transistors and a
       phase-domain ring and divider fitted at the corner, then ten reference cycles of the whole
       transistor loop from lock with a 1 ns step.
     - lock_typ, lock_corners, power and model_agreement from the loop bench at every corner. The
       two faults that the first CI run of this form showed are rows F1 and F2 below.
   * - L3
     - serious
     - ``make sim`` on a clean clone stopped on an unmeasured row before its plot, and the plot needed
       matplotlib, which nothing installed.
     - The Makefile builds one venv with what the commands use, for the README and for CI, and
       ``make sim`` draws its plot whenever the bench wrote its per-edge log.
     - ``make sim`` and ``make pytest`` in a clean clone with an empty HOME, and ``.ci/run``.
   * - L4
     - serious
     - The fastest band reached 545 MHz at ss, 1.14 V, -40 C, and the slowest band 391 MHz at ff,
       1.26 V, 125 C, bcs.
     - The ring's fixed tail part is a threshold over a resistor, so the range widens at both ends.
     - range_low, range_high and band_overlap at every corner and both temperature ends. The
       crossings are run by ``make crossings`` (the crossings guide), where the lowest frequency is
       383.06 MHz at fast process, 1.14 V and 125 C.
   * - L5
     - serious
     - The falling side of the compensation could not reach the raw sensitivity at slow, moved the
       frequency by up to 33% at fast, and the header step's sensitivity exceeded the vdd step's.
     - Compensation legs of degenerated pairs against a null sampled from vddr and held, balanced at
       the null whatever the code.
     - The supply bench and sensitivity_400 and sensitivity_600, and the ring's transient sensitivity
       probe (ring guide). The redrawn branch drives its switches from vddr, drops nothing across its
       degeneration at the null and settles its null within the pulse. With stronger legs the
       calibration ends without cal_fail at every corner (supply bench in the CI run of commit
       5d0a94b), but the code spans about 0.89 to 1.28 each way against 1.5 (ring probe on commit
       14d8822). Both the span and the header step's agreement (row F4) stay pending as budgets.
   * - L6
     - moderate
     - Duty after the buffers reached 52.74% over 20 mismatch samples, because each buffer sensed one
       node against a fixed trip point.
     - Each buffer senses the crossing of its node pair, with its sense stage on vddr. One pair
       buffer serves phases k and k + 4 (row F3).
     - phase_spacing, duty_low and duty_high from the phases bench, 20 mismatch samples at typical.
       The same bench without mismatch at slow and fast is not part of CI.
   * - L7
     - moderate
     - The ring benches sank the bias outputs for the pump and comparator into 0 V sources.
     - The ring benches load them with copies of the pump's and comparator's input mirrors.
     - Every bench built on the ring testbench deck (tuning, supply, phases, model, loop).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - serious
     - A balance that follows vdd or vddr nulls the wrong quantity, and separate transients at two
       supplies hide it.
     - The legs' null is sampled from vddr on null_sample and held. Sensitivity is measured by vdd
       steps within one run.
     - The supply bench, which steps vdd within one run after the search. The header step and the vdd
       step differ by 0.033 at the slow corner's 600 MHz end code (supply bench on commit 14d8822,
       row F4).
   * - V2
     - serious
     - The 400 MHz lock point sat 2.6% above the slowest band's bottom, and a 3% code move pushed
       vctrl out of its window.
     - At code 0 the ring reaches 385 MHz or less and 680 MHz or more at every corner, temperature
       end and crossing.
     - The tuning bench prints both ends at every corner and both temperature ends; the ramp rows run
       from the worst lock point of a band.
   * - V3
     - serious
     - Requiring N ring cycles in every reference period fails a correct loop that is correcting a
       step.
     - The count is taken per fb period.
     - The loop bench's ten-cycle transistor run prints the ring cycles of each fb period and fails
       unless each is exactly N.
   * - V4
     - serious
     - A settling test on the change over ten cycles stops on the undershoot.
     - The settling run lasts at least 2 us and until the spread over the last ten cycles is under
       2 ps.
     - The loop bench's settling run, and a unit test of the settling rule against an undershoot.
   * - V5
     - serious
     - With the PFD live between pd release and band search, vctrl ramps during the power-up count.
     - vforce is asserted from pd release through the band search and in bypass, and holds the PFD
       idle.
     - Logic bench cases v5_power_up and r4_v5_dead_ring, and the PFD testbench's hold under vforce
       with both inputs high.

Found while building
--------------------

These cases were found by the benches of the revised plan as they were built. Each figure comes from
the schematic, and each row names the run that found it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - serious
     - The divider had no reset, so its state after power-down was left to chance. At the fast corner
       the loop bench's first fb period held 8 ring cycles in place of 24 (CI run of commit
       04edd04).
     - The divider resets itself while vddr is low, so fb first rises on the seventh ring cycle after
       the pd release and then every N.
     - The divider testbench's reset case, and the loop bench's count of ring cycles in every fb
       period at every corner.
   * - F2
     - serious
     - The loop model took the pump's DC current for every pulse and corrected 485 ps of a 1 ns step
       in the first cycle where the transistors corrected 276 ps at the slow corner (loop bench in the
       CI run of commit 04edd04).
     - The loop bench measures the charge of single pulses, and the model scales a pulse that runs
       alone by it.
     - model_agreement at every corner, and the unit tests of the pulse measurement.
   * - F3
     - moderate
     - The phase spacing reached 4.20 degrees in one of 20 mismatch samples, against 4 (phases bench
       in the CI run of commit 04edd04).
     - One pair buffer senses each node pair once and serves phases k and k + 4, with twice the
       sense area at the same ring load and longer pull-up devices.
     - phase_spacing from the phases bench, 20 mismatch samples at typical.
   * - F4
     - serious
     - The ring's frequency follows its tail less at the lower supply of a one-sided 55 mV header
       step, so the header step read 0.080 above a vdd step at code 0 and 0.173 above it at code -15
       (slow corner, transient probe on the ring of commit 447024b).
     - A tenth of the held null's capacitance goes to vdd, so a vdd step reaches the pairs at 0.82 of
       a header step, which cancels the ring's own excess of about 0.22 of the raw sensitivity at
       every corner.
     - The ring's transient sensitivity probe and the supply bench. The difference is 0.033 at the
       slow corner's 600 MHz end code against 0.03 (supply bench on commit 14d8822), so the budget
       stays pending.
   * - F5
     - serious
     - The comparator's three stages took their load gates from one diode node, which fed the last
       stage back to the first. The gain at the decision was about 1500 and the noise 288 to 392 uV
       rms against 200 (comparator noise bench on the comparator before commit 19df28b).
     - Each stage's loads have their own RC filter from the diode.
     - The comparator noise bench, a row of the project's configuration at every corner and both
       temperature ends.
   * - F6
     - moderate
     - The bias cell's supply sensitivity was 0.018 at the fast process and 125 C, and 0.011 at
       typical and 125 C, against 0.01 (bias testbench on the cell before commit 47fba4a), because
       the regulating device's feed was not cascoded and the start-up pull-downs leaked with vdd when
       hot.
     - A cascode on the feed, and the pull-downs' sources on the resistor.
     - The bias testbench, rows of the project's configuration at every corner and both temperature
       ends.
   * - F7
     - open
     - The ring's bias current follows vdd with 0.35 to 0.56 of a 10 MHz tone (bias supply response
       bench on commit ab52ae8).
     - Not fixed. Its share of the ring's supply sensitivity at 10 MHz is not measured.
     - The bias supply response bench (AC run, not in the configuration), and the supply bench's
       10 MHz case, which includes it (row C1). Pending as a bench find.
   * - F8
     - moderate
     - The supply bench's 10 MHz tone was written into vdd's PWL as one command of 2.7 kB, which
       ngspice cut after about 1020 characters, so vdd followed the tone for 42 ns and then held. The
       fit gave S at 10 MHz of -0.79 where the whole tone gives -0.15 (supply bench at the typical
       corner before commit 5a3ba4b), and the CI run of commit b25f273 stopped with an ngspice error.
     - The tone comes from a sine source in series with vdd. The bench fails any command longer than
       ngspice keeps, and a tone fit whose supply leaves the sine.
     - Unit tests of the command length and of the tone fit, and the supply bench at every corner.
   * - F9
     - moderate
     - The held null of the compensation legs moves by 1.9 mV when the code steps from 0 to -13,
       through the pairs' gate capacitance, so a null sampled at the code differs from one sampled at
       code 0 (supply bench's deck at the slow corner and 400 MHz, commit 47fba4a).
     - Not fixed in the ring. The logic's recalibration samples the null again at the code, and the
       supply bench acquires the target again before its final S.
     - The supply bench's recalibration margins at every corner. Pending as a find.
   * - F10
     - serious
     - The loop locked with the reference 70 ps (typical) to 96 ps (slow) behind fb, against the
       specification's 100 ps (loop bench in the CI run of commit b25f273). The detector drove the
       pump's down switch through a pass gate whose slow edges near the rail turned it on about 15 ps
       later and off about 70 ps earlier than the up switch, so the offset was a timing difference and
       did not move with the pump current.
     - Both detector outputs are driven by inverters.
     - lock_typ and lock_corners from the loop bench's settling run (1.47 to 5.24 ps in the CI run of
       commit 5d0a94b), and the lock offset that the run prints.
   * - F11
     - serious
     - Each detector half followed its input, so fb, the divider's one-ring-cycle pulse, leading by
       more than its pulse pumped up, and the loop ran away (detector charge bench).
     - Each half holds its output until the reset.
     - pfd_charge_sign, lock_acquire, lock_time.
   * - F12
     - minor
     - Comparator decisions held only at the testbench's 40 ns latch. At the logic's 2.56 us
       step_wait a 0.5 mV rise read as a fall (typical, slow, fast).
     - None. The header step moves vctrl by tens of mV.
     - Pending as budget_comparator_offset.


Review of the calibrated loop
-----------------------------

The loop with its calibration, logic and model was run as it stood at the CI run of commit 5d0a94b:
``make sim`` in a clean clone with an empty HOME, the supply bench at 500 MHz at three corners, a
transistor transient of the ring under a 10 MHz supply tone at the calibrated code, short simulations
of the ring and the comparator, and the logic driven around the model through resets, refused writes,
bypass, changes of N and hold. The ring and comparator figures come from the schematic, the C2 figures
from the model against the schematic, and C4 to C8 from the logic around the model.

.. Logic bench case names of rows C4 to C8

.. |c4_case| replace:: c4_fb_aligned_jitter
.. |c5_case| replace:: c5_ring_stops_after_lock
.. |c6_case| replace:: c6_band_override_retry
.. |c7_case| replace:: c7_hold_before_calibration
.. |c8_case| replace:: c8_forced_pfd_idle

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - Under 20 mV pp at 10 MHz on vdd, the ring with its real loads at the slow corner, 600 MHz,
       band 0 and code -15 gave 46.6 ps pp of time interval error open loop, with S at 10 MHz of
       -0.004 + 0.164j. At 400 MHz it was worse: 52.5 ps and a magnitude of 0.188 at slow (band 9,
       code -12), 44.2 ps and 0.175 at fast (band 15, code -2). The branch itself lags only about
       4 degrees. Most of the quadrature (55 to 70%) is the raw path, because the threshold
       reference is fed from the tail through xmt3 and pbias carries the large drains of xmt2 and
       xmv, so the tail's bias follows vddr about 1 ns late. The loop passes 10 MHz with a gain of
       1.03 to 1.07, which puts the slow corner at 48 to 56 ps against 50.
     - Make the threshold reference's loop fast, take the large drains off pbias, and make the
       tail's bias answer vddr and the branch's current as fast as the stages answer vddr. The target
       is a magnitude of S at 10 MHz of 0.08 or less at the calibrated code at every corner.
     - The supply bench's 10 MHz case measures S at 10 MHz (magnitude, real and imaginary parts) at
       every corner. The repair in the ring is later work, taken up once the specification is built,
       so jitter_deterministic stays pending until then.
   * - C2
     - serious
     - The model fitted one lag to the compensation from a single tone run (code -8, 42 C) and took
       the raw path as instantaneous, so the raw path's quadrature landed on the branch: 4.6 ns
       fitted against about 1 ns on transistors, and 3.6 ns when fitted at code -15. The model gave
       67.7 ps at slow and 600 MHz against 46.6 ps on transistors, 54.1 against 52.5 at slow and
       400 MHz, 36.6 against 39.7 at typical and 600 MHz, and 13.3 against 44.2 at fast and 400 MHz,
       wrong in both directions.
     - The supply term holds the raw path's and the branch's complex responses at 10 MHz apart, each
       fitted from the corner's own tone runs at code 0 and at the calibrated code, at the corner's
       temperature.
     - The model bench prints ``dj_transistor_pp_ps``, the open-loop figure of its own transistor
       tone run at the same code, beside ``dj_pp_ps``. The project row
       budget_model_supply_agreement holds their difference (``dj_model_error_pct``) to 20% at
       every corner.
   * - C3
     - serious
     - The comparator's first device has its source on vdd and its gate on the floating sampled
       node, so a vdd move after auto-zero reads as input. az falls on the edge where cal_step
       switches a sink of several mA, so 0.3 ohm of supply resistance gives about 1 mV of offset with
       one sign at every decision, the whole offset budget. At slow and 125 C, -0.5 mV with vdd
       falling 1 mV 5 ns after az read as a rise, and +0.5 mV with vdd rising 1 mV as a fall. Every
       bench fed vdd from an ideal source.
     - Hold the current that vdd delivers constant through the step, or refer the comparator's input
       stage to vss or make it differential. The benches that decide feed vdd through a package
       resistance.
     - The comparator bench (``comparator``) and the supply bench, each with 1 ohm in series with
       vdd, and the project row budget_comparator_decisions.
   * - C4
     - moderate
     - Acquisition needed exactly 64 counts in a window. With fb edges on ref edges and 5 ps of
       jitter, 400 windows read 63, 64 and 65 (102, 196 and 102 times), two of five acquisitions
       missed, and eight misses in a row restarted the band search, which put lock past 100 us.
     - The reference domain samples the Gray count on ref's falling edge, half a period away from
       the locked fb edges, so a locked count is exact and acquisition still asks for exactly 64.
       Accepting 63 to 65 would also pass a loop still 1.5% off frequency.
     - Logic bench case |c4_case|.
   * - C5
     - moderate
     - A ring that stops after lock was never reported. The band search restarted after every eight
       misses without limit (16 searches in 600 us with busy high), and ring_fail came only from the
       power-up tries.
     - Restarts since the last lock are counted, and ring_fail is set at the power-up tries' limit.
     - Logic bench case |c5_case|.
   * - C6
     - minor
     - With the band overridden, a retry after eight misses still ran the band search, eight times
       with vforce high and the band never moving.
     - A retry takes the same path as a first start, which skips an overridden search.
     - Logic bench case |c6_case|.
   * - C7
     - minor
     - Calibration hold set before the first lock left code 0 and cal_done low, and clearing the
       hold started nothing, while the logic guide said that the calibration waits for the hold.
     - Clearing the hold starts the skipped calibration, and the logic guide says so. A skipped
       recalibration is not rerun, and the guide tells you to write recalibrate for it.
     - Logic bench case |c7_case|.
   * - C8
     - moderate
     - In the model, when vforce rose on a ref edge, the detector's delayed set of up landed after
       vforce had cleared it, and up stayed high through the forced interval (70 cycles of a plain
       N = 16 start, all of a 20 us bypass). The logic bench checked the idle detector only up to
       the first band search.
     - The model's detector is held idle by vforce at every update, and the bench checks it through
       every forced interval.
     - Logic bench case |c8_case|.
   * - C9
     - moderate
     - The stock flow's default front end rejects ``return`` inside functions (biar_cal_test,
       biar_count_sync and biar_sequencer).
     - SYNTH_HDL_FRONTEND = slang in the flow's configuration, or functions without ``return``.
     - The flow bench, which is not built yet.
   * - C10
     - moderate
     - The README's tuning plot, captioned typical, was the slow corner, because the plot script
       took the first two run folders in sorted order. The deterministic jitter stood as 67.7 ps in
       the README, 74.4 ps in the pending list, 87.1 ps in this review and 81.2 ps in the model
       guide. The lock time's corner differed between the README and a failure note, the bias and
       comparator guides said that their benches were not in the configuration, the supply guide
       said that the environment sets the bench's job count, which the configuration fixes, and the
       supply guide's results and a temperature in the ring guide came from older runs.
     - Each plot takes its corner by name, names the corner, the temperatures and the run folder in
       its title, and fails when the corner or one of its temperature ends has no run. Every figure
       in the documents names the run that made it, and a table from an older run is replaced or
       removed, or kept with its run and commit as the record of a failure.
     - ``make plots`` with the corner chosen by name (``PLOT_CORNER``, typical), with unit tests of
       both plot scripts, and the documents read against the last CI run.
   * - C11
     - serious
     - The CI run of commit 5d0a94b took 86 min 45 s on 8 cores, and a clean-clone run 77 min 12 s,
       with 330 CPU-minutes of runs by the benches' own figures (supply 96, model 74, loop 68, tuning
       65, phases 23). Runs start in the order of the limits file's rows, so the loop bench at slow
       and fast started last and ran alone for the last 15 minutes. On 2 cores the same work takes
       about 165 minutes, past CI's 120-minute limit, before the drawn ring, the flow, the pump bench
       and the noise budget add to it.
     - The limits file lists the longest benches' rows first. Each bench meets its CPU budget
       (supply 12, loop and model 15 minutes a corner) by shorter settling windows and by
       characterising only what its rows use.
     - ``.ci/run`` prints its wall time and the CPU sum of every run. The CI run of commit 66b892a
       took 41 min 59 s and 322 CPU-minutes, so the wall time is met and the CPU sum stands on the
       pending list (budget_ci_cpu, budget_bench_cpu) with the model, supply and loop benches over
       their budgets.

Measured in the same review and not a fault: after calibration at 500 MHz the supply bench gave S
of 0.0445 at slow (code -12), 0.0053 at typical (code -6) and 0.0158 at fast (code -3), within the
400 and 600 MHz figures. The logic locked again within 75 us after a reset in the middle of a band
search, a calibration or a recalibration, and within 73 us after bypass or a change of N. It refused
N of 0, 15, 25, 31, 48 and 255 with its flag set and the loop undisturbed.
