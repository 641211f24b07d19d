Supply bench
============

The supply bench runs the calibration of the compensation code on the ring's transistors, in the
order that the control logic runs it, and then measures the ring's supply sensitivity
S = (df/f)/(dV/V) at the code that the calibration found. It does this at 400 and 600 MHz at every
corner. The specification's limit on the magnitude of S is 0.15, with a stretch goal of 0.08, and
the bench prints the two magnitudes as ``sens_400`` and ``sens_600``.

Every figure on this page comes from the schematic (transistors, estimated wire loads, no layout).

Running it
----------

Run the bench at one corner with::

    BIAR_SUPPLY_JOBS=2 signoff sim signoff/biar.toml supply --corner typ

Each frequency runs in its own ngspice instance, because ngspice's shared library holds one circuit.
``BIAR_SUPPLY_JOBS`` sets how many run at once. With 2 the bench needs two cores and takes as long
as the 600 MHz run, and with 1 they run one after the other on one core. Set
``BIAR_SUPPLY_TARGETS=400`` (a list in MHz) to run one frequency alone while you work.

Progress goes to standard error and the figures go to standard output as ``name = value`` lines.
Every progress line begins with its frequency, because the two frequencies write to one log. At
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
``biar/decks.py``: the bias cell with its consumers' input mirrors, a phase buffer on every node
pair and a divider buffer on every ring node, and a kit buf_8 with 100 fF of wire on every phase
output. vctrl is fed from a source through 200 ohm, with the loop filter cell on the node and its
capacitors preset to 0.55 V. pd comes from a source through a kit buffer, as in the other ring
benches, and the other logic inputs (band, code, trial, cal_step, null_sample) from sources with
50 ps edges. vdd has its own source, which carries the supply steps, and a sine source in series, which
carries the tone. The bench's own cells stay on an unstepped rail.

One frequency needs about thirty measurement windows, and each choice of band, control or code
depends on the windows before it. Starting a transient from power-up for each of them would repeat
the power-up every time, so the bench keeps one transient running for each frequency. It drives
ngspice through its shared library, stops the transient at the end of every window, reads the
traces, and changes the sources with ``alter`` before it resumes. The trial codes are chosen in
Python from the traces read so far.

ngspice keeps only about the first 1020 characters of a command and drops the rest without an
error. In a scratch run through the shared library, an ``alter`` of a PWL source with 150 points
(2125 characters) left the source on its first 74 points. Every ``alter`` of the bench therefore
carries only the segment of the source that holds now and the new edge, and the bench fails on any
command longer than 1000 characters.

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
window that spans a fast move also reads as noisy, which is why the widening has a ceiling. After a
vdd step the ring also has a small slow tail that the halves cannot see. The tail was measured in a
420 ns run of this deck at the typical corner (600 MHz, band 3, code -5), with each vdd level held
for 60 ns. With six-cycle windows, S came out as -0.092 after a 10 ns wait, -0.094 after 15 ns and
-0.097 after 30 ns, so the vdd step windows wait at least 15 ns.

Sequence
--------

The steps follow the control logic (see the control logic page), in its order.

================  ==========================================================================
Step              What the bench does
================  ==========================================================================
power-up          pd released at 1 ns, null_sample held from the start to 40 ns after the
                  release (see Held null)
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
                  it reads a rise. vctrl stays where the re-acquisition left it
final acquire     vctrl moved to the target again at the final code, as the locked loop
                  would hold it. A vdd step window at the code comes first, and when it is
                  already within 0.2% of the target it opens the final S
measure           S by vdd steps from the last window of the final acquisition, then the
                  10 MHz tone (600 MHz only)
================  ==========================================================================

The raw S and the sign decision share windows. The last nominal window of the raw S is at code 0
and fixed vctrl, so it is also the first window of the sign decision. Right after the sign decision
the bench sets codes +15 and -15 and compares their frequencies with that same window, which gives
the full-scale moves. The search then goes on with the MSB.

Decisions
---------

In the loop, cal_step lowers vddr while the loop holds the frequency, and the comparator reads
whether vctrl rose. vctrl rises exactly when the frequency at fixed control falls, so each decision
is taken from the sign of the frequency change that cal_step gives at fixed vctrl. For every
decision the code is set and a decision window is taken, then cal_step is asserted and a second
decision window is taken. The decision's margin is the sensitivity to vddr that the header step
shows at the trial code, (df/f)/(dVddr/Vddr). Its sign is the decision, and its size is how far the
trial lies from the null.

