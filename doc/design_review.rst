Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through the requirements and the plan. The table keeps each failing case, the fix taken into the plan,
and the test or run that covers it now. Where that test is not built yet, the row says so, and the
part stands on the pending list in ``signoff/pending``.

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
     - The supply bench's 10 MHz case and the model's jitter_deterministic, fitted with the lag that
       the model bench measures. Both miss: at the fast corner the supply bench measured S of 0.62 at
       10 MHz lagging by 22 ns, against 0.135 at DC, and the model gives 110.9 ps at typical and
       81.2 ps at slow. Pending.
   * - R4
     - serious
     - From rest all eight ring nodes rise together, the common-mode latch wins, the ring stays dead,
       and calibration ends in cal_fail with no cause.
     - Stage 1 held differentially in power-down, latch gain 0.2 or more, first count checked with
       three power-up tries, then ring_fail.
     - The tuning bench starts the ring from power-down with no initial condition, at every corner
       and both temperature ends and at two crossings, and fails if it does not oscillate. Logic
       bench cases r4_v5_dead_ring and r4_second_try.
   * - R5
     - serious
     - At the fast corner the residual sensitivity after calibration reaches 0.166 to 0.184 against
       0.15.
     - Half-weight trial leg for the nearest code, regulated header step of 45 to 60 mV, bias
       sensitivity 0.01 or less, comparator noise 0.2 mV rms or less.
     - sensitivity_400 and sensitivity_600 from the supply bench, which runs the search on
       transistors and prints the header step at each corner. Pending: the search ends in cal_fail
       at the slow corner, and the bench exceeds its time in CI. The comparator offset over mismatch
       is not run yet.
   * - R6
     - serious
     - At the implied CPU cost per device and step, CI would take 119 minutes on two cores.
     - One transient per band, the loop bench characterises only its own band, cost measured first,
       two-run form kept as the fallback.
     - The loop bench prints the measured CPU cost per device and step, which the README records.
       ``.ci/run`` prints its own run time.
   * - R7
     - moderate
     - With C1 = 40 pF and C2 = 4 pF the phase margin falls to 39.5 degrees at high oscillator gain.
     - C1 = 60 pF, C2 = 2.5 pF, pump trim holding Icp Kv within 25% of nominal.
     - model_agreement from the loop bench, and the phase margin at each pump trim printed by the
       model bench. The margin with R and C 10% off is 47 degrees at the reset trim at typical and
       31 degrees at slow, so it stands on the pending list.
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
