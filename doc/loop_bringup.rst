Loop bring-up
=============

The loop was first closed on behavioural blocks and then on transistors. This page records what was
run at each step and what each step changed.

Behavioural loop
----------------

``benches/loop_behavioural.sp`` closes the loop with an XSPICE tristate PFD (150 ps reset delay), a
behavioural pump of 50 uA, the planned filter (R = 11 kohm, C1 = 60 pF, C2 = 2.5 pF), an oscillator
phase integrator at 600 MHz with a gain of 0.7 of f per volt, and a divide-by-24. Started at the lock
point with the reference displaced by 1 ns, it settles to within 5 ps in 4 us and takes 2.5 s of CPU.
This deck fixes the loop's constants for the model.

The same behavioural blocks were then given the transistor cells' ports, so that the loop bench
could run any set of them in place of the cells. With every block behavioural, the loop bench settled
to within 100 ps 640 ns after the first edge, with a largest overshoot of +147 ps at 360 ns and 26 ps
left at 1.44 us. Its run of 1.5 us took 322 s of CPU, because the steep behavioural edges force about
245 time steps a cycle. Those models were dropped with the two-run bench, and
``benches/loop_models.spice`` now holds its phase-domain ring.

Block by block
--------------

With the pump, filter, PFD, bias and comparator on transistors and the ring, divider and phase buffers
behavioural, a 2 us run had not finished after 30 minutes, and so was stopped. The behavioural ring's
edges drive the transistor cells into small time steps, and the swap brought no figure. The full
transistor loop was run next, and the following findings came from it.

* With the PFD's dynamic node left to the operating point, the divider's output sat high and the PFD
  started in its down state, so the pump pulled vctrl from 0.70 to 0.59 V in the 28 ns before the
  first reference edge. The loop bench then preset the PFD's dynamic nodes to the idle state. The
  PFD now holds itself idle while pd or vforce is asserted, so the benches start it with pd and set
  no node of it.
* The preset band and vctrl depend on the bias having settled. Starting the ring from a 1 ns supply
  ramp and releasing it 60 ns later gave frequencies up to 12% low, because the beta multiplier needs
  up to 300 ns to settle after a fast ramp. The ring benches start from the operating point, with pd
  asserted and released at 1 ns, as the start-up sequence releases it after the bias has settled.
* A 300 ns piece of the transistor loop took about 10,300 accepted and 1,700 rejected time steps with
  trap, reltol = 1e-3 and a 33 ps step limit, 383 s of CPU with four runs sharing the machine. With
  trtol = 20 it took 9,200 accepted and 3 rejected steps in 290 s, and a ring run with that setting
  agreed with a run at reltol = 1e-4 and 10 ps steps within 0.25% of frequency. Looser settings
  (reltol = 2e-3, 67 ps) moved the frequency by 1% and were not taken. KLU gave no gain.

Two-run loop bench
------------------

The loop bench (``python3 benches/loop.py loop``) judges lock, power and the model's agreement at
every corner from two runs, as the specification allows where a whole transistor run would take over
30 minutes a corner. The filter's zero leaves a tail with R C1 = 0.66 us, so a whole run that settles
would take hours. The bench first characterises the blocks that it replaces, from its own runs at the
corner, because benches share no results.

.. list-table::
   :header-rows: 1
   :widths: 13 27 27 33

   * - Run
     - On transistors
     - Length
     - Gives
   * - ring
     - ring with its real loads, as in the ring bench
     - five bands at 0.55 V, then three levels 50 mV apart around the lock point (10 and 20 ns
       windows)
     - the band nearest 600 MHz at 0.55 V, f(vctrl) and its slope at the lock point, the ring's vctrl
       load
   * - pump
     - bias, pump, comparator
     - two operating points with vctrl held at the lock point
     - up and down currents
   * - settling
     - PFD, pump, filter, bias, comparator
     - until it settles, 2 us at least and 6.4 us at most
     - ``lock_error_ps``, the settled vctrl and C1 voltages, the lock offset
   * - acquisition
     - PFD, pump, filter, bias, comparator
     - 4 us from a whole band step fast
     - ``acquire_error_ps``, ``acquire_peak_ps``
   * - pulse
     - PFD, pump, filter, bias, comparator
     - six reference cycles with fb one ring cycle wide, four of them offset from the lock point
     - the charge that single up and down pulses deliver, as pump currents, and the detector's delay
       and reset
   * - transistor
     - every block (``biar_core``)
     - two probes to the first fb edge, then ten reference cycles
     - ``power_mw``, the ring cycles in each fb period, the step response
   * - model
     - none (``biar_model`` in Icarus)
     - ten reference cycles
     - ``step_error_pct``

