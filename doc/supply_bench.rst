Supply bench
============

The supply bench runs the calibration of the compensation code on the ring's transistors, in the
order that the control logic runs it, and then measures the ring's supply sensitivity
S = (df/f)/(dV/V) at the code that the calibration found, first by small steps of vdd and then
under a 10 MHz tone. It does this at 400 and 600 MHz at every corner. The specification's limit on
the magnitude of S is 0.15, with a stretch goal of 0.08, and the bench prints the two magnitudes as
``sens_400`` and ``sens_600``. The tone's figures are not judged by a row. The plan's target for
them is a magnitude of 0.08 or less at every corner.

Every figure on this page comes from the schematic (transistors, estimated wire loads), from runs
made before the ring was drawn. The figures on the drawn ring's extracted netlist are in the README
and in the ring's layout guide.

Running it
----------

Run the bench at one corner with::

    signoff sim signoff/biar.toml supply --corner typ -j 1

Each frequency runs in its own ngspice process, because ngspice's shared library holds one circuit.
``BIAR_SUPPLY_JOBS`` sets how many run at once, and the configuration sets it to 2 in the bench's
command, so every corner's run takes two cores while signoff counts one. With 1 the two
frequencies run one after the other on one core, and the CPU figures do not depend on the job
count. Set ``BIAR_SUPPLY_TARGETS=400`` (a list in MHz) in your environment to run one frequency
alone.

Two jobs serve CI's wall time better than one. At the fast corner in the run below, on a loaded
machine, the 600 MHz process took 25 minutes and the 400 MHz process 30 minutes (2878 s of CPU
together). One job would have taken 55 minutes, past the bench's 50-minute time-out and longer than
CI's whole budget of CPU spread over eight cores, so the run would end last or not at all. With two
jobs the corner took 30 minutes. The supply rows stand first in the limits file, so the three runs
start first and hold their second cores while the longest runs are still ahead.

Progress goes to standard error and the figures go to standard output as ``name = value`` lines.
Every progress line begins with its frequency. At the end of each frequency the log lists the
simulated time and the CPU time of every step, and the settling time that each kind of window
needed. Each frequency leaves its deck, the ngspice log (with ngspice's own iteration counts at the
end) and its traces (``trace.npz``) in its own folder (``supply_400`` and ``supply_600``) under
``build/signoff/biar.sim.supply/spec/supply/CORNER``.

A simulation error, a measurement that cannot be made (a tone fit among them), or a window that
does not settle fails that frequency, which then prints no figures. The other frequency still
prints its own, and the bench exits non-zero.

Testbench
---------

The deck holds the ring with its real loads, taken from the ring bench fragments in
``biar/decks.py``: the bias cell with its consumers' input mirrors, a phase buffer on every node
pair and a divider buffer on every ring node, and a kit buf_8 with 100 fF of wire on every phase
output. vctrl is fed from a source through 200 ohm, with the loop filter cell on the node and its
capacitors preset to 0.55 V. pd comes from a source through a kit buffer, as in the other ring
benches, and the other logic inputs (band, code, trial, cal_step, null_sample) from sources with
50 ps edges. The bench's own cells stay on an unstepped rail.

The supply is built as on a board:

=============  ===================================================================================
Element        Function
=============  ===================================================================================
vvdd           the board supply, which carries the supply steps
vtone          a sine source in series with vvdd, which carries the tone
rpackage       1 ohm of package between the board (vdd_board) and the IP's vdd pin
=============  ===================================================================================

Every cell of the IP (ring, bias, phase and divider buffers) takes its supply from the pin. Its own
current therefore moves the pin, and so does the step sink behind the header: in the runs in Results
the pin sits 3.9 to 5.8 mV below the board supply during the band search, and cal_step pulls it down
by a further 2.2 mV at the slow corner, 3.4 mV at typical and 5.3 to 5.5 mV at fast, on top of the
header's own step. Every decision and every S of the bench is taken with the resistance in place,
and every S is measured against vdd at the pin, after the resistance.

