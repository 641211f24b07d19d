Loop model
==========

``model/biar_model.sv`` is a real-number SystemVerilog model of the whole loop in the phase domain. It
has the ports of the analog top towards the logic (``ref``, ``band``, ``code``, ``trial``, ``cal_step``,
``null_sample``, ``p``, ``icp``, ``vforce``, ``az``, ``latch``, ``pd``, ``bypass`` in, ``fb`` and
``comp_out`` out), takes the supply in volts and the temperature in degrees Celsius as real inputs, and
reads its parameters from the text file named by ``+params=FILE``. It runs in Icarus Verilog 13
(``iverilog -g2012``). Every state is advanced by its exact solution between events, so a 1 ms
temperature ramp with the logic in the loop takes 22 to 27 s of CPU (model bench, CI run of commit
66b892a).

The model bench (``python3 benches/loop.py model``) measures the blocks at its corner, fits the
parameter file, and runs the model around ``rtl/biar_logic.sv``. Its figures come from the model,
except the supply tone's transistor figures, which it prints beside the model's.

Equations
---------

The ring's frequency is

.. math::

   f = F(b, v, T)\,s\,(1 + c)\,\bigl(1 + S_r x_s + (S_r + \delta) x_h + S_c\,w + e_r + e_c\bigr)

where ``b`` is the band, ``v`` is vctrl and ``T`` the temperature. ``F`` is the free-running frequency at
code 0 and the characterisation supply. ``c`` is the code term, the frequency move of the compensation
branch at the corner's own supply. ``x_s`` is the supply's relative distance from the characterisation
supply, ``x_h`` the header step (cal_step) relative to it, and ``w`` the ring supply's distance from the
compensation null. ``S_r`` is the raw sensitivity at code 0, ``S_c`` the compensation branch's share and
``delta`` the amount by which the header step sees more than a vdd step. ``s`` is 1 unless a testbench
moves it (``freq_scale``).

``F`` is taken from three bands (0, 8 and 15) at three control voltages (0.30, 0.55 and 0.80 V) and
three temperatures (-40, 42 and 125 C). Between bands the period is interpolated, because the
binary bank gives a period close to linear in the switched capacitance. In vctrl the log of the
frequency is quadratic inside the window and straight outside it. In temperature it is quadratic.
``S_r`` is interpolated the same way.

The compensation terms follow the legs that the code switches on:

.. math::

   S_c = \frac{F(b, 0.55, T)}{F(b, v, T)} \bigl(w_+ a_+ + w_- a_-\bigr), \qquad
   c = \frac{F(b, 0.55, T)}{F(b, v, T)} \bigl(w_+ k_+ + w_- k_-\bigr)

with ``w_+ = code[3:0]`` and ``w_- = trial/2`` while code[4] is clear, and the other way round while it
is set. The ratio of frequencies stands for the ratio of tail currents, because the legs add a fixed
current to the tail. The null is the ring supply sampled while ``null_sample`` is high, and it is held
otherwise.

The DC terms set calibration and the ramps. At 10 MHz neither path follows the supply at once, so
``e_r`` and ``e_c`` add what the DC terms miss there, for the raw path (input ``x_s + x_h``) and for
the branch (input ``w``). Each is its path's input passed through

.. math::

   H(s) = K_1 \frac{s\tau}{1 + s\tau} + K_2 \Bigl(\frac{s\tau}{1 + s\tau}\Bigr)^2,
   \qquad \tau = \frac{1}{2\pi \cdot 10\ \mathrm{MHz}}

which is zero at DC. At 10 MHz the high-pass factor is (1 + j)/2, so ``K1 = 2 Re d`` and
``K2 = 2 (Im d - Re d)`` for the missing part ``d``. For the raw path ``d = R10 - S_r`` and for the
branch ``d = n B10 - S_c``, where ``n = w+ - w-`` is the signed code (trial leg included), ``R10`` the
ring's complex S at 10 MHz at code 0 and ``B10`` the branch's complex S at 10 MHz per signed code step.
The whole response is therefore ``R10 + n B10`` at 10 MHz and ``S_r + S_c`` at DC. ``R10`` and ``B10``
are taken at the tone point nearest the ring's frequency. A file without tone points (frequency 0)
gives no correction. Complex S follows the convention of the supply bench, Re(X exp(j w t)), so a part
that lags the supply has a negative imaginary part.