Settling run
~~~~~~~~~~~~

The ring, its buffers and the divider are replaced by ``ring_phase`` in ``benches/loop_models.spice``.
An XSPICE ``d_osc`` runs at f(vctrl)/24 from a table of the fitted quadratic, high for one ring cycle
in 24 as the divider's pulse is, every XSPICE delay is set, and a ``dac_bridge`` with 50 ps edges
drives ``fb`` through 500 ohm and a ``sg13g2_buf_2``. vctrl is
loaded with the capacitance that the ring's vctrl input drew in the fit run (185 fF at every corner),
and the bias output with the ring's input mirror. The run starts from the operating point with pd
asserted, so the PFD is held idle with no preset on its nodes. vctrl and C1 are preset to the fitted
lock point, pd is released at 1 ns, and the reference comes 1 ns after the first fb edge.

The run is settled at the first reference edge, 2 us or more after the first one, where the errors of
the last ten reference cycles lie within 2 ps of each other. ``lock_error_ps`` is the largest
magnitude of those ten errors, and their mean is the lock offset that the transistor run starts from.
A test of the change over ten cycles would stop on the undershoot, because the error passes a flat
turning point long before it settles. From 2 us after the first reference edge on, ngspice writes its
table every two reference cycles, and the bench stops the run at the first table that holds a settle
point. A run that has not settled by 6.4 us fails.

A phase integrator built from a behavioural current source (the excess phase on a 1 F capacitor, with
a tanh edge) was tried first. Its fb edges moved by tens of ps from cycle to cycle with the time step,
and its errors never held within 2 ps over ten cycles in 6.4 us. The ``d_osc`` places each edge as an
event. At the typical corner, runs with 200 ps and 50 ps step limits ended 0.1 ps apart (-69.8 and
-69.7 ps after 2.4 us), so the bench uses 200 ps.

Acquisition run
~~~~~~~~~~~~~~~

The acquisition run is the settling run's deck started as the band search can leave the loop. The
band search keeps the slowest band that runs fast at the forced vctrl, and adjacent bands step by up
to 6.08%, so vctrl and C1 are preset where the fitted ring runs 6.1% fast. The reference again comes
1 ns after the first fb edge, so fb leads from the start and gains on the reference each cycle until
the pump has pulled the ring back. The run lasts 4 us with no early stop. ``acquire_error_ps``, the
largest error over its last ten reference cycles, is held to the lock limit of 100 ps by the project
row ``lock_acquire``, and ``acquire_peak_ps`` gives the largest lead on the way. The per-edge errors
are written to ``acquire_edges.csv``. A start from reset on transistors would take hours, so the
model's lock time covers the band search and calibration, and this run covers the detector, pump and
filter on transistors through the acquisition that follows them.

Transistor run
~~~~~~~~~~~~~~