One frequency needs about thirty measurement windows, and each choice of band, control or code
depends on the windows before it. Starting a transient from power-up for each of them would repeat
the power-up every time, so the bench keeps one transient running for each frequency. It drives
ngspice through its shared library, stops the transient at the end of every window, reads the
traces, and changes the sources with ``alter`` before it resumes. The trial codes are chosen in
Python from the traces read so far.

ngspice keeps only about the first 1020 characters of a command and drops the rest without an
error. In a scratch run through the shared library, an ``alter`` of a PWL source with 150 points
(2125 characters) left the source on its first 74 points. Every ``alter`` of the bench therefore
carries only the segment of the source that holds now and the new edge, the tone is started by one
short ``alter`` of the sine source, and the bench fails on any command longer than 1000 characters.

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
decision       2 ns       4       2e-4       both windows of a decision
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
420 ns run of this deck at the typical corner (600 MHz, band 3, code -5, before the package
resistance), with each vdd level held for 60 ns. With six-cycle windows, S came out as -0.092 after
a 10 ns wait, -0.094 after 15 ns and -0.097 after 30 ns, so the vdd step windows wait at least
15 ns.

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
acquire           vctrl moved by secant steps until the ring is within 0.2% of the target.
                  The first step assumes 1.0 f per volt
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
final S           S by vdd steps from the last window of the final acquisition
tone              the 10 MHz tone from the nominal window that closes the final S
================  ==========================================================================

The first window of the sign decision is the last control window of the acquisition, at code 0 and
fixed vctrl, so the sign decision adds only its cal_step window.

Decisions
---------

In the loop, cal_step lowers vddr while the loop holds the frequency, and the comparator reads
whether vctrl rose. vctrl rises exactly when the frequency at fixed control falls, so each decision
is taken from the sign of the frequency change that cal_step gives at fixed vctrl. For every
decision the code is set and a decision window is taken, then cal_step is asserted and a second
decision window is taken. The decision's margin is the sensitivity to vddr that the header step
shows at the trial code, (df/f)/(dVddr/Vddr). Its sign is the decision, and its size is how far the
trial lies from the null. The vddr step includes the pin's own drop under the step sink's current.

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
* vddr has settled before the pulse ends. It settled within 25 ns of the release at the slow and
  typical corners and within 15 ns at fast (supply bench runs on commit 47fba4a, before the package
  resistance), and at the slow corner it moved by less than 0.15 mV between 26 ns and the
  recalibration 500 ns later (CI run of commit bb1675b). vs takes 0.56 of that.

The held null does move with the code, though. In the same scratch run, setting code -13 after the
null was sampled at code 0 moved vn down by 1.9 mV, and setting code 0 again moved it back up by 2.0
mV, while vs stayed within 0.1 mV. The code switches the legs' pairs between the mirror and the
dump, which moves their sources and drains, and the pairs' gate capacitance carries that step onto
the held node. The end of every pulse also leaves vn 1.5 mV above vs. A null sampled at code 0 is
therefore 1.9 mV lower at code -13 than a null sampled at that code, and sampling it again at the
code raised the frequency at fixed vctrl by 0.25% in that run. This is the shift that the
recalibration shows, and the margins in Results give its size at each corner. The larger shift of an
earlier ring (0.15 to 0.17, and 1% in frequency) has not been run again.

Supply sensitivity
------------------

