Supply bench
============

The supply bench runs the calibration of the compensation code on the ring's transistors, in the
order that the control logic runs it, and then measures the ring's supply sensitivity
S = (df/f)/(dV/V) at the code that the calibration found. It does this at 400 and 600 MHz at every
corner. The specification's limit on the magnitude of S is 0.15, with a stretch goal of 0.08, and the
bench prints the two magnitudes as ``sens_400`` and ``sens_600``.

Every figure on this page comes from the schematic (transistors, estimated wire loads, no layout).

Running it
----------

Run the bench at one corner with::

    signoff sim signoff/biar.toml supply --corner typ

The two frequencies run as two ngspice instances at once, so the bench needs two cores. Set
``BIAR_SUPPLY_JOBS=1`` to run them one after the other on one core, and ``BIAR_SUPPLY_TARGETS=400``
(a list in MHz) to run one frequency alone while you work. Progress goes to standard error and the
figures go to standard output as ``name = value`` lines. Each frequency leaves its deck, the ngspice
log (with ngspice's own iteration counts at the end) and its traces (``trace.npz``) in its own folder
(``supply_400`` and ``supply_600``) under ``build/signoff/biar.sim.supply/spec/supply/CORNER``.

A simulation error, a measurement that cannot be made, or a supply window that does not settle fails
that frequency, which then prints no figures. The other frequency still prints its own, and the bench
exits non-zero.

Testbench
---------

The deck holds the ring with its real loads, taken from the ring bench fragments in
``biar/decks.py``: the bias cell with its consumers' input mirrors, a phase buffer and a divider
buffer on every ring node, and a kit buf_8 with 100 fF of wire on every phase output. vctrl is fed
from a source through 200 ohm, with the loop filter cell on the node and its capacitors preset to
0.55 V. pd comes from a source through a kit buffer, as in the other ring benches, and the other
logic inputs (band, code, trial, cal_step, null_sample) from sources with 50 ps edges. vdd has its
own source and carries the supply steps and the tone, while the bench's own cells stay on an
unstepped rail.

One frequency needs about twenty measurement windows, and each choice of band, control or code
depends on the windows before it. Starting a
transient from power-up for each of them would repeat the power-up every time, so the bench keeps one
transient running for each frequency. It drives ngspice through its shared library, stops the
transient at the end of every window, reads the traces, and changes the sources with ``alter`` before
it resumes. The trial codes are chosen in Python from the traces read so far.

Frequencies are taken from the rising zero crossings of the differential ring node r0p - r0n, so
the phase buffer's delay does not enter them.

Sequence
--------

The steps follow the control logic (see the control logic page), in its order.

================  ==========================================================================
Step              What the bench does
================  ==========================================================================
power-up          pd released at 1 ns, null_sample held for 12 ns after that, ring running
                  from 45 ns
band search       vctrl at 0.55 V (as vforce holds it), SAR on band[3:0] from band 8. A trial
                  bit stays when the count exceeds 64, the count being what the logic's
                  counter would read over 64 reference cycles (fb at f/N), computed from the
                  frequency of a four-cycle window
acquire           vctrl moved by secant steps until the ring is within 0.2% of the target
calibrate         sign decision at code 0 without the trial leg, then code[3:0] from the MSB
                  with the trial leg on. A weight stays while the comparator would read the
                  sign found first. A search that ends on weight 15 tests that code without
                  the trial leg and sets cal_fail if the sign still holds
final band        calibrated code applied and vctrl back at 0.55 V. Adjacent bands are
                  counted until two bracket the target and the nearer is kept (a tie keeps
                  the band counted first)
re-acquire        vctrl moved to the target again in the final band
recalibrate       null_sample pulsed for 12 ns, then the half step above the code is tested
                  and the code moves up one step per decision while the comparator reads a
                  fall, otherwise the half step below is tested and the code moves down while
                  it reads a rise
measure           S by vdd steps at the final code, then the 10 MHz tone (600 MHz only)
================  ==========================================================================

Before the calibration the bench also measures S at code 0 by the same vdd steps (the raw S), and the
frequency at codes +15 and -15 at the same control voltage.

Decisions
---------

In the loop, cal_step lowers vddr while the loop holds the frequency, and the comparator reads
whether vctrl rose. vctrl rises exactly when the frequency at fixed control falls, so each decision
is taken from the sign of the frequency change that cal_step gives at fixed vctrl. For every decision
the code is set and left to settle for 20 ns, the frequency is measured over four cycles, cal_step
is asserted, and after 16 ns the frequency is measured again over four cycles. The decision's margin is
the sensitivity to vddr that the header step shows at the trial code, (df/f)/(dVddr/Vddr). Its sign
is the decision, and its size is how far the trial lies from the null.

Supply sensitivity
------------------

S is always measured by steps of vdd itself within the run, after the code has settled, never by
comparing separate transients. A null that is sampled at power-up, or any other setting that is
made once, would be hidden by two separate transients at two supplies. vdd is held at nominal, then
stepped up by 1%, down to 1% below nominal and back, with 1 ns edges. Each level gets 30 ns to settle
and a window of twelve cycles. The drift between the two nominal windows (the filter's slow node) is
taken as linear and removed. S is computed from the whole stepped windows, and again from their
first halves and from their second halves. When the two halves give values of S more than 0.02
apart, the ring is still moving, and the four steps are repeated once with waits and windows twice
as long. The bench fails if the halves still disagree. Both halves are printed, so you
can see how far the ring's slow tail still moves the result.

The tone case runs at 600 MHz at the final code: a 20 mV peak-to-peak, 10 MHz sine on vdd for 125 ns,
of which the last 100 ns are fitted. The edge times are fitted with an even clock, a cubic drift
and the tone, and the supply trace with its mean and the tone. Their ratio gives S at 10 MHz and the
lag of the frequency behind the supply.

Figures
-------

Each figure below is printed for 400 and 600 MHz (suffix ``_400`` or ``_600``).

=========================  ===================================================================
Figure                     Meaning
=========================  ===================================================================
sens                       magnitude of S at the final code (judged)
sens_signed                S at the final code
sens_first_half,           S from the first and from the second halves of the stepped windows
sens_second_half
sens_raw                   S at code 0, in the band of the band search
code, band                 final code (signed steps) and final band
cal_fail                   1 when an end code still needed to move at the end of the
                           recalibration
margin_N                   vddr sensitivity at the N-th calibration decision (the first is the
                           sign decision at code 0)
recal_margin_N             the same for each decision of the one-step recalibration
header_step_mv             mean vddr step under cal_step over all decisions
fullscale_up_pct,          frequency change at code +15 and -15 against code 0, at fixed vctrl
fullscale_down_pct
vctrl, freq_error_pct      control voltage of the final measurement, and the frequency's error
                           against the target there
sens_10mhz, lag_10mhz_deg  S at 10 MHz (with the sign of its in-phase part) and its lag, 600 MHz
lag_10mhz_ns               the same lag in ns
cpu_s                      CPU seconds of both frequencies
=========================  ===================================================================

Results
-------

The runs below used the ring as committed with the new ports (the first-cut compensation branch).
Each ran through ``signoff sim`` with a scratch copy of the configuration that allows the bench 100
minutes, because a corner takes longer than the 30 minutes that the project's configuration gives it
(see Cost below). The bench has not yet been run at the typical corner in its final form: earlier
typical runs held band[3] low by a bench fault (the sources started at 0 V whatever their first
level), so their bands and figures are not reported.

Slow corner (ss, 1.14 V, 125 C, wcs passives), 600 MHz:

==========================  =====================================================================
Step                        Result
==========================  =====================================================================
band search                 band 0 (586 MHz at 0.55 V, the fastest band is still below 600 MHz)
acquire                     vctrl 0.587 V
raw S at code 0             +0.513 (halves +0.521 and +0.507)
full-scale code             code +15 moves the frequency by -9.3%, code -15 by +19.8%
calibration                 header-step S at the trials: +0.499 (code 0), +0.555, +0.579, +0.596,
                            +0.610, then +0.581 at code -15 without the trial leg, so the search
                            ends in cal_fail at code -15
final band                  band 3 (bands 0 to 4 counted 75, 71, 68, 65 and 62)
recalibration               +0.437 and +0.442 at code -15, cal_fail kept
S at code -15               +0.289 from 12-cycle windows (halves +0.316, +0.265), then +0.194
                            from 24-cycle windows (halves +0.208, +0.182)
==========================  =====================================================================

The falling legs of the first-cut branch raise S at this corner instead of lowering it, and they
raise the frequency by 20%, so the search runs to the end code and fails, as the plan expects of
this ring. The header step reaches 63 mV at code -15, above the 45 to 60 mV of the plan. The ring was
still settling after 60 ns at every supply level (S moved from +0.289 to +0.194 when the waits
doubled), so the bench printed no sensitivity for 600 MHz and failed.

Slow corner, 400 MHz (run on its own, ``BIAR_SUPPLY_TARGETS=400``):

==========================  =====================================================================
Step                        Result
==========================  =====================================================================
band search                 band 9 (407 MHz at 0.55 V), acquired at vctrl 0.532 V
raw S at code 0             +0.615 (halves +0.615 and +0.614)
full-scale code             code +15 moves the frequency by -0.8%, code -15 by -2.7%
calibration                 header-step S at the trials: +0.652 (code 0), +0.289, +0.141, +0.082,
                            +0.058, then +0.021 at code -15 without the trial leg, so the search
                            ends in cal_fail at code -15
final band                  band 9 (band 8 counted 65 and band 9 63, a tie kept band 9)
recalibration               +0.217 and +0.186 at code -15, cal_fail kept
S at code -15               -0.032 (halves -0.030 and -0.034), ``sens_400 = 0.0324``
other figures               header step 54.0 mV, frequency 1.2% above the target at the final
                            measurement, 1332 s of CPU
==========================  =====================================================================

At code -15 the header step still shows S = +0.19 while the vdd steps give -0.03. The search nulls
the header step, which in this ring sees the compensation legs far more than a vdd step does, so a
vdd sensitivity inside the limit here comes with cal_fail and is not a sign that the calibration
worked.

Fast corner (ff, 1.26 V, -40 C, bcs passives), 600 MHz:

==========================  =====================================================================
Step                        Result
==========================  =====================================================================
band search                 band 3 (620 MHz at 0.55 V), acquired at vctrl 0.519 V
raw S at code 0             +0.308 from 12-cycle windows (halves +0.329, +0.288), then +0.261
                            from 24-cycle windows (halves +0.268, +0.254)
full-scale code             code +15 moves the frequency by +18.9%, code -15 by -29.1%
calibration                 header-step S at the trials: +0.244 (code 0), -0.449, -0.127,
                            +0.163, +0.067, so the search ends at code -3
final band                  band 2 (it counted exactly 64 after band 3 counted 61)
recalibration               +0.056 half a step above and -0.047 half a step below, code -3 kept
S at code -3                -0.045 from 12-cycle windows (halves -0.015 and -0.071, not
                            settled), then -0.135 from 24-cycle windows (halves -0.129 and
                            -0.141), so ``sens_600 = 0.135``
10 MHz case                 S = 0.62 in size, opposite in sign to the supply's in-phase part, with
                            a lag of 81 degrees (22 ns), against 0.135 at DC
other figures               header step 57.5 mV, 4393 s of CPU for 1968 ns simulated
==========================  =====================================================================

At code -3 the header step shows S near +0.005 (between +0.056 and -0.047) while the vdd steps give
-0.135, the same disagreement between the two steps as at the slow corner. At 10 MHz the branch no
longer cancels the raw sensitivity, because it follows vddr with the ring's 10 to 20 ns tail. The 400 MHz half of the
fast corner has not been run, because the first fast run ran both
frequencies in one process, which the shared library does not allow, and time ran out before it
could be repeated.

Limits of the bench
-------------------

The bench holds vctrl from a source, so it measures the frequency change at fixed control, which
is the quantity that the loop turns into a vctrl change. It does not run the pump, PFD, divider or
comparator, and so it does not see the comparator's offset or noise. Those terms are in the
plan's residual budget and are measured by the comparator's own bench.

The logic's counts over 64 reference cycles are computed from the frequency of a short window rather
than counted, so the bench sees the count that a settled ring would give.

Cost
----

The deck holds about 500 device instances. At 50 steps a cycle it takes about 1.3 s of CPU for each
simulated ns, nine tenths of it in loading the device models. An 80 ns piece took 2812 accepted and
838 rejected time steps with 4.2 iterations each. One frequency simulates about 1.1 to 1.3 us, so a
corner takes 45 to 55 CPU-minutes and, with the two frequencies in parallel on a loaded machine, 30
to 45 minutes. This is four times the plan's 12 CPU-minutes. The ring's settling sets most of it:
after a code change or a supply step the first-cut ring settles with a tail of 10 to 20 ns, so every
decision waits 36 ns and every supply level 30 ns or more. The project's configuration gives the
bench 30 minutes, which a corner does not fit.
