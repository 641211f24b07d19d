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
is on, 5 ns while the filter settles). The divider makes fb toggle every N/2 ring cycles and delays it by
the divider delay. The detector sets up on ref and dn on fb after its own delay and clears both a reset
delay after both are set. The comparator samples vctrl on each edge of ``az`` and, on the rising edge of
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
configuration sets 3): the three DC ring runs with the pump and detector, then the two tone runs, then
the lock and ramp scenarios in Icarus. Each simulation's CPU is read from its own process, so the
figures above add up as before. At fast, on commit b92021d, the bench took 2250 s of CPU in 20 min of
wall time on a machine with five other runs, where one at a time it takes about 38 min.

Random jitter (``rj_rms_ps``) is not built and the bench prints no such figure.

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