The pump drives the filter (R from vctrl to C1, C2 on vctrl) with the trimmed up or down current, scaled
by the current's measured fall near the rails. While only one of up and dn is on, that current is also
scaled by its pulse gain, because a pulse that runs alone delivers less charge than its DC current. Between events the filter's charge rises linearly and
the voltage across R relaxes with the time constant R C1 C2 / (C1 + C2), and the ring's phase is
integrated in closed form with F linear in vctrl about the start of the interval, the supply held
between its updates and the four high-pass states advanced exactly. The model starts a
new interval at every input change, at every pump edge and at least every 200 ns (1 ns while the pump
is on, 5 ns while the filter settles). The divider raises fb every N ring cycles and holds it for one ring
cycle, as the divider's retimed pulse does, delayed by the divider delay. The detector sets up on ref
and dn on fb after its own delay, holds each until the reset whatever its input does in between, and
clears both a reset delay after both are set. The comparator samples vctrl on each edge of ``az`` and, on the rising edge of
``latch``, sets ``comp_out`` when vctrl has risen since by more than its offset. ``vforce`` holds both
filter nodes at the measured force level and idles the detector. ``pd`` and ``bypass`` stop the ring
and clear the divider, and the ring starts again its measured start delay after both are low.

The model also gives the phase error at each reference edge (``phase_error``, fb minus ref), vctrl, the
ring's frequency and a count of cycle slips (``slips``, a reference or fb edge that finds its own
detector output still set).

Parameters
----------

The parameter file holds one ``name value`` pair a line. Lines that start with ``#`` are comments, and
its first line says what wrote it. The model stops on a missing file, an unknown name, a line without a
value or a set that is not complete.

========================  =================================================================
Name                      Meaning
========================  =================================================================
temp_T, band_B, vctrl_K   characterisation temperatures, bands and control voltages
freq_T_B_K                free-running frequency at code 0, Hz
sens_T_B_K                raw supply sensitivity at code 0
comp_pos_T, comp_neg_T    sensitivity per leg weight, code[4] clear and set
code_pos_T, code_neg_T    relative frequency move per leg weight
step_zero_T               header step sensitivity minus vdd sensitivity at code 0
step_pos_T, step_neg_T    the same difference per leg weight
header_step_T             drop of the ring supply while cal_step is high, V
tone_freq_P               ring frequency of tone point P (0 at 400 MHz, 1 at 600 MHz), Hz, or 0
tone_raw_re_P, _im_P      R10 at point P, complex S at 10 MHz and code 0
tone_branch_re_P, _im_P   B10 at point P, complex S at 10 MHz per signed code step
pump_up_I, pump_down_I    pump current at vctrl = 0.55 V for trim I, A
shape_up_K, shape_down_K  pump current against vctrl in 13 steps from 0 V to the supply
pulse_up_gain,            charge of a single up or down pulse over its DC current times its
pulse_down_gain           width (optional, 1 when left out)
filter_r, filter_c1/c2    loop filter, ohm and F
pfd_delay_s, pfd_reset_s  detector delay from ref and reset width, s
divider_delay_s           delay from the last ring edge to fb, s
ring_start_s              delay from the release of pd to the first ring edge, s
vforce_v                  vctrl held by vforce, V
comparator_offset_v       comparator offset after auto-zero, V
reference_period_s        reference period, s
========================  =================================================================

The bench writes the fitted file as ``model.params`` in its run folder. ``tests/cases/model_typ.params``
holds a typical set for the logic bench. It is the ``model.params`` of a run of the model bench at
typical, as its first line says. To refresh it, run the model bench at typical and copy
``model.params`` from its run folder over it, with a first line that names the commit of the bench
code. The run folder also holds ``model_dc.params``, the same set without tone points, on which the
model makes its first calibration.

Characterisation
----------------