The analog top starts from the operating point with pd asserted and vctrl and C1 preset, and pd is
released at 1 ns. The ring's start couples charge onto vctrl through its control input. At the typical
corner vctrl jumped from 0.5376 to 0.578 V within 1 ns of the release and was still 12 mV high at the
first fb edge, so the first cycle corrected 118 ps where the model corrected 387 ps. In the real
start-up vforce holds vctrl while pd falls, so this is a hazard of the bench alone. The bench
therefore probes the run up to its first fb edge and presets vctrl and C1 so that the coupled charge
brings them to the settled voltages at that edge. The filter is linear while the PFD is idle, so the
charge moves the common mode once and the difference decays with R C1 C2 / (C1 + C2). Lower presets
move the first fb edge (by 0.39 ns for 54 mV at the typical corner), so a second probe corrects again
from that edge. The first probe stops at its first fb edge. The second places a reference edge 2 ns
after the first probe's fb edge and stops there, which gives the reference buffer's delay. The run's
own first fb edge is predicted on the line through the two probes' vctrl presets and edges (-2.0,
+0.2 and +0.8 ps from the run's edge at typ, slow and fast in the runs below). A run whose first fb edge lands more than 10 ps
from the prediction is repeated once with the reference placed from that edge, and fails if the edge
moves again. The divider resets itself while vddr is low, so fb first rises on the seventh ring cycle
after the pd release (see the failure note on the divider's start state).

Every deck of the bench skips gmin stepping (``gminsteps=0``). Gmin stepping failed on each of them
before source stepping found the operating point, and it cost 26 s of the 33 s operating point of the
analog top. Source stepping alone finds the same point within 17 uV.

The reference source must not be moved while the run is paused. A pulse whose delay is changed by
``alter`` after the start gets no time-step breakpoint at its next edge, so ngspice steps over the
edge's corners, and the reference buffer's delay read 143.0 ps in place of 137.0 ps.

A probe's reference edge must come after the first fb edge. The PFD is live from the pd release, and
an earlier reference edge pumps vctrl up until fb arrives. With the reference at 5 ns, the first fb
edge moved by 3.2 ns between the probe and the run, and the run started 2.2 ns late instead of 1 ns
early.

The reference is placed 1 ns later than where it sits in lock (the first fb edge less the lock
offset), and the run lasts ten reference cycles. It must show exactly N = 24 ring cycles (ph0 edges)
in every fb period, because a reference period may hold N + 1 while the loop corrects, and its error
from the lock offset must fall to half of the step or less, with the first correction in the right
sense. The bench fails and prints no figure otherwise. ``power_mw`` is the mean power drawn from
``vdd`` between the first and the last reference edge.

Model comparison
~~~~~~~~~~~~~~~~

The loop model runs the same step from the transistor run's first error less the lock offset. Its
oscillator gain is the slope of the fit at the lock point, its pump currents are the measured DC ones,
and the detector's delay and reset are measured at the two lock events of the pulse run (the mean of
ref to up and fb to dn, and the time from the later of the two to up falling). A pulse that runs alone delivers less charge than
the DC current times its width, because fb is one ring cycle wide and the pump's idle node shares
charge with vctrl when the second switch closes. The pulse run measures that charge, and the model
applies it as a gain on the pump current only while one pulse runs alone, so its lock point stays
where the DC currents put it. Its filter takes the corner's passives (1.1 times typical at the slow corner, 0.9 at the fast)
with the ring's vctrl load and the 15 fF wire added to C2. ``step_error_pct`` is the largest
difference between the two responses over the ten cycles, as a share of the step.

Results
~~~~~~~

Every figure below comes from the schematic, in ``signoff sim signoff/biar.toml loop --corner
CORNER -j 1`` at N = 24 (600 MHz), at typ and fast on commit 37a2bc2 and at slow on commit e4ebe47,
whose fit windows were 20, 12 and 12 ns (see the failure note on the loop bench's ring windows). The
CI run's figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ, 1.2 V, 25 C
     - slow, 1.14 V, 125 C
     - fast, 1.26 V, -40 C
   * - ``lock_error_ps`` (limit 100)
     - 1.47
     - 2.08
     - 5.24
   * - lock offset (ps)
     - -0.91
     - 0.95
     - -4.60
   * - settling run, reference cycles
     - 60
     - 64
     - 52
   * - pump up and down at the lock point (uA)
     - 25.50, 25.52
     - 32.49, 32.74
     - 22.60, 22.50
   * - vctrl at the first fb edge, from the settled value (mV)
     - +0.53
     - +0.55
     - +0.69
   * - ring cycles in each of the ten fb periods
     - 24
     - 24
     - 24
   * - ``power_mw`` (limit 28 at typ)
     - 6.350
     - 5.465
     - 7.592
   * - ``step_error_pct`` (limit 20)
     - 8.24
     - 12.04
     - 12.00
   * - CPU of the whole bench
     - 1298 s
     - 1071 s
     - 1367 s

The CI run of commit 5d0a94b gave a lock error of 1.47, 2.16 and 5.24 ps and a step error of 8.27,
12.20 and 12.01% at typ, slow and fast, and 6.35 mW. The lock error moves by about 1 ps with any
change of the settling run's time steps or of its fitted ring (a run at a 1 ns step limit read 4.54
ps at typ where the 200 ps one read 1.47 ps, and the 12 ns fit windows gave 2.47 ps), because the
settle point is the first edge at which the spread falls under 2 ps. With the 20 ns fit windows the
runs of commit 37a2bc2 gave 1.47 ps at typ and 5.24 ps at fast, as before the cut.

