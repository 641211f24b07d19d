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

    BIAR_SUPPLY_JOBS=2 signoff sim signoff/biar.toml supply --corner typ

Each frequency runs in its own ngspice instance, because ngspice's shared library holds one circuit.
``BIAR_SUPPLY_JOBS`` sets how many run at once. With 2 the bench needs two cores and takes as long
as the 600 MHz run, and with 1 they run one after the other on one core. Set
``BIAR_SUPPLY_TARGETS=400`` (a list in MHz) to run one frequency alone while you work.

Progress goes to standard error and the figures go to standard output as ``name = value`` lines. At
the end of each frequency the log lists the simulated time and the CPU time of every step, and the
settling time that each kind of window needed. Each frequency leaves its deck, the ngspice log (with
ngspice's own iteration counts at the end) and its traces (``trace.npz``) in its own folder
(``supply_400`` and ``supply_600``) under ``build/signoff/biar.sim.supply/spec/supply/CORNER``.

A simulation error, a measurement that cannot be made, or a window that does not settle fails that
frequency, which then prints no figures. The other frequency still prints its own, and the bench
exits non-zero.

Testbench
---------

The deck holds the ring with its real loads, taken from the ring bench fragments in
``biar/decks.py``: the bias cell with its consumers' input mirrors, a phase buffer on every node pair and a
divider buffer on every ring node, and a kit buf_8 with 100 fF of wire on every phase output. vctrl is fed
from a source through 200 ohm, with the loop filter cell on the node and its capacitors preset to
0.55 V. pd comes from a source through a kit buffer, as in the other ring benches, and the other
logic inputs (band, code, trial, cal_step, null_sample) from sources with 50 ps edges. vdd has its
own source, which carries the supply steps, and a sine source in series, which carries the tone. The
bench's own cells stay on an unstepped rail.

One frequency needs about thirty measurement windows, and each choice of band, control or code
depends on the windows before it. Starting a transient from power-up for each of them would repeat
the power-up every time, so the bench keeps one transient running for each frequency. It drives
ngspice through its shared library, stops the transient at the end of every window, reads the
traces, and changes the sources with ``alter`` before it resumes. The trial codes are chosen in
Python from the traces read so far.

Frequencies are taken from the rising zero crossings of the differential ring node r0p - r0n, so
the phase buffer's delay does not enter them. Each crossing is interpolated linearly between time
points. In a run that holds each setting for 60 ns (the settling study below) the period scatters by
5e-5 from cycle to cycle, and neighbouring periods are anticorrelated, so the scatter is in the
interpolated edge times and a window of n cycles resolves the frequency to about 5e-5/n. In the
bench runs, with a stop every few ns, the scatter is two to three times larger (1.3e-4 to 1.9e-4
at every corner).

Settling windows
----------------

Apart from the null_sample pulses, the bench does not wait a fixed time for the ring. After every
change it waits a shortest time, then takes the last few cycles of the ring as a window and
compares the frequency of the first half of the window with that of the second half. While they
differ by more than the window's tolerance, the ring is still moving, and the transient runs on by
half a window and the test is repeated on the latest cycles. The wait that this took is the ring's
settling after that change, and the log gives its range for each kind of change. A ring that has
not settled 100 ns after a change fails the bench.

=============  =========  ======  =========  =================================================
Window         Shortest   Cycles  Tolerance  Used for
               wait
=============  =========  ======  =========  =================================================
band count     2 ns       4       1e-3       the logic's counts during the band searches
control        3 ns       6       6e-5       acquiring the target with vctrl
decision       2 ns       4       2e-4       both windows of a decision, and the full-scale codes
vdd step       15 ns      6       6e-5       every window of an S measurement
=============  =========  ======  =========  =================================================

The tolerances were set about three times above the scatter of the half windows in the settling
study. In the bench runs the scatter is larger, and a window with a fixed tolerance below its own
scatter slides until a lucky draw. The bench therefore widens each window's tolerance to twice the
standard error of its halves' ratio, but never beyond three times the value in the table. The
standard error comes from the edge times of the window itself, from their scatter about a quadratic
in the edge index, so a frequency that still moves steadily across the window does not widen it. A
window that spans a fast move also reads as noisy, which is why the widening has a ceiling. After a vdd step the ring also has a small slow tail that the halves
cannot see. The tail was measured in a 420 ns run of this deck at the typical corner (600 MHz,
band 3, code -5), with each vdd level held for 60 ns. With six-cycle windows, S came out as -0.092
after a 10 ns wait, -0.094 after 15 ns and -0.097 after 30 ns, so the vdd step windows wait at
least 15 ns.

Sequence
--------

The steps follow the control logic (see the control logic page), in its order.

================  ==========================================================================
Step              What the bench does
================  ==========================================================================
power-up          pd released at 1 ns, null_sample held for 40 ns after that
band search       vctrl at 0.55 V (as vforce holds it), SAR on band[3:0] from band 8. A trial
                  bit stays when the count exceeds 64, the count being what the logic's
                  counter would read over 64 reference cycles (fb at f/N), computed from the
                  frequency of a band count window. The chosen band is counted again only
                  if the search never counted it (band 0)
acquire           vctrl moved by secant steps until the ring is within 0.2% of the target
raw S             S at code 0 by vdd steps, starting from the last control window
calibrate         sign decision at code 0 without the trial leg, then code[3:0] from the MSB
                  with the trial leg on. A weight stays while the comparator would read the
                  sign found first. A search that ends on weight 15 tests that code without
                  the trial leg and sets cal_fail if the sign still holds
final band        calibrated code applied and vctrl back at 0.55 V. Adjacent bands are
                  counted until two bracket the target and the nearer is kept (a tie keeps
                  the band counted first)
re-acquire        vctrl moved to the target again in the final band
recalibrate       null_sample pulsed for 40 ns, then the half step above the code is tested
                  and the code moves up one step per decision while the comparator reads a
                  fall, otherwise the half step below is tested and the code moves down while
                  it reads a rise
measure           S by vdd steps at the final code, then the 10 MHz tone (600 MHz only)
================  ==========================================================================

The raw S and the sign decision share windows. The last nominal window of the raw S is at code 0
and fixed vctrl, so it is also the first window of the sign decision. Right after the sign decision
the bench sets codes +15 and -15 and compares their frequencies with that same window, which gives
the full-scale moves. The search then goes on with the MSB.

Decisions
---------

In the loop, cal_step lowers vddr while the loop holds the frequency, and the comparator reads
whether vctrl rose. vctrl rises exactly when the frequency at fixed control falls, so each decision
is taken from the sign of the frequency change that cal_step gives at fixed vctrl. For every decision
the code is set and a decision window is taken, then cal_step is asserted and a second decision
window is taken. The decision's margin is the sensitivity to vddr that the header step shows at the
trial code, (df/f)/(dVddr/Vddr). Its sign is the decision, and its size is how far the trial lies
from the null.

Supply sensitivity
------------------

S is always measured by steps of vdd itself within the run, after the code has settled, never by
comparing separate transients. A null that is sampled at power-up, or any other setting that is
made once, would be hidden by two separate transients at two supplies. vdd is held at nominal, then
stepped up by 1%, down to 1% below nominal and back, with 1 ns edges, and a vdd step window is taken
at each level. The drift between the two nominal windows (the filter's slow node) is taken as linear
and removed. S is computed from the whole stepped windows, and again from their first halves and
from their second halves. The bench fails when the two halves give values of S more than 0.02 apart.
Both halves are printed, so you can see how far the ring still moves within a window.

The tone case runs at 600 MHz at the final code: a 20 mV peak-to-peak, 10 MHz sine on vdd, of which
one whole cycle (100 ns) is fitted. The sine is started by one short ``alter`` of the series source.
The tone was first written into vdd's own PWL as about a hundred points, and in the CI run of commit
b25f273 the typical corner's 600 MHz run failed right after that 2.7 kB ``alter`` with the ngspice
error ``H: no such variable``. The same run repeated outside CI passed, so the cause is not known, but
the long command was the only unusual step there. With the sine source the typical corner's S at
10 MHz came out -0.15 with a lag of 22.8 ns, where the PWL tone gave -0.79 and 9.4 ns in the repeated
run on the same schematic. That difference is not explained yet. No row of the specification reads
this figure, since the model bench measures the lag that its jitter row uses in its own runs. The fit starts 10 ns after the tone, or after the longest
settling seen at the three vdd steps at the final code if that is longer, so that the start of the
sine has died away. The edge times are fitted with an even clock, a cubic drift and the tone, and
the supply trace with its mean and the tone. Their ratio gives S at 10 MHz and the lag of the
frequency behind the supply.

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
settle_ns                  longest settling of any window in the run
sens_10mhz, lag_10mhz_deg  S at 10 MHz (with the sign of its in-phase part) and its lag, 600 MHz
lag_10mhz_ns               the same lag in ns
cpu_s                      CPU seconds of both frequencies
=========================  ===================================================================

Results
-------

The runs below used the bench in its present form on the ring as it was committed when each run
started. The slow and fast runs used the ring with the strengthened compensation legs, before the
legs' switches were driven from vddr. The typical run used the later ring, with the switches on
vddr, the legs degenerated between their sources, and the pair phase buffer. Each corner ran once
through ``signoff sim`` with ``BIAR_SUPPLY_JOBS=2``, one corner after the other on two cores of a
machine shared with other ngspice runs, and with a scratch copy of the configuration that allows the
bench 100 minutes. The CPU time and simulated time are those of each frequency's own process.

Slow corner (ss, 1.14 V, 125 C, wcs passives), 14.1 minutes from start to end:

=========================  ================  ================
Figure                     400 MHz           600 MHz
=========================  ================  ================
raw S at code 0            +0.613            +0.677
code +15, -15 (frequency)  -0.80%, -2.71%    -1.00%, -2.60%
sign decision margin       +0.663            +0.729
final code                 -15               -15
cal_fail                   1                 1
final band                 9                 0
recalibration margins      +0.213, +0.189    +0.367, +0.342
S at the final code        -0.0302           +0.1335
S from the halves          -0.0295, -0.0309  +0.1353, +0.1318
frequency error            +1.22%            +0.93%
header step                54.0 mV           55.1 mV
longest settling           28.7 ns           17.4 ns
S at 10 MHz, lag           \-                -0.868, 11.9 ns
CPU, simulated time        816 s, 834 ns     838 s, 783 ns
=========================  ================  ================

At both frequencies the search runs to code -15 and ends in cal_fail, because the legs cannot reach
the raw S of +0.61 and +0.68 at 1.14 V (margins at the search's trials: +0.663, +0.290, +0.142,
+0.085, +0.058, +0.020 at 400 MHz and +0.729, +0.412, +0.293, +0.246, +0.227, +0.190 at 600 MHz).
The null sampled again at the start of the recalibration raises the header-step margin at code -15
by 0.17 at 400 MHz and by 0.15 at 600 MHz. The vdd steps give S of -0.030 and +0.134 there, inside
the limit of 0.15, and the 600 MHz figure misses the goal of 0.08. The null sample also moves the
frequency, and the bench does not acquire the target again after it, so the final S is measured 0.9
to 1.2% above the target. At 10 MHz, S is 0.87 in size and opposite in sign to the supply's
in-phase part, against +0.134 at DC.

Fast corner (ff, 1.26 V, -40 C, bcs passives), 32.8 minutes from start to end:

=========================  ================  ================
Figure                     400 MHz           600 MHz
=========================  ================  ================
raw S at code 0            +0.222            +0.201
code +15, -15 (frequency)  -0.56%, -1.09%    -0.58%, -1.15%
sign decision margin       +0.234            +0.228
final code                 -2                -2
cal_fail                   0                 0
final band                 15                7
recalibration margins      +0.002, -0.155    +0.049, -0.076
S at the final code        -0.1009           -0.0468
S from the halves          -0.1027, -0.0991  -0.0480, -0.0455
frequency error            -0.05%            -0.06%
header step                57.3 mV           59.1 mV
longest settling           58.3 ns           58.8 ns
S at 10 MHz, lag           \-                -0.867, -3.9 ns
CPU, simulated time        1740 s, 899 ns    1958 s, 850 ns
=========================  ================  ================

The search ends at code -2 at both frequencies without cal_fail (margins at the trials: +0.234,
-0.926, -0.312, +0.005, -0.155 at 400 MHz and +0.228, -0.704, -0.206, +0.054, -0.077 at 600 MHz).
The vdd steps give S of -0.101 and -0.047 at code -2, both inside the limit, while the header step
reads nearly zero half a step above the code (+0.002 and +0.049). At 400 MHz the figure misses the
goal of 0.08. The 10 MHz case gives S of 0.87 in size, opposite in sign to the supply's in-phase
part, against 0.047 at DC.

This corner took longer than the project's 30 minutes. A simulated ns cost 1.9 to 2.3 s of CPU, with
three time points in ten rejected, and several vdd step windows needed 30 to 59 ns before their
halves agreed.

Typical corner (tt, 1.2 V, 25 C, typical passives), 21.7 minutes from start to end:

=========================  ================  ================
Figure                     400 MHz           600 MHz
=========================  ================  ================
raw S at code 0            +0.379            +0.400
code +15, -15 (frequency)  +1.29%, +1.09%    +1.16%, +1.12%
sign decision margin       +0.430            +0.436
final code                 -6                -6
cal_fail                   0                 0
final band                 15                3
recalibration margins      +0.036, -0.036    +0.069, -0.001
S at the final code        -0.0813           -0.0371
S from the halves          -0.0828, -0.0797  -0.0366, -0.0376
frequency error            +0.05%            -0.05%
header step                57.4 mV           58.0 mV
longest settling           37.1 ns           18.4 ns
S at 10 MHz, lag           \-                -0.460, 10.9 ns
CPU, simulated time        1296 s, 815 ns    982 s, 682 ns
=========================  ================  ================

The search ends at code -6 at both frequencies without cal_fail (margins at the trials: +0.430,
-0.134, +0.167, +0.014, -0.060 at 400 MHz and +0.436, -0.110, +0.177, +0.035, -0.037 at 600 MHz),
and the recalibration keeps it. The vdd steps give S of -0.081 and -0.037 there, inside the limit,
and the 400 MHz figure misses the goal of 0.08 by 0.001. The header step's null lies near code -6
while the vdd steps still read -0.04 to -0.08, the same disagreement as at the other corners, though
smaller. The 10 MHz case gives S of 0.46 in size, opposite in sign to the supply's in-phase part,
lagging by 10.9 ns.

Limits of the bench
-------------------

The bench holds vctrl from a source, so it measures the frequency change at fixed control, which
is the quantity that the loop turns into a vctrl change. It does not run the pump, PFD, divider or
comparator, and so it does not see the comparator's offset or noise. Those terms are in the
plan's residual budget and are measured by the comparator's own bench.

The logic's counts over 64 reference cycles are computed from the frequency of a short window rather
than counted, so the bench sees the count that a settled ring would give. The null_sample pulses
last 40 ns, one reference cycle, where the logic holds them for null_wait cycles (four by default).

Cost
----

The deck holds about 500 device instances (2097 circuit equations). Nine tenths of the CPU time goes
into loading the device models, and the ring needs about 4.7 Newton iterations a time point, with
one time point in six rejected at the typical corner. In the runs above a simulated ns cost 1.0 s of
CPU at the slow corner, 1.4 to 1.6 s at the typical corner and 1.9 to 2.3 s at the fast corner, on
a machine shared with other ngspice runs.

The ngspice options were checked on the 420 ns run of the settling study (typical corner, 600 MHz,
band 3, code -5). The options were run two at a time, with S taken from six-cycle windows 30 ns
after each vdd step.

===========================  ======  =====================  =========  ======================
Options                      CPU s   Accepted and rejected  S          Kept
                                     time points
===========================  ======  =====================  =========  ======================
trap, maxstep 1/(50 f)       546     14393 and 2520         -0.0967    yes
trap, maxstep 1/(20 f)       661     13899 and 6221         -0.1117    no, slower
trap, reltol 2e-3            481     12658 and 8            -0.1050    no, S moved by 0.008
gear, maxstep 1/(50 f)       \-      \-                     \-         no, power-up alone took
                                                                       twice as long
abstol 1e-10, vntol 1e-5     \-      \-                     \-         no, the first 100 ns
                                                                       took 20% longer
===========================  ======  =====================  =========  ======================

No other setting was both cheaper and as close, so the bench keeps trap and 50 steps a cycle. Note
that S moved by 0.015 between 20 and 50 steps a cycle, and a finer step than 50 a cycle has not been
run.

The bench cuts its cost in simulated time instead. Every wait follows the ring's own settling (see
Settling windows), the chosen band is not counted twice, and the raw S shares its first window with
the acquisition and its last with the sign decision. At 600 MHz the typical corner's sequence went
from 1251 ns in the CI run to 682 ns. The log lists each step's simulated time and CPU time at the
end of each frequency.

In the runs above a frequency took 14 minutes of CPU at the slow corner, 16 to 22 at the typical
corner and 29 to 33 at the fast corner. That is above a target of 8 to 10 CPU-minutes a frequency,
and above the plan's 12 CPU-minutes a corner. In those runs the fast corner did not fit the
project's 30 minutes, because a simulated ns cost twice as much there and the vdd step windows slid
for up to 59 ns, their tolerance of 6e-5 lying close to the scatter of their half windows.

The tolerance widening (see Settling windows) was added after those runs. The fast corner was then
run once more on the ring with the pair phase buffer, with
``signoff sim signoff/biar.toml supply --corner fast -j 1`` and ``BIAR_SUPPLY_JOBS=2``, and took 21.6
minutes from start to end on the same shared machine.

==========================  ================  ================
Fast corner, widened        400 MHz           600 MHz
==========================  ================  ================
CPU, simulated time         1288 s, 817 ns    1184 s, 707 ns
CPU per simulated ns        1.6 s             1.7 s
rejected time points        31%               31%
longest vdd step settling   27.7 ns           25.0 ns
tone fitted from            \-                13.7 ns
==========================  ================  ================

Note that the ring and the machine's load also differed from the earlier fast run, so the gain is not
the widening's alone. That run gave sens_400 = 0.0184 and sens_600 = 0.0545, with halves of +0.0187
and +0.0182 at 400 MHz and -0.0522 and -0.0568 at 600 MHz. The slow and typical corners have not
been run again with the widening.