The bench characterises every block through the corner's own header and netlist, so the model always
follows the ring and pump as they are drawn at the time of the run. Each temperature gets one transient
of the shared ring bench (the ring with its bias, phase buffers, divider buffers and output loads), in
which the bench steps the control voltage, the band, the supply, the code and cal_step from window to
window. The frequency of each window is fitted to the differential zero crossings of stage 0 over its
last 60%. The temperature nearest the corner's (42 C at typical) gets the full schedule, and the other
two get the frequency and supply windows alone.

=============================  =====================================================================
Term                           How it is measured
=============================  =====================================================================
F at bands 0, 8 and 15         a window at each of 0.30, 0.55 and 0.80 V
S_r                            a 1% vdd step at 0.55 V in each band, and at 0.30 and 0.80 V in band 8
                               at the full temperature, whose shape in vctrl is given to the other
                               bands and temperatures
comp and code slopes           code +8 and -8 in band 8 at 0.55 V at the full temperature, each with
                               the supply high, nominal and high again, so that the drift of the code
                               change is removed; given to the other temperatures
header difference              cal_step at code 0 and code -8 at the full temperature, against the
                               vdd steps
R10 and B10                    a 10 MHz tone of 20 mV pp on vdd at the corner's temperature, at the
                               band, vctrl and code where the model locks at 400 and 600 MHz, and
                               at code 0
pump and filter                DC sweeps of the pump against vctrl at trim 1, an operating point at
                               each trim, the vforce level, and an AC sweep of the filter
detector                       ref and fb edges together, through kit buffers
=============================  =====================================================================

The 10 MHz terms come from the corner's own transistors at the points where the model locks. The
bench first writes ``model_dc.params`` with no tone points, runs ``jitter`` with no tone at N = 16 and
24, and reads the band, vctrl and code that the model calibrated to. Each frequency then gets one
transient of the ring bench at that band and vctrl, with the code set from power-up (so that the null
is sampled at it, as after the recalibration) and turned to 0 after the first fit span. The tone starts
from the settled nominal supply at 60 ns, 19 ns after the null sample ends.

====================  ===================================================================
Span                  Use
====================  ===================================================================
0 to 60 ns            power-up, null sample to 41 ns, ring at the case's code
60 to 70 ns           tone starts, not fitted
70 to 170 ns          one tone cycle fitted at the case's code
170 to 200 ns         code 0, not fitted
200 to 300 ns         one tone cycle fitted at code 0
====================  ===================================================================

Both spans are fitted by the supply bench's tone fit (an even clock, a drift and the tone with its
second harmonic, over whole tone cycles) to the rising crossings of stage 0, with a time step of
1/50 of the ring's period. ``R10`` is the code-0 response and ``B10`` the difference of the two
responses over the signed code. A model that keeps code 0 gets its second run at code -8.

The time step of 1/50 of a period was checked once against 1/200, on the tone run alone at typical,
600 MHz, band 3, 0.555 V and code -6 (schematic, through a scratch command bench on the bench code of
commit 6ec7e0a, the two runs at once on a loaded machine).

===============  ======================  ==========  ======================  ==========  ========
Steps a cycle    S at code -6            TIE pp      S at code 0             TIE pp      CPU
===============  ======================  ==========  ======================  ==========  ========
50               +0.0099 + 0.1374j       36.3 ps     +0.4331 + 0.1237j       119.5 ps    315 s
200              +0.0047 + 0.1431j       38.0 ps     +0.4323 + 0.1224j       119.2 ps    666 s
===============  ======================  ==========  ======================  ==========  ========

At code 0 the two agree within 0.3%. At the calibrated code 50 steps read \|S\| 3.8% low and the time
interval error 4.5% low (1.7 ps), because there the cancellation leaves a residual of the size of the
step's own error in S (0.008). The model
with these terms then runs ``jitter`` again, and it must calibrate to the same codes, since the terms
are zero at DC. A code that moves gets its own tone run and the fit is repeated, at most three times.

The comparator's offset
(1 mV after auto-zero) and the divider's delay (0.5 ns) are design values that no run measures. The
difference between the header step and a vdd step is taken on the falling side only, where a positive
raw sensitivity puts the calibrated code.

Scenarios
---------

