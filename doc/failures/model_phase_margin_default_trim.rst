Phase margin at the default pump trim
=====================================

The plan asks for 48 degrees of phase margin with R, C1 and C2 each 10% off, at the reset pump trim
(icp = 1) and every N from 16 to 24. In the CI run of commit b25f273 the model bench gave 41.1 degrees
at typical, 31.5 at slow and 42.8 at fast, with the loop crossing over at 1.6 to 2.7 MHz against the
plan's 1.1 to 1.8 MHz.

Cause
-----

The ring's gain at the lock points is 0.9 to 1.2 of f per volt, above the 0.7 that the filter was
sized for, and the pump gave 51 uA at trim 1 (loop bench on commit 935badf). At the slow corner the
pump gave 64 uA, because the beta multiplier's current goes as 1/(mu R^2) and the slow corner runs
at 125 C, where the mobility is low. With the filter's R 12% high there as well, Icp R was 40% above
typical, and the crossover moved to 2.4 to 2.7 MHz while the filter's zero moved down.

Attempts
--------

The margins below are the worst over N = 16 to 24 at trim 1. Estimates come from
``biar.model_bench.margins()`` on the model bench's parameter files of the earlier cells (slow from
its run before the fix, typical and fast from runs of the same day), with every trim's pump current
scaled. Runs name the bench that made them.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pump
     - slow
     - typ
     - fast
   * - Earlier cells, CI run of b25f273
     - 31.5
     - 41.1
     - 42.8
   * - Estimate, every current times 0.6
     - 46.1
     - 52.4
     - 53.1
   * - Estimate, every current times 0.5
     - 50.2, 1.32 to 1.49 MHz
     - 55.1, 1.17 to 1.25 MHz
     - 54.8, 1.06 to 1.28 MHz
   * - Estimate, current as 1/R, half at typical
     - 55.6, 0.99 to 1.12 MHz
     - 55.1, 1.17 to 1.25 MHz
     - 52.7, 1.28 to 1.56 MHz
   * - Mirror diode doubled, pump bench
     - not run
     - mismatch 3.7%
     - not run
   * - Legs of half width, estimate at the pump bench's 0.45 of the current
     - 52.5, 1.18 to 1.34 MHz
     - 56.4, 1.05 to 1.12 MHz
     - 54.2, 0.95 to 1.15 MHz
   * - Legs of 0.55 width (commit cb947e5), model bench
     - 49.9, 1.33 to 1.51 MHz
     - 55.5, 1.17 to 1.21 MHz
     - 54.7, 1.04 to 1.24 MHz

A pump current that follows 1/R, set by a voltage across the filter's own rppd, would hold Icp R
constant. In the estimate it raises the worst margin from 50.2 to 52.7 degrees and moves the worst
case to the fast corner, where the ring's gain is highest and such a current would be highest too. It
needs a new reference in the pump and was not built, because the smaller change met the limit.

Halving the mirror's diode units doubled the pump's mismatch at typical in the pump bench
(``benches/cp.sp`` run by hand on the pump before commit cb947e5, 1.7% to 3.7% at 0.3 V), because
the replica's error amplifier and the buffer run from the same line, so the legs were made narrower
instead. Legs of half width carried only 0.45 of the earlier current and left the bandwidth under
1.1 MHz at typical and fast. The legs and the replica are now 2.2 um (n) and 4.4 um (p) wide, 0.51
of the earlier current.

Result
------

The reset trim stays at icp = 1. The last row of the table comes from
``signoff sim signoff/biar.toml model --corner CORNER -j 1`` at each corner, with the model fitted to
the schematic in the same run, on commit cb947e5. The same runs kept their other rows (no slip, no
band change, one recalibration in every ramp). With the ring of commit 14d8822, the CI run of commit
5d0a94b gave 50.0, 55.5 and 54.7 degrees at slow, typical and fast, and lock times of 82.3 us at slow,
74.7 us at typical and 74.2 us at fast.

At the fast corner the bandwidth at trim 1 falls to 1.04 MHz at N = 23 (model bench on commit
cb947e5), where the ring's gain is lowest, under the plan's 1.1 MHz. A higher pump current would
raise it, but would cost margin at the slow corner, which sets the current.