Held null
---------

After the pd release the control logic forces vctrl for power_wait (25 reference cycles, 1 us) and
then holds null_sample for null_wait (4 cycles, 160 ns), and it holds null_sample for null_wait
again at the start of every recalibration. The bench holds null_sample from the start of the run to
40 ns after the release, and pulses it for 40 ns at the recalibration. Against pulses of 160 ns
this saves 240 ns of simulated time at each frequency. The null that it holds is the same, for two
reasons.

* vn settles on vs well within 40 ns. In a scratch run of this deck at the slow corner (400 MHz,
  band 9, vctrl 0.542 V) null_sample was held low for 100 ns after the release and then pulsed for
  160 ns. vn rose from 604 mV below vs, and from 42 ns into the pulse to its end vn stayed within
  0.01 mV of vs.
* vddr has settled before the pulse ends. It settles within 25 ns of the release at the slow and
  typical corners and within 15 ns at fast (the runs in Results), and at the slow corner it moved
  by less than 0.15 mV between 26 ns and the recalibration 500 ns later (CI run of commit bb1675b).
  vs takes 0.56 of that.

The held null does move with the code, though. In the same scratch run, setting code -13 after the
null was sampled at code 0 moved vn down by 1.9 mV, and setting code 0 again moved it back up by
2.0 mV, while vs stayed within 0.1 mV. The code switches the legs' pairs between the mirror and the
dump, which moves their sources and drains, and the pairs' gate capacitance carries that step onto
the held node. The end of every pulse also leaves vn 1.5 mV above vs. A null sampled at code 0 is
therefore 1.9 mV lower at code -13 than a null sampled at that code, and sampling it again at the
code raised the frequency at fixed vctrl by 0.25% in that run. This is the shift that the
recalibration shows, and Results give its size at each corner. The larger shift of an earlier ring
(0.15 to 0.17, and 1% in frequency) has not been run again.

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
The fit starts 10 ns after the tone, or after the longest
settling seen at the three vdd steps at the final code if that is longer, so that the start of the
sine has died away. The edge times are fitted with an even clock, a cubic drift and the tone, and
the supply trace with its mean and the tone. Their ratio gives S at 10 MHz and the lag of the
frequency behind the supply. The fit fails when the supply departs from its fitted sine by more
than 5% of the tone's amplitude (rms) within the window. No row of the specification reads this
figure, since the model bench measures the lag that its jitter row uses in its own runs.

Earlier versions of the bench wrote the tone into vdd's own PWL, as 118 points in one ``alter`` of
2675 characters. ngspice cut that command (see Testbench), so vdd followed the sine for 42 ns and
then held at 1.2048 V for the rest of the fitted cycle. The fit, which assumes a whole sine, gave
S = -0.79 with a lag of 9.4 ns at the typical corner, where the sine source on the same schematic gave
-0.15 and 22.8 ns with vdd on the sine over the whole window (the traces of both runs). Every S at
10 MHz from a PWL tone, including -0.87 at slow and fast and -0.46 at typical in the tables of those
versions, is therefore wrong. The CI failure of commit b25f273 with ``H: no such variable``, right
after that ``alter``, was probably the same cut ending inside a number.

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
                           against the target there, after the final acquisition
settle_ns                  longest settling of any window in the run
sens_10mhz, lag_10mhz_deg  S at 10 MHz (with the sign of its in-phase part) and its lag, 600 MHz
lag_10mhz_ns               the same lag in ns
cpu_s                      CPU seconds of both frequencies
=========================  ===================================================================

Results
-------