S is always measured by steps of the board supply within the run, after the code has settled, never
by comparing separate transients. A null that is sampled at power-up, or any other setting that is
made once, would be hidden by two separate transients at two supplies. The board supply is held at
nominal, then stepped up by 1%, down to 1% below nominal and back, with 1 ns edges, and a vdd step
window is taken at each level. The pin's vdd is averaged over each window, and S is the frequency
change over that pin change. The drift between the two nominal windows (the filter's slow node) is
taken as linear and removed. S is computed from the whole stepped windows, and again from their
first halves and from their second halves. The bench fails when the two halves give values of S
more than 0.02 apart. Both halves are printed, so you can see how far the ring still moves within a
window.

The tone follows at both frequencies, at the final code and vctrl, from the settled nominal window
that closes the final S. A 20 mV peak-to-peak, 10 MHz sine starts on the board supply, and the fit
starts 10 ns after it, or after the longest settling seen at the three vdd steps at the final code
if that is longer (13 to 28 ns in the runs below), so that the start of the sine has died away.
The edge times of one whole tone cycle (100 ns) are fitted with an even clock, a drift (a quadratic
in the edge index), the tone and its second harmonic together, because a trend fitted alone soaks
up part of the sine. The pin's vdd is averaged over each ring cycle first, because through the
package it also carries the ring's own supply current at the ring's frequency and its harmonics.
The averaging takes 0.1% off the tone at 400 MHz. The ratio of the two fitted tones is S at
10 MHz, a complex number that takes both as Re(X exp(jwt)), so a frequency that lags the supply
has a negative imaginary part. The time interval error is the edges' departure from the fitted
even clock and drift, peak to peak over the fitted cycle. The fit fails, and so does the bench,
when the supply departs from its fitted sine by more than 5% of the tone's amplitude (rms) within
the window, or when the window holds fewer than 20 edges or less than one tone cycle.

One cycle is enough because the clock, drift and harmonic are fitted together with the tone. A run
with ``BIAR_SUPPLY_TONE_CYCLES=2`` goes on for a second cycle and prints the fit over both as well
(``s10_*_cycles2``). At the slow corner (run below) the two cycles gave the same S as the first
within 3.1% at 400 MHz (a magnitude of 0.1766 against 0.1823) and 0.1% at 600 MHz (0.1696 against
0.1696), and a TIE within 1.8 and 0.5%. The second cycle cost 68 s of CPU at each frequency.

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
code, band                 final code (signed steps) and final band
cal_fail                   1 when an end code still needed to move at the end of the
                           recalibration
margin_N                   vddr sensitivity at the N-th calibration decision (the first is the
                           sign decision at code 0)
recal_margin_N             the same for each decision of the one-step recalibration
header_step_mv             mean vddr step under cal_step over all decisions
cal_step_vdd_mv            mean drop of the pin's vdd under cal_step over all decisions
vctrl, freq_error_pct      control voltage of the final measurement, and the frequency's error
                           against the target there, after the final acquisition
s10_mag, s10_re, s10_im    S at 10 MHz at the final code: magnitude, real and imaginary part
tie_pp_ps                  time interval error under the tone, peak to peak over the fitted
                           cycle, in ps
settle_ns                  longest settling of any window in the run
cpu_s                      CPU seconds of the frequency's own process, and without a suffix,
                           of both
=========================  ===================================================================

Results
-------

Each corner ran once with ``BIAR_SUPPLY_JOBS=2 signoff sim signoff/biar.toml supply --corner CORNER
-j 1`` at commit 0b9a3d2, whose schematic is that of commit 14d8822, with the package resistance in
place. The corners ran one after the other on two cores of a machine shared with other ngspice
runs. The slow run also set ``BIAR_SUPPLY_TONE_CYCLES=2`` (see Supply sensitivity), and its CPU and
simulated time below leave out that second cycle. CPU and simulated time are those of each
frequency's own process.

At 400 MHz:

=========================  ================  ================  ================
Figure                     slow              typical           fast
=========================  ================  ================  ================
search margins             +0.698, +0.241,   +0.450, -0.189,   +0.268, -0.668,
                           +0.009, -0.102,   +0.144, -0.021,   -0.174, +0.078,
                           -0.046            +0.064            -0.049
recalibration margins      +0.046, -0.003    +0.079, -0.003    +0.076, -0.050
final code, cal_fail       -12, 0            -5, 0             -2, 0
final band                 9                 15                15
S at the final code        -0.0112           +0.0467           +0.0392
S from the halves          -0.0109, -0.0116  +0.0457, +0.0477  +0.0414, +0.0371
frequency error            +0.03%            -0.14%            -0.14%
header step, pin drop      57.5, 2.2 mV      59.5, 3.4 mV      59.7, 5.5 mV
longest settling           14.9 ns           14.0 ns           27.5 ns
S at 10 MHz                +0.007 +0.182j    +0.055 +0.136j    +0.043 +0.169j
magnitude at 10 MHz        0.182             0.147             0.175
TIE, peak to peak          50.6 ps           38.6 ps           43.9 ps
CPU, simulated time        490 s, 738 ns     867 s, 681 ns     1569 s, 763 ns
=========================  ================  ================  ================

At 600 MHz:

=========================  ================  ================  ================
Figure                     slow              typical           fast
=========================  ================  ================  ================
search margins             +0.797, +0.425,   +0.457, -0.159,   +0.276, -0.467,
                           +0.238, +0.148,   +0.168, +0.007,   -0.074, +0.126,
                           +0.103, +0.080    -0.077            +0.024
recalibration margins      +0.035, +0.010    +0.036, -0.041    +0.022, -0.081
final code, cal_fail       -15, 1            -6, 0             -3, 0
final band                 0                 3                 7
S at the final code        -0.0259           -0.0054           -0.0198
S from the halves          -0.0266, -0.0251  -0.0051, -0.0057  -0.0196, -0.0199
frequency error            +0.16%            -0.02%            +0.01%
header step, pin drop      59.5, 2.2 mV      60.0, 3.4 mV      62.1, 5.3 mV
longest settling           14.7 ns           13.5 ns           24.1 ns
S at 10 MHz                -0.015 +0.169j    +0.006 +0.148j    -0.012 +0.134j
magnitude at 10 MHz        0.170             0.149             0.135
TIE, peak to peak          47.4 ps           39.4 ps           34.7 ps
CPU, simulated time        420 s, 638 ns     679 s, 566 ns     1308 s, 593 ns
=========================  ================  ================  ================

Both frequencies met the limit of 0.15 and the goal of 0.08 at every corner, with magnitudes of
0.011 to 0.047. At the slow corner and 600 MHz the search runs to code -15 and the recalibration
keeps it there with cal_fail set, because the header step still reads +0.010 at that code. The vdd
steps read -0.026 there, so by the vdd steps the null lies just above -15 and cal_fail comes from
the header step's disagreement rather than from the end of the range. The header step's reading at
the final code (taken halfway between the recalibration's two half-step margins, or the end code's
own margin) lies 0.032 (400 MHz) and 0.036 (600 MHz) above the vdd steps' S at the slow corner,
0.002 and 0.009 from it at typical, and 0.026 and 0.010 at fast. The pin drops by 2.2 to 5.5 mV
under cal_step, which the header step's vddr change includes.

At 10 MHz the magnitude of S is 0.135 to 0.182, 3 to 28 times the size at DC and above the plan's
0.08 at every corner, and almost all of it is imaginary (positive, so the frequency leads the
supply), which is what a compensation that lags the raw path leaves behind. The time interval error
is 34.7 to 50.6 ps peak to peak, open loop. These figures agree with the transistor runs of the
design review (Review of the calibrated loop, finding C1), which had no package resistance: at the
slow corner and 600 MHz, code -15, -0.004 + 0.164j and 46.6 ps there against -0.015 + 0.169j and
47.4 ps here; at typical and 600 MHz, code -6, -0.010 + 0.149j and 39.7 ps against +0.006 + 0.148j
and 39.4 ps; at slow and 400 MHz, band 9 and code -12, a magnitude of 0.188 and 52.5 ps against
0.182 and 50.6 ps; at fast and 400 MHz, band 15 and code -2, 0.175 and 44.2 ps against 0.175 and
43.9 ps. The earlier 600 MHz tone of this bench, which fitted a cubic drift without the harmonic,
gave 0.160, 0.150 and 0.134 at slow, typical and fast, against 0.170, 0.149 and 0.135 here.

The slow corner's cold end (ss, 1.14 V, -40 C, wcs) is held by two rows of its own. In the CI run
of commit d664eee, on the extracted ring, 400 MHz ended at code -12 in band 11 with S of -0.149,
met, and 600 MHz at code -14 in band 1 with cal_fail clear and S of -0.186, not met. At 600 MHz the
search margins were +0.803, +0.274, +0.001, -0.131 and -0.064 and the recalibration margins +0.154,
+0.099, +0.046 and -0.009, so the header step still read the wrong way where a vdd step gives
-0.186. The header step was 52.0 and 52.6 mV, against 57.6 to 62.0 mV at the three corners. S at
10 MHz was 0.187 and 0.236 in magnitude, with 52.2 and 66.1 ps of TIE peak to peak, open loop, and
the run took 575 s of CPU.

Limits of the bench
-------------------

The bench holds vctrl from a source, so it measures the frequency change at fixed control, which
is the quantity that the loop turns into a vctrl change. It does not run the pump, PFD, divider or
comparator, and so it does not see the comparator's offset or noise, nor the pin's drop under
cal_step as the comparator reads it. Those terms are in the plan's residual budget, and the comparator's
offset is measured by its own bench with the latch 40 ns after az falls, not at the logic's
step_wait. The tone's figures are open loop, and the loop at 1.5 MHz amplifies
10 MHz by a few percent.

The logic's counts over 64 reference cycles are computed from the frequency of a short window rather
than counted, so the bench sees the count that a settled ring would give. The null_sample pulses
are shorter than the logic's (see Held null). The package is a bare resistance, without its
inductance or the board's decoupling.

Cost
----

The deck holds about 500 device instances and 1762 circuit equations, of which 1401 are the three
internal nodes of each of the 467 PSP instances. Most of the CPU time goes into loading the device
models, and the Newton solver takes 4.2 to 4.6 iterations a time point. The time step is the smaller
of 1/(50 f) and what the truncation error allows. At the slow corner and 600 MHz it stays at
1/(50 f) with almost no rejected time points (81 of 22751 in the runs on commit 0b9a3d2). At 400
MHz and at the other corners the truncation error sets a shorter step, about 30 ps at typical and
22 to 24 ps at fast, and rejects 19 to 31% of the time points.

The step at the fast corner is set by the truncation error of small device charges, those below the
charge tolerance (chgtol, 1e-14 C), whose tolerance no longer shrinks with the charge. With chgtol
at 1e-13 C the step stays at 1/(50 f) and no time point is rejected. The supply does not set the
step, because the pin's vdd moves smoothly through the 1 ohm package (1 mV of ripple, with no
alternation from one point to the next), so a package capacitance would not lengthen it. The
unloaded outputs of the eight buf_8 load cells ring from point to point after each edge, as trap
does on a node much faster than its step, but 20 or 100 fF on those outputs shortened the step
rather than lengthening it. The control sources' 50 ps edges cost little. At fast and 600 MHz a ns
of the null sample, during which no control moves, cost 2.23 s, and a ns of the band search, which
moves them most, cost 2.29 s.