The CI run of commit d664eee, with the detector that holds each output until the reset and fb as
the divider's pulse, gave a lock error of 8.69, 6.18 and 2.79 ps, a lock offset of -8.12, -5.38
and +2.32 ps and a step error of 10.65, 6.88 and 13.08% at typ, slow and fast. Its acquisition run
ended within 2.32, 16.78 and 6.89 ps over its last ten reference cycles, after fb had led by up to
8.45, 7.74 and 9.19 ns.

Cost
~~~~

The table gives the CPU of each run at the typical corner before the bench's cost was cut (commit
f470113) and after it (commit 37a2bc2), in ``signoff sim ... loop --corner typ -j 1`` on the eight-core
machine while other runs kept all its cores busy. The ten-cycle run simulates the same 13119 time
points in both and took 804 and 816 s, so the two ran under about the same load. An earlier run of
commit f470113 on a less loaded machine took 1381 s (756 s for the ten-cycle run).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - f470113
     - 37a2bc2
   * - ring: band search, then the fit
     - 204 s (152 ns)
     - 179 s (152 ns)
   * - pump currents, two operating points
     - 12 s
     - 3 s
   * - detector delay and reset
     - 32 s
     - in the pulse run
   * - charge of single pulses
     - 84 s
     - 71 s
   * - settling run
     - 197 s (3.2 us)
     - 150 s (2.43 us)
   * - probes to the first fb edge
     - 260 s (three)
     - 80 s (two)
   * - whole loop, ten reference cycles
     - 804 s
     - 816 s
   * - total
     - 1593 s
     - 1298 s

The ten-cycle run alone takes 670 to 820 s: 51.4 time steps a ring cycle over about 420 ns, four Newton
iterations a step and about 9.5 ms an iteration, nearly all of it in the transistor models. The bench
therefore stays above the plan's 15 minutes a corner, and its cost stands on the pending list.

With DC pump currents in the model, the slow corner had missed the specification's 20% (see the
failure note on the loop model's agreement at the slow corner). The ring's lag behind vctrl (1.43, 1.11
and 0.81 ns at slow, typ and fast in the earlier runs) moved the figure by 0.3 points or less, so the
model has no ring lag.

The lock offset was -70 ps at typical, -96 ps at slow and -44 ps at fast before the detector's outputs
were both driven by inverters. See the failure note on the lock offset.

Long single run
~~~~~~~~~~~~~~~

``make loop-long`` keeps the single run of the whole transistor loop: the same ring fit and probes,
then 40 reference cycles (1.6 us) from the fitted lock point with the reference 1 ns late. It prints
its figures under names that no row judges (``long_lock_error_ps``, ``long_drift_ps`` and so on). On
the first-cut blocks that run took 25 to 39 CPU-minutes a corner, and its last ten errors at the
typical corner were still drifting by about 0.3 ps a cycle. On the present blocks (extracted ring) it ran to its end at the typical corner in a clean clone of
commit dfb672f (``make loop-long``, 48 CPU-minutes, 43 of them in the long transient, beside a CI run).
From the 1 ns step the error crossed zero between reference cycles 5 and 6, overshot to +245 ps at
cycle 11 and then decayed on the filter's slow tail to +33.7 ps at cycle 40. Every fb period held
exactly 24 ring cycles. Its figures were long_lock_error_ps = 62.2 (the largest error of the last ten
cycles), long_drift_ps = -28.5 over those cycles, long_settling_ns = 1040 and long_power_mw = 6.451.
The run therefore agrees with the two-run bench in count and sign, and shows again that a single run
of 1.6 us ends on the tail, not in lock.
