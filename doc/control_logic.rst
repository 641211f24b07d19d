Control logic
=============

The control logic is not built yet. This page holds the behaviour that it must have, so that the
logic, its self-checking testbench and the loop model are written against one description.

The logic runs on the 25 MHz reference. The feedback clock fb is counted by a Gray counter in its own
domain, and the reference domain samples every bit of that counter through a two-flop synchroniser.
Counts are exact to one edge.

Start-up sequence
-----------------

======================  ==========================================================================
Step                    Action
======================  ==========================================================================
reset                   pd asserted, header off, stage 1 held, codes at their defaults
power-up                header on, stage 1 released; the first count must fall in a plausible
                        window, or power-up repeats (three tries, then ring_fail)
band search             vforce holds vctrl at 0.55 V; SAR on band[3:0] from fb counted against
                        64 reference cycles
acquire                 vforce released, the loop locks
calibrate               per bit: settle, auto-zero on vbuf, assert cal_step, settle, latch the sign
                        of the vctrl change
final band              calibrated code applied, vforce on; adjacent bands are counted until two
                        bracket the target, and the nearer is taken
re-acquire              vforce released, the loop locks again
recalibrate             one-step recalibration at the final band and control point
lock                    fb and ref counts agree exactly over 64 cycles
======================  ==========================================================================

Rules
-----

* The half-weight trial leg acts against the sign of the trial, so each trial code is tested at the code
  minus half a step and the search ends on the nearest code. The ring's trial leg is built this way.
* After the final band step the code is recalibrated by one-step decisions before lock is asserted,
  because the sensitivity depends on band and control point. The supply testbench follows the same
  order of band and code as the logic.
* The final band step keeps counting adjacent bands until two really bracket the target. Away from
  nominal supply a calibrated code can move the free-running frequency by several percent, so the
  nearer band is only known once it is bracketed. Its time is budgeted in the lock time.
* Loss of lock is a running difference of fb and ref counts, kept from the moment lock is asserted and
  never cleared by a window. Lock drops when its magnitude reaches two. A 16-cycle window alone would
  hide any steady error below 1/16 of the frequency.
* Every accepted write of N clears lock and restarts the sequence from the band search with the new
  P, also while a search is running. A value outside 16 to 24 is refused and flagged.
* Calibration hold takes effect at the end of a running search, never on a trial code.
* Recalibration while locked starts from the present code and moves it one step per decision.
* When the search ends at an end code with the sign unchanged, cal_fail is set, the end code is kept
  and the loop stays locked.
* Bypass turns the ring off and routes the reference to every phase output. Leaving bypass or
  power-down runs the whole start-up again.