Each corner below ran once with ``signoff sim signoff/biar.toml supply --corner CORNER -j 1`` (the
bench's own two jobs inside) at commit 47fba4a, whose schematic has the ring of commit 447024b and
the bias cell with its cascoded feed. The corners ran one after the other on two cores of a machine
shared with other ngspice runs. CPU and simulated time are those of each frequency's own process.

At 400 MHz:

=========================  ================  ================  ================
Figure                     slow              typical           fast
=========================  ================  ================  ================
raw S at code 0            +0.622            +0.391            +0.238
code +15, -15 (frequency)  +1.21%, +0.98%    +1.26%, +1.08%    +1.09%, +1.50%
search margins             +0.663, +0.240,   +0.422, -0.141,   +0.243, -0.565,
                           +0.029, -0.070,   +0.156, +0.006,   -0.138, +0.079,
                           -0.024            -0.068            -0.031
code after the search      -12               -6                -2
recalibration margins      +0.078, +0.030,   +0.034, -0.043    +0.079, -0.032
                           -0.021
final code, cal_fail       -13, 0            -6, 0             -2, 0
final band                 9                 15                15
S at the final code        -0.1351           -0.0735           +0.0160
S from the halves          -0.1342, -0.1360  -0.0728, -0.0743  +0.0176, +0.0143
frequency error            +0.16%            +0.05%            -0.08%
header step                53.5 mV           54.8 mV           53.6 mV
longest settling           17.7 ns           14.8 ns           29.4 ns
CPU, simulated time        579 s, 799 ns     857 s, 715 ns     1292 s, 839 ns
=========================  ================  ================  ================

At 600 MHz:

=========================  ================  ================  ================
Figure                     slow              typical           fast
=========================  ================  ================  ================
raw S at code 0            +0.711            +0.397            +0.221
code +15, -15 (frequency)  +1.06%, +0.92%    +1.20%, +1.12%    +1.24%, +1.33%
search margins             +0.761, +0.413,   +0.429, -0.119,   +0.240, -0.437,
                           +0.234, +0.147,   +0.171, +0.027,   -0.075, +0.105,
                           +0.105, +0.084    -0.042            +0.017
code after the search      -15               -6                -3
recalibration margins      +0.085, +0.061    +0.066, -0.002    +0.031, -0.055
final code, cal_fail       -15, 1            -6, 0             -3, 0
final band                 0                 3                 7
S at the final code        -0.1044           -0.0347           -0.0474
S from the halves          -0.1029, -0.1059  -0.0350, -0.0344  -0.0474, -0.0474
frequency error            -0.01%            +0.06%            -0.01%
header step                55.2 mV           55.4 mV           55.7 mV
longest settling           14.3 ns           19.7 ns           23.6 ns
S at 10 MHz, lag           -0.173, 17.4 ns   -0.142, 21.0 ns   -0.152, 17.2 ns
CPU, simulated time        577 s, 775 ns     794 s, 663 ns     1181 s, 693 ns
=========================  ================  ================  ================

Both frequencies met the limit of 0.15 at every corner. The goal of 0.08 was met at the typical
and fast corners and missed at the slow corner at both frequencies. The corners took 9.7 minutes
(slow), 14.3 minutes (typical) and 22.0 minutes (fast) from start to end, and 1156 s, 1651 s and
2473 s of CPU for both frequencies.

At the slow corner and 600 MHz the search runs to code -15 and ends in cal_fail, because the legs
cannot reach the raw S of +0.71 at 1.14 V. The recalibration's fresh null moves the margins that
the search read at the same test points (see Held null). It raises them by about 0.05 at slow and
400 MHz, by 0.03 to 0.04 at typical and by up to 0.014 at fast, and lowers them by 0.02 at slow and
600 MHz. At slow and 400 MHz that moves the code from -12 to -13. The header step's null lies near
the final code at every corner, while the vdd steps still read up to -0.135 there, the disagreement
that the plan's budget on the header step against a vdd step describes.

The final acquisition moved vctrl only at the slow corner and 600 MHz, where the recalibration had
left the ring 0.3% above the target. The earlier version of the bench, which measured the final S
at the vctrl of the recalibration, gave -0.0954 at 601.9 MHz there (CI run of commit bb1675b, on the
bias cell before its cascoded feed), against -0.1044 at 599.9 MHz now. At 400 MHz the recalibration
left the ring 0.16% above the target, inside the 0.2% that counts as locked, and both versions gave
-0.133 to -0.135. A fast run of the present bench on the bias cell before its cascoded feed (commit
dcdde31) gave sens_400 = 0.0161 and sens_600 = 0.0505.

At 10 MHz the size of S is 0.14 to 0.17, 1.7 to 4.1 times the size at DC, and it is opposite in
sign to the supply's in-phase part, with the frequency lagging the supply by 17 to 21 ns.

Limits of the bench
-------------------

The bench holds vctrl from a source, so it measures the frequency change at fixed control, which
is the quantity that the loop turns into a vctrl change. It does not run the pump, PFD, divider or
comparator, and so it does not see the comparator's offset or noise. Those terms are in the
plan's residual budget and are measured by the comparator's own bench.

The logic's counts over 64 reference cycles are computed from the frequency of a short window rather
than counted, so the bench sees the count that a settled ring would give. The null_sample pulses
are shorter than the logic's (see Held null).

Cost
----

The deck holds about 500 device instances (1756 circuit equations). Nine tenths of the CPU time goes
into loading the device models, and the Newton solver takes 4.3 to 4.6 iterations a time point. The
time step is the smaller of 1/(50 f) and what the truncation error allows. At the slow corner and
600 MHz it stays at 1/(50 f) with almost no rejected time points, and a simulated ns cost 0.74 s of
CPU in the run above. At the fast corner the accepted step is a half to two thirds of 1/(50 f),
three time points in ten are rejected, and a simulated ns cost 1.5 to 1.7 s. The cost per ns also
follows the load of the machine, which was lower during the slow run than in the CI run of commit
bb1675b (0.91 s a ns at slow and 600 MHz there).

The ngspice options were checked on the 420 ns run of the settling study (typical corner, 600 MHz,
band 3, code -5), two at a time, with S taken from six-cycle windows 30 ns after each vdd step. The
truncation tolerance was checked later on a 190 ns scratch run at the fast corner (400 MHz, band 15,
code -2, vctrl 0.4001 V) with vdd held 40 ns at each level.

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
fast corner, as kept         360     9401 and 4139          +0.0139    yes
fast corner, trtol 14        258     6162 and 2188          +0.0202    no, S moved by 0.006
                                                                       and f by 0.15%
===========================  ======  =====================  =========  ======================

No other setting was both cheaper and as close, so the bench keeps trap, 50 steps a cycle and the
default tolerances. Note that S moved by 0.015 between 20 and 50 steps a cycle, and a finer step
than 50 a cycle has not been run.

The rest of the cost is simulated time, 660 to 840 ns a frequency. Every wait follows the ring's own
settling (see Settling windows), the chosen band is not counted twice, the raw S shares its first
window with the acquisition and its last with the sign decision, and the final S shares its first
window with the final acquisition. In the runs above the time went as follows (ns).

=================  ========  ========  ========  ========  ========  ========
Step               slow 400  slow 600  typ 400   typ 600   fast 400  fast 600
=================  ========  ========  ========  ========  ========  ========
power-up           41        41        41        41        41        41
band search        58        57        48        38        48        35
acquire            59        36        51        36        107       36
raw S              90        75        90        80        105       75
calibration        173       162       153       111       153       101
full-scale codes   44        34        34        27        34        24
final band         34        12        24        17        17        26
re-acquire         33        31        51        13        84        26
null sample        40        40        40        40        40        40
recalibration      107       55        63        45        68        45
final acquire      30        43        30        25        30        35
final S            90        75        90        75        113       85
tone               \-        115       \-        114       \-        125
total              799       775       715       663       839       693
=================  ========  ========  ========  ========  ========  ========

The windows of the measurements (raw S, final S, and the tone at 600 MHz) take 23 to 41% of the
time, the decisions of the search and the recalibration 21 to 35%, the steps that bring the ring to
the target (band searches and acquisitions) 19 to 34%, and the full-scale codes 4 to 6%. The
power-up and the null pulses take a fixed 81 ns. At the slow corner's 0.74 s a ns, the plan's 12
CPU-minutes a corner would allow about 490 ns a frequency, less than the measurements, the
decisions and the fixed part need together (540 to 560 ns at slow), so the bench stays above that
budget. One cut remains that measures the same quantities. The first secant step of an
acquisition assumes a gain of 0.8 f per volt, where the ring has 0.88 to 1.18, and a far start (a
band count 18% above the target at the fast corner and 400 MHz) then takes a third control window.
Starting from 1.0 f per volt, or from the gain that the first acquisition measured, would save one
window of about 25 ns in such an acquisition, a few percent of the run. It has not been made, since
every corner would then have to be run again.
