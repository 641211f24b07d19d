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
``BIAR_SUPPLY_JOBS=1`` to run them one after the other on one core. Progress goes to standard error
and the figures go to standard output as ``name = value`` lines. When one frequency fails, the other
still prints its figures and the bench exits non-zero. Each frequency
leaves its deck, the ngspice log (with ngspice's own iteration counts at the end) and its traces
(``trace.npz``) under ``build/signoff/biar.sim.supply/spec/supply/CORNER/supply_400`` and
``supply_600``. A simulation error, a measurement that cannot be made, or a window that does not
settle stops the bench with a non-zero exit and no figures.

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

A calibration takes dozens of decisions, each of which depends on the one before. Starting a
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

RESULTS

Limits of the bench
-------------------

The bench holds vctrl from a source, so it measures the frequency change at fixed control, which
is the quantity that the loop turns into a vctrl change. It does not run the pump, PFD, divider or
comparator, and so it does not see the comparator's offset or noise. Those terms are in the
plan's residual budget and are measured by the comparator's own bench.

The logic's counts over 64 reference cycles are computed from the frequency of a short window rather
than counted, so the bench sees the count that a settled ring would give.

The ring's settling sets the bench's cost. After a code change or a supply step the first-cut ring
settles with a tail of 10 to 20 ns, which sets the 16 to 20 ns waits and the extra supply windows.
The deck holds about 550 device instances and takes about 1.3 s of CPU for each simulated ns.