Sparse 1.3, ngspice's default solver, chooses its pivot order from the values at the operating
point. At the fast corner that order filled in 7354 matrix entries, against 3818 at typical and 1076
at slow, and factoring took 15% of the time. The bench therefore solves with KLU (``.options klu``),
which takes the same number of time points a ns and factors in a sixth of the time at the fast
corner (by ngspice's own timers). KLU must stay off for .noise, which this bench does not run.

The options were tried on short windows of the deck of the fast run on commit 0b9a3d2 at 600 MHz
(band 8, code 0, vctrl 0.55 V, schematic), run in batch ngspice from 10 to 60 ns after the power-up
with vdd stepped by 1% at 30 ns. S is taken from the frequencies of 14 to 30 ns and 46 to 60 ns.

===============================  ===========  ===========  ==========  =======
Setting (with trap)              step (ps)    rejected     s per ns    S
===============================  ===========  ===========  ==========  =======
default, max step 1/(50 f)       21.7         32%          1.94        +0.2298
KLU                              21.7         32%          1.67        +0.2283
KLU, max step 1/(65 f)           21.5         26%          1.53        +0.2365
KLU, max step 1/(70 f)           21.1         18%          1.44        +0.2462
KLU, max step 1/(80 f)           19.7         11%          1.41        +0.2506
KLU, max step 1/(100 f)          16.5         1%           1.45        +0.2523
KLU, max step 1/(200 f)          8.3          0%           2.80        +0.2525
KLU, chgtol 3e-14                30.0         22%          1.11        +0.2574
KLU, chgtol 1e-13                33.2         0%           0.87        +0.2558
KLU, chgtol 1e-13, max 50 ps     46.9         16%          0.82        +0.2463
===============================  ===========  ===========  ==========  =======

On the window from 10 to 30 ns without the step, xmu 0.4 gave 2.28 s a ns against 2.21, trtol 10
gave 1.89 (a step of 26.7 ps), abstol 1e-11 gave 1.99 (the same time points, with a sparser pivot
order), and 20 and 100 fF on the load cells' outputs gave 1.75 and 1.63 (with steps of 19.7 and
19.2 ps, the gain again from the pivot order). S was not taken for those.