``model/model_tb.sv`` runs one scenario per call, chosen by ``+scenario=NAME``. All but ``step``,
``header`` and ``tone`` close the loop through the logic (compile with ``-DWITH_LOGIC`` and ``rtl/*.sv``).

=========  ==========================================================================================
Scenario   What it does
=========  ==========================================================================================
step       starts locked at ``+band``, ``+vctrl`` and ``+ndiv`` with the filter settled, moves the
           reference by ``+step_ps`` and prints the phase error of ``+cycles`` reference edges
header     starts locked, auto-zeroes, asserts cal_step and latches the comparator after
           ``+settle_us``
lock       resets the logic and writes N for each N from ``+first`` to ``+last``, and prints the time
           from reset release to lock
jitter     locks and calibrates, waits ``+settle_us``, adds a tone of ``+amplitude`` volts at
           ``+tone_hz`` to the supply and prints the peak-to-peak phase of the ring against an even
           clock over the last ``+measure_us``
tone       holds vctrl at the force level with no loop, at ``+band`` and ``+code``, adds a tone of
           ``+amplitude`` volts at ``+tone_hz`` to the supply in steps of ``+step_ns`` and prints the
           ring's cycle count at every step
ramp       locks at ``+t_start``, ramps the temperature to ``+t_end`` in ``+ramp_us``, requests one
           recalibration half way, and prints slips, band changes, recalibrations completed in lock
           and the span of vctrl
=========  ==========================================================================================

From Python, ``biar.model_bench.step_response()`` runs the ``step`` scenario and returns the phase
errors. Given only a ring gain and pump currents, it writes its own parameter file for that lock point.

The bench runs ``lock`` for N = 16 to 24 at the corner's temperature, ``jitter`` at N = 16 and 24 with
a 20 mV peak-to-peak tone at 10 MHz, and ``ramp`` over six 60 C ramps in 1 ms: up from -40, 20 and
65 C and down from 125, 80 and 20 C. Each ramp starts from the N whose lock point the ramp pushes
furthest toward an edge of the control window, as the fitted tables predict. The phase margin is
computed for each pump trim at the lock point of every N, with R, C1 and C2 each 10% either way and the
detector's half-period delay.

Beside the model's jitter the bench prints the transistors' own figures at the same code, for N = 16
(400 MHz) and N = 24 (600 MHz).

===============================  ====================================================================
Figure                           Meaning
===============================  ====================================================================
dj_pp_ps, dj_pp_ps_N             model, loop closed, peak to peak; the first is the worst of both N
dj_transistor_pp_ps, _N          time interval error of the transistor tone run at the model's code,
                                 open loop, peak to peak
dj_model_error_pct               worst over both N of 100 \|model - transistors\| / transistors
model_code_N, model_sens_N       the model's calibrated code (signed) and its DC S there
tone_code_N                      code of the second tone run (the model's, or -8 for code 0)
s10_code0_mag/re/im_N            R10, complex S at 10 MHz at code 0
s10_cal_mag/re/im_N              complex S at 10 MHz at tone_code_N
s10_branch_mag/re/im_N           B10, per signed code step
cpu_s                            CPU seconds of the bench, ngspice and Icarus
===============================  ====================================================================

The row ``budget_model_supply_agreement`` holds dj_model_error_pct to 20%. The transistor figure is
open loop and the model's is closed loop, and the loop lifts 10 MHz by 3 to 7%.

Results
-------

Every figure below comes from one run of ``signoff sim signoff/biar.toml model --corner CORNER -j 1``
at each corner on the bench code of commit 6ec7e0a (schematic blocks, slow and fast with their own
``--out`` folders, two runs at once on a shared machine). The model's figures come from the model
fitted in that run, and the transistor figures from the same run's tone runs, open loop, at the
model's band, vctrl and code.

==========================================  ==================  ==================  ==================  =========
Figure                                      typ (25 C)          slow (125 C)        fast (-40 C)        Limit
==========================================  ==================  ==================  ==================  =========
lock_time_us, worst of N = 16 to 24         77.3                82.3                77.0                100
dj_pp_ps (model), N = 16 and 24             42.4, 46.1          60.4, 53.0          47.9, 36.8
dj_transistor_pp_ps, N = 16 and 24          38.7, 42.3          55.0, 48.6          43.9, 34.2
dj_model_error_pct                          9.4                 9.8                 9.2                 20
model band, vctrl (V) and code, N = 16      15, 0.532, -5       8, 0.505, -10       15, 0.394, -2
model band, vctrl (V) and code, N = 24      3, 0.547, -5        0, 0.568, -13       9, 0.584, -3
model DC S after calibration, N = 16, 24    +0.049, +0.061      +0.021, +0.075      +0.038, +0.010
S at 10 MHz, code 0, N = 16 (R10)           +0.408 + 0.129j     +0.638 + 0.145j     +0.250 + 0.156j
S at 10 MHz, code 0, N = 24 (R10)           +0.431 + 0.120j     +0.715 + 0.118j     +0.271 + 0.100j
S at 10 MHz, model's code, N = 16           +0.057 + 0.134j     +0.046 + 0.191j     +0.037 + 0.169j
S at 10 MHz, model's code, N = 24           +0.076 + 0.140j     +0.065 + 0.161j     +0.012 + 0.135j
B10 per code step, N = 16 and 24            +0.0701 - 0.0011j,  +0.0592 - 0.0046j,  +0.1062 - 0.0066j,
                                            +0.0709 - 0.0040j   +0.0500 - 0.0033j   +0.0863 - 0.0116j
transistor TIE pp at code 0, N = 16, 24     113.3, 118.6        182.3, 202.0        74.5, 73.0
ramp_slips, ramp_band_changes               0, 0                0, 0                0, 0                0, 0
ramp_recals_min                             1                   1                   1                   1 or more
vctrl in the ramps (V)                      0.505 to 0.569      0.568 to 0.598      0.357 to 0.394
CPU of the bench (s)                        1922                1691                2308
==========================================  ==================  ==================  ==================  =========

The model agrees with its own transistor tone runs within 10% at every corner and both frequencies.
It reads 7 to 10% high, of which the loop's lift of 3 to 7% at 10 MHz is part, since the transistor
figure is open loop. The deterministic jitter is met at typical (46.1 ps) and fast (47.9 ps), both
close to the limit, and misses at slow at both frequencies, on the model (60.4 and 53.0 ps) as on the
transistors (55.0 and 48.6 ps open loop at 400 and 600 MHz). After calibration S at 10 MHz is 0.135
to 0.196 in magnitude and nearly all in quadrature. The raw path's quadrature at code 0 (0.10 to
0.16) stays, and the branch adds a little of its own (B10 lags by 1 to 8 degrees). See the failure
note on the model's single lag for the fit that these figures replace.

The ramps met their rows at every corner. Every ramp kept lock, made its one recalibration and
changed no band.

The bench's CPU at typical was 1922 s: 828 s for the three DC ring runs, 825 s for the two tone
runs, 71 s for the pump and detector and 198 s in Icarus. The CI run of commit 5d0a94b took 1911 to
2185 s a corner. Dropping the old tone window and measuring the code steps at one temperature
shortened the DC ring runs from 1010 to 690 ns of simulated time, and the two tone runs add 600 ns,
so the bench is no cheaper than before and stays over its budget of 15 minutes (25 at slow). CPU
seconds rise by up to half on a loaded machine: the two tone runs took 516 s at slow and 972 s at
fast, and the full DC run 407 to 546 s.

The bench runs its independent simulations side by side, BIAR_MODEL_JOBS at a time (the
configuration sets 3): the three DC ring runs with the pump and detector, then the two tone runs (at
slow with the noise budget beside them), then the lock and ramp scenarios in Icarus. Each simulation's CPU is read from its own process, so the
figures above add up as before. At fast, on commit b92021d, the bench took 2250 s of CPU in 20 min of
wall time on a machine with five other runs, where one at a time it takes about 38 min.

Phase margin
~~~~~~~~~~~~

The phase margin is the worst over N = 16 to 24 with R, C1 and C2 each 10% either way, and the
bandwidth is the crossover without the spread. Both come from runs of
``signoff sim signoff/biar.toml model --corner CORNER -j 1`` on the pump of commit cb947e5, which has
half the leg current of the earlier pump. The plan asks for 48 degrees at the reset trim (icp = 1) and
a bandwidth of 1.1 to 1.8 MHz.

=====================================  ==================  ==================  ==================
Trim                                   typ                 slow                fast
=====================================  ==================  ==================  ==================
pump at trim 0, 1, 2, 3 (uA)           17.8, 25.5, 33.1,   22.7, 32.4, 42.0,   15.9, 22.7, 29.5,
                                       40.7                51.6                36.3
icp = 0 (deg, MHz)                     56.2, 0.85 to 0.87  55.9, 0.96 to 1.09  51.9, 0.76 to 0.90
icp = 1                                55.5, 1.17 to 1.21  49.9, 1.33 to 1.51  54.7, 1.04 to 1.24
icp = 2                                51.6, 1.49 to 1.54  43.8, 1.69 to 1.90  52.5, 1.32 to 1.58
icp = 3                                47.3, 1.80 to 1.86  38.1, 2.02 to 2.27  48.8, 1.60 to 1.91
=====================================  ==================  ==================  ==================

The pump currents are the up currents at 0.55 V. The margin at the reset trim is met at every corner.
The slow corner sets the pump current, because the bias gives its highest current there and the filter
is 10% large. See the failure note on the phase margin.

Random jitter and phase noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner the bench also estimates the random jitter of the locked 600 MHz output and its
phase noise (``biar/noise.py``). ngspice has no periodic noise analysis and its devices are silent in
a transient, so every figure here is an estimate from .noise and the ring's impulse sensitivity
function (ISF), and the bench logs it as one. The budget runs at the model's own lock point for
N = 24, with the band, vctrl and code of the calibration on the DC tables, as one task beside the two
tone runs. The other corners do not run it, because the row holds at slow alone.

You can run the budget by itself from the folder of an earlier ``signoff sim`` run of the model bench,
with that run's ``SIGNOFF_*`` variables set:
``python3 -m biar.noise model_dc.params --band 0 --vctrl 0.5018 --code -12``. Without ``--band`` and
``--vctrl`` it takes the tables' own lock point, which the logic's band search need not choose.

Method
^^^^^^

**Impulse sensitivity.** One transient of the shared ring bench (the ring with its bias, phase
buffers, divider buffers and output loads) runs at the lock point with trap and a maximum step of
1/(200 f0). A current source puts 32 kicks of 2 fC, each 10 ps wide, into r0p from 50 ns on,
2.618 nominal periods apart, so that they walk through the cycle, and then three kicks of 4 fC. For
each kick, one fit through the differential crossings of stage 2 on either side of it (a common slope,
an offset between rising and falling crossings, and a step at the kick) gives the delay that the kick
caused. The crossings within one period after a kick are left out. The delay over the charge, against
the kick's phase after the rising crossing of r0p minus r0n, is the ISF in seconds per coulomb, and a
Fourier series of order 8 is fitted to it. The stages are identical, so the ISF of r0p serves for
every node, and that of r0n is the same curve half a cycle later. The budget stops if the double kick
with the largest expected shift departs from the single kicks' ISF by more than 25%, or if any kick's
fit leaves more than 20 fs.

**Device noise.** At 12 phases of one settled cycle before the first kick, a .noise deck holds all
eight ring nodes at their transient voltages through voltage sources, with the same bias, loads, band
and code, and with null_sample held high so that the null takes its sampled value. KLU is left off.
Current-controlled sources on the holding sources give each device's noise current into r0p, into
r0n, and into both together, from 1 kHz to 1 GHz. The three together give the cross term of the two
nodes at each phase, so a device that feeds both sides, such as a tail, keeps its correlation.

**Combination.** The ring's sources go through the ISF as in Hajimiri and Lee, "A General Theory of
Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998). For each device, the weighted density
Γp² Sp + Γn² Sn + 2 Γp Γn Re(Spn) is averaged over the cycle at the carrier, which is the white noise
that folds through the ISF's rms. The signed mean of Γp √Sp ± Γn √Sn over the cycle is taken at each
offset, which is the noise that upconverts through the ISF's mean, flicker above all. The sign
between the two nodes comes from the cross term at 10 kHz, and a device's current into one node is
taken to keep its sign over the cycle. A device of stage 0 (inverters, latch, tail devices, band
switches and the loads on r0p and r0n) stands for four independent copies. A shared device (the
ring's bias, compensation branch and header, and the bias block) moves all four stages at once, so
its upconverted part counts 16 times and its white part four times. The tail and bias noise thus
goes through the ISF and not through a measured df/dI. The oscillator's phase PSD is f0² times the
delay-rate PSD, divided by the offset squared.

**Reference side.** Each source is referred to the detector as phase:

* Pump: .noise of the pump with both legs on at the reset trim (icp = 1), vctrl held at the lock
  point and the bias from the bias block. In lock both legs are on for the detector's reset width
  in each period (899 ps at slow, duty d of 2.2%), so d² of the low-frequency density and d (1 - d)
  of the white density are taken, over Icp / 2π.
* Filter resistor: .noise of the loop filter alone at vctrl, driven by a current source, gives the
  rppd's thermal and 1/f noise as a voltage at vctrl, which acts through the oscillator's gain.
* Bias block: its noise reaches the pump through the pump deck and the ring through the ring decks,
  and its row adds both paths as if they were independent.
* Divider and PFD: these are not simulated. The floor assumes kT/C on 12 gate edges of 10 fF each,
  with edges of 50 ps over 0.8 of vdd, as white phase noise at 25 MHz.
* Reference: the IP has no input buffer of its own, so the reference source's floor is an
  assumption, -150 dBc/Hz and flat.

**Loop.** G = Icp Kv Z(s) / (N s) with the detector's half-period delay, as in the phase margin
above, from the pump current at the reset trim, the gain of the fitted tables at the lock point, the
fitted filter and N = 24. The oscillator's sources are shaped by \|1 / (1 + G)\|², and the filter
resistor's with them. The reference side is shaped by \|N G / (1 + G)\|². S_φ is integrated on 241
points, spaced evenly in log from 10 kHz to 12.5 MHz, and the jitter is
rj = sqrt(2 ∫ L df) / (2π f0) with L = S_φ / 2 and f0 = 600 MHz.

============================  ================================================================
Figure                        Meaning
============================  ================================================================
rj_rms_ps                     random jitter estimate, 10 kHz to 12.5 MHz, closed loop
pn_1mhz_dbc                   L at 1 MHz offset, closed loop
rj_SOURCE_ps                  each source group's own jitter, closed loop
rj_SOURCE_share_pct           that group's share of rj_rms_ps squared
isf_rms_s_per_c, _mean_       rms and mean of the fitted ISF of r0p
isf_linearity                 the double kick's shift over twice the single kicks' ISF there
isf_frequency_mhz             the ring's frequency in the kicked run
cpu_noise_s                   CPU of the budget's ngspice runs
============================  ================================================================

The budget writes ``noise/noise_psd.csv`` (L by source and in total against offset) and
``noise/noise_summary.json`` into the run folder. ``make noise`` runs the bench at slow and draws
``doc/phase_noise.png`` from them with ``benches/plot_noise.py``, and ``make noise-plot`` draws it
again from the last run.

Budget at the slow corner
^^^^^^^^^^^^^^^^^^^^^^^^^

Every figure below is an estimate from one run of
``signoff sim signoff/biar.toml model --corner slow -j 3`` on commit f82fdfc, with the extracted
ring and the other blocks as schematics, at 1.14 V and 125 C. The lock point is band 0,
vctrl 0.5018 V and code -12, where the kicked ring ran at 603.6 MHz. The loop values are 32.5 uA,
601 MHz/V, 12.30 kohm, 66.07 pF and 2.764 pF.

The random jitter estimate is 6.61 ps rms, against 15 ps in the specification and the plan's
budget of 8 ps, and L at 1 MHz is -99.6 dBc/Hz. The ISF has an rms of 677 s/C and a mean of
-51 s/C, each kick's fit left 5.4 fs or less, and the double kick gave 0.887 of the single kicks'
ISF at its phase.

========================  ================  ========
Source                    Jitter (ps rms)   Share
========================  ================  ========
ring bias and tail        4.14              39.1%
ring stages               3.67              30.8%
filter resistor           2.93              19.6%
pump                      1.49              5.1%
compensation branch       1.39              4.4%
reference (assumed)       0.53              0.7%
ring header               0.24              0.1%
ring loads                0.21              0.1%
bias block                0.15              0.1%
divider and PFD (assumed) 0.07              0.0%
total                     6.61              100%
========================  ================  ========

The three largest sources are the ring's tail and bias, the ring's stages and the filter resistor.
The devices that carry most of the upconverted flicker are the stages' tail devices and their
minimum-length inputs. Each figure below covers the device in all four stages, closed loop, and
the nets are as the extraction lists them.

=============  ==================  ==========================  ================  ==============
Device         Schematic name      Nets                        Flicker (ps rms)  All (ps rms)
=============  ==================  ==========================  ================  ==============
xring.x54      xmpt, PMOS tail     vddr pbias xs0_top vddr     2.21              3.09
xring.x103     xmp2, PMOS input    r0n r3p xs0_top vddr        1.72              1.90
xring.x246     xmp1, PMOS input    r0p r3n xs0_top vddr        1.68              1.86
xring.x330     xmnt, NMOS tail     vss nbias xs0_bot vss       1.11              1.66
xring.x93      xmn2, NMOS input    r0n r3p xs0_bot vss         1.09              1.30
xring.x16      xmn1, NMOS input    r0p r3n xs0_bot vss         1.06              1.27
=============  ==================  ==========================  ================  ==============

The PMOS tail (l = 0.26 um, twice the minimum) is the largest single source, and flicker is half of
its own jitter squared. The inputs are at the minimum length that the slow corner's speed needs, and
flicker is 69 to 82% of theirs.

The bench took 1370 s of CPU and 691 s of wall time in this run, of which the budget took 360 s
(308 s for the kicked transient and about 4 s for each of the 12 noise decks). A run of the same
budget on commit 0142cae, on a busier machine, gave the same figures in 1757 s of CPU and 899 s of
wall time, of which the budget took 493 s. The bench without the budget took 1235 s and 598 s on
commit 22b067e. The budget therefore adds 360 to 490 s of CPU and about 5 minutes of wall time, and
the bench at slow stays within its 25 minutes only on a quiet machine. The other figures kept their
values (dj_pp_ps 51.77 ps, lock_time_us 81.98 us, dj_model_error_pct 9.60%).

.. image:: phase_noise.png

Limits of the estimate
^^^^^^^^^^^^^^^^^^^^^^

* The devices' noise is taken at 12 bias points with the ring's nodes held, so the internal nodes
  (top, bot, pbias) sit at their DC values there and not at their values in the cycle.
* The sign of a device's current into one node is taken to hold over the cycle, which sets the mean
  of the ISF that its flicker sees.
* The white part uses each device's density at the carrier for every harmonic.
* The bias block's two paths, and the compensation branch's sampled null, are taken as independent.
* The reference floor and the divider's and detector's jitter are assumptions, not simulations.
* Supply noise and the header's regulation against it are not part of the budget.

Limits of the model
-------------------

* The DC sensitivities are taken 5 to 12 ns after each supply step, so they hold whatever part of a
  slower term the windows saw. The 10 MHz terms are exact at 10 MHz and at DC only, and the response
  between follows the two high-pass sections.
* The 10 MHz terms are fitted at the corner's temperature and at the two lock points. Elsewhere the
  nearest point's terms are used, and on the side of the code that the point did not measure the
  branch's 10 MHz term is the same per signed step.
* The code slopes and the header difference are measured at one temperature and used at all three.
* The code change's own tail (30 ns and more on the falling side) is not modelled. The model moves its
  frequency at once when the code changes.
* The null of the compensation legs does not droop.
* Band and vctrl dependence of the compensation slopes follows the tail current alone, and the slopes
  are measured at band 8 and 0.55 V.
* The divider's delay and the comparator's offset are design values.
* The model has no noise.