S at code 0 moves by up to 0.028 between these settings, far more than the 0.005 that a cheaper
setting may move it. It converges to 0.2525 as the maximum step shrinks (1/(100 f) and 1/(200 f)
agree within 0.0002), and the ring's frequency to 590.50 MHz. The default setting, whose step
wanders with the truncation error, reads S 0.023 low and the frequency 0.05% low. chgtol 1e-13 at
1/(50 f) reads S within 0.004 but the frequency 0.18% low, and at a step of 50 ps (1/(50 f) at 400
MHz) 0.006 and 0.46% low. The figures of the fast corner therefore carry a numerical error of about
0.02 in S, and it shows between runs. The run with KLU alone (below) started the 600 MHz tone from
the same vctrl, vddr and vdd as the run on commit 0b9a3d2 within 0.1 mV, yet its magnitude of S at
10 MHz came out 0.155 against 0.135, and its TIE 39.5 ps against 34.7 ps. Refits of both saved
traces from every start between 10 and 24 ns after the tone keep that gap (0.145 to 0.158 against
0.130 to 0.142).

The rest of the cost is simulated time, 570 to 760 ns a frequency. Every wait follows the ring's own
settling (see Settling windows), the chosen band is not counted twice, the sign decision shares its
first window with the acquisition, and the final S shares its first window with the final
acquisition. The raw S at code 0 and the frequency moves of the full-scale codes, which no row
reads, are no longer measured, which saves 100 to 150 ns a frequency. The 400 MHz tone adds 120 ns.
In the runs on commit 0b9a3d2 the time and CPU went as follows (ns, s).

================  ==========  ==========  ==========  ==========  ==========  ==========
Step              slow 400    slow 600    typ 400     typ 600     fast 400    fast 600
================  ==========  ==========  ==========  ==========  ==========  ==========
power-up          41, 21      41, 23      41, 51      41, 52      41, 96      41, 99
band search       58, 32      57, 38      48, 61      38, 48      48, 107     35, 79
acquire           26, 15      31, 20      51, 58      36, 37      66, 130     31, 68
calibration       178, 111    165, 109    148, 174    115, 123    153, 316    108, 241
final band        41, 28      12, 9       24, 26      21, 27      12, 26      21, 47
re-acquire        26, 18      18, 12      26, 30      13, 12      58, 120     31, 68
null sample       40, 31      40, 25      40, 48      40, 42      40, 81      40, 89
recalibration     63, 40      55, 34      63, 82      45, 51      68, 141     48, 107
final acquire     56, 37      25, 17      30, 42      25, 32      38, 77      25, 54
final S           90, 61      75, 49      90, 128     75, 93      105, 215    85, 189
tone              120, 92     119, 82     120, 164    118, 159    134, 258    128, 265
total             738, 487    638, 418    681, 865    566, 677    762, 1566   593, 1306
================  ==========  ==========  ==========  ==========  ==========  ==========

The decisions of the search and the recalibration take 26 to 34% of the CPU, the final S and the
tone 30 to 37%, the steps that bring the ring to the target (band searches and acquisitions) 23 to
29%, and the power-up and the null pulses (a fixed 81 ns) 11 to 14%. Against earlier runs the
corners took the following CPU for both frequencies.

============================================  ===============  ===============  ===============
Run                                           slow             typical          fast
============================================  ===============  ===============  ===============
CI run of commit 5d0a94b (600 MHz tone only)  1712 s           2489 s           3359 s
runs on commit 47fba4a (600 MHz tone only)    1156 s, 1574 ns  1651 s, 1378 ns  2473 s, 1532 ns
runs on commit 0b9a3d2 (tones at both)        910 s, 1376 ns   1546 s, 1247 ns  2878 s, 1355 ns
runs on commit 0de7491 (KLU)                  not run          1530 s, 1235 ns  2295 s, 1323 ns
============================================  ===============  ===============  ===============

The simulated time fell by 9 to 13% with the 400 MHz tone added, and by 18 to 20% without it.
Against commit 47fba4a the CPU of commit 0b9a3d2 fell by 21% at slow and 6% at typical and rose by
16% at fast, where a simulated ns cost 2.1 to 2.2 s against 1.5 to 1.7 s. Sparse's pivot order,
which follows the operating point, explains at least part of that rise, and KLU took it back. On
commit 0de7491 a ns cost 1.68 s at 400 MHz and 1.80 s at 600 MHz at the fast corner, against 2.05
and 2.20 s, so the fast corner's CPU fell by 20%. At typical it cost 1.27 and 1.19 s, against 1.27
and 1.20 s, a saving of 1%. Both runs used ``signoff sim signoff/biar.toml supply --corner CORNER
-j 1`` on two cores of the shared machine (load average 4 to 5), and the slow corner was not run.
The figures moved as follows.

=====================  =================  =================  =================  =================
Figure                 typical, 0b9a3d2   typical, 0de7491   fast, 0b9a3d2      fast, 0de7491
=====================  =================  =================  =================  =================
S at 400 MHz           +0.0467            +0.0432            +0.0392            +0.0410
S at 600 MHz           -0.0054            -0.0057            -0.0198            -0.0210
codes, bands           -5, -6; 15, 3      -5, -6; 15, 3      -2, -3; 15, 7      -2, -3; 15, 7
magnitude at 10 MHz    0.147, 0.149       0.152, 0.147       0.175, 0.135       0.179, 0.155
TIE (ps)               38.6, 39.4         40.2, 39.0         43.9, 34.7         44.9, 39.5
=====================  =================  =================  =================  =================

S at the final code moved by 0.0003 to 0.0035, within the 0.005 that a cheaper setting may move
it, and every code and band stayed. The magnitude of S at 10 MHz moved by 1 to 3.5%, except at
fast and 600 MHz, where it moved by 15% through the numerical error described above.

A run at the fast corner with chgtol 1e-13 added to KLU (commit 0de7491 with that option, not
committed) cost 1197 s, 0.82 s a ns at 400 MHz and 1.00 s at 600 MHz, and kept the codes and the
bands. It read S of +0.0335 at 400 MHz and -0.0030 at 600 MHz, 0.006 and 0.017 from the run on
commit 0b9a3d2, and magnitudes at 10 MHz of 0.178 and 0.131. Its constant step of 1/(50 f) also
counts the bands 0.3% slower at 400 MHz than at 600 MHz (587.7 against 589.4 MHz in band 8),
where the truncation error had kept both within 0.01%. The bench therefore keeps the default
tolerances and the step of 1/(50 f).

The plan's budget is 12 CPU-minutes (720 s) a corner, and the bench still misses it at every
corner. At the typical corner's 1.2 to 1.3 s a ns, 720 s allows about 290 ns a frequency, which the
decisions of the search and the recalibration, the power-up and the null pulses alone take (240 to
320 ns), before any band search, acquisition or measurement. Meeting the budget needs a cheaper
simulated ns, not a shorter sequence. At the fast corner a maximum step of 1/(80 f) to 1/(100 f)
with KLU cost 1.41 to 1.45 s a ns in the short windows, less than the 1.67 s of KLU at 1/(50 f),
because it rejects 11% and 1% of the time points rather than 32%, and it reads S within 0.002 of the
converged value. It was not adopted, because it moves S by about 0.02 from the runs on commit
0b9a3d2, and because at the slow corner, where the step already stays at 1/(50 f), the same step
would cost more.
