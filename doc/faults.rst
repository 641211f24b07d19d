Planted faults
==============

Each sign-off configuration carries slips that a designer could make, planted as patches in
``tests/faults/``. For every ``[[fault]]`` entry, ``signoff run`` applies the patch to a copy of the
project with ``patch -p1``, runs the named row again at every corner, and counts the fault as caught
only when that row passes on the clean tree and fails in the copy. A run that crashes is no catch.
The patches are never applied to the product itself.

Each patch begins with lines that say it is a deliberate test bug and what it changes.
``tests/test_faults.py`` checks those lines and that every patch still applies to the tree, so a
patch must be made again with ``git diff`` whenever the lines around it change.

The faults
----------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that catches it
     - Clean
     - Patched
     - Run
   * - ``bias_resistor_half_length``
     - the bias cell's resistor xr drawn 17 um long in place of 34 um
     - budget_bias_sensitivity_ring (0.01 or less)
     - 0.0082 worst (fast, 125 C)
     - 0.44 (slow, 125 C), 0.118 (typical, 125 C), 0.063 (fast, 125 C), 0.0127 (slow, -40 C)
     - bias bench at every corner and both temperature ends, schematic of commit 4de7310, clean and in
       a patched copy
   * - ``comparator_load_filter_to_vss``
     - the comparator's first-stage load filter capacitor xcf1 returned to vss in place of vdd
     - budget_comparator_decisions (no wrong decision)
     - 0 wrong decisions at every point
     - 6 wrong decisions at every point
     - comparator bench at every corner and both temperature ends, schematic of commit
       4de7310, clean and in a patched copy
   * - ``lock_slip_rearmed_every_window``
     - the lock monitor takes its expected count afresh every 64 reference cycles
     - logic_bench (no failed check)
     - 0 failures
     - 5 failures
     - logic bench, commit e94c5d4 (the control logic guide gives the cases)
   * - ``ring_stage_inputs_swapped`` (``signoff/ring.toml``)
     - stage 1 of the drawn ring with its two inputs exchanged
     - lvs
     - passes
     - fails
     - faults check of the CI run of commit 4de7310

The two circuit faults are aimed at short benches, because a fault reruns its row at every corner.
The bias bench takes about 5 s a corner and the comparator bench about 40 s.

The bias resistor at half length
--------------------------------

With xr at half its resistance the beta multiplier runs at about three times its current (21.9 in
place of 7.3 uA at the typical corner and -40 C, 47.5 in place of 14.5 uA at the fast corner and
125 C). When hot, its outputs then follow vdd with a sensitivity of 0.063 to 0.44. The cold runs stay
under the row's 0.01 except at the slow corner, so the row is caught at four of its six points.

.. list-table:: Bias testbench, ring output, clean and patched (schematic)
   :header-rows: 1

   * - Corner
     - Temperature
     - Current, clean (uA)
     - Sensitivity, clean
     - Current, patched (uA)
     - Sensitivity, patched
   * - typical
     - -40 C
     - 7.307
     - 0.0056
     - 21.891
     - 0.0081
   * - typical
     - 125 C
     - 13.752
     - 0.0060
     - 43.845
     - 0.1185
   * - slow
     - -40 C
     - 6.440
     - 0.0074
     - 19.200
     - 0.0127
   * - slow
     - 125 C
     - 12.536
     - 0.0061
     - 39.433
     - 0.4424
   * - fast
     - -40 C
     - 8.397
     - 0.0046
     - 25.334
     - 0.0064
   * - fast
     - 125 C
     - 14.542
     - 0.0082
     - 47.457
     - 0.0627

The same slip in the loop model
-------------------------------

The model bench takes the pump's currents and the ring's tables from block runs that include the
bias cell, so the slip reaches the loop model as well. The patched figures come from one run of the
model bench at the typical corner, ``signoff sim signoff/biar.toml model --corner typ -j 3``, in a
copy of commit 4de7310 with the patch applied. The clean figures are the model bench's at the
typical corner in the CI run of the same commit. Both fit the model to the extracted ring and the
schematics of the other blocks.

.. list-table:: Model bench at the typical corner, clean and patched
   :header-rows: 1

   * - Figure
     - Clean
     - Patched
   * - Deterministic jitter, dj_pp_ps (jitter_deterministic, 50 ps or less)
     - 43.24 ps
     - 57.30 ps, missed
   * - Model against its own transistor tone run, dj_model_error_pct (budget_model_supply_agreement, 20% or less)
     - 8.33%
     - 39.77%, missed
   * - Transistor tone run at the model's code, open loop, N = 16
     - 39.92 ps
     - 41.00 ps
   * - Lock time from reset, lock_time_us (lock_time, 100 us or less)
     - 77.02 us
     - 74.22 us
   * - Cycle slips, band changes and fewest recalibrations in the ramps
     - 0, 0 and 1
     - 0, 0 and 1
   * - Pump current up, reset trim
     - 25.5 uA
     - 76.3 uA
   * - Phase margin at the reset trim, R and C 10% off
     - 54.6 degrees
     - 27.1 degrees
   * - Loop bandwidth at the reset trim, N = 16 to 24
     - 1.14 to 1.29 MHz
     - 2.88 to 3.32 MHz
   * - Ring at 42 C, band 8, vctrl 0.55 V
     - 541.8 MHz
     - 558.9 MHz

The pump's current triples, so the loop's bandwidth grows from about 1.2 to 3 MHz and its phase
margin falls to 27 degrees. The transistors' open-loop answer to the 10 MHz tone moves by only
1.1 ps, so almost all of the rise in jitter comes from the loop around the ring.
The model's jitter row and its agreement row both fail, while lock time and the ramps still pass.
The model bench was run at the typical corner alone, because it takes about 20 CPU-minutes a corner.

The comparator's load filter on the wrong rail
----------------------------------------------

Each stage load of the comparator takes its gate from its own RC filter, whose capacitor returns to
vdd so that the gate follows a vdd step at once. With the first stage's capacitor on vss, the gate
holds still while the supply steps, so the load's current moves by the step and the first stage reads
it as an input. The comparator bench steps vdd by 4.5 to 6.7 mV through 1 ohm after each auto-zero,
and it then reads an offset of 1.1 to 1.4 mV, more than the 0.5 mV cases. The offset below is the
one that the bench prints (offset_mv), taken at the first stage from each pair of 0.5 mV cases.
Each point has 18 decisions, six cases on each of three comparators.

.. list-table:: Comparator testbench, clean and patched (schematic)
   :header-rows: 1

   * - Corner
     - Temperature
     - Wrong decisions, clean
     - Offset, clean (mV)
     - Wrong decisions, patched
     - Offset, patched (mV)
   * - typical
     - -40 C
     - 0
     - 0.130
     - 6
     - 1.215
   * - typical
     - 125 C
     - 0
     - 0.022
     - 6
     - 1.132
   * - slow
     - -40 C
     - 0
     - 0.183
     - 6
     - 1.169
   * - slow
     - 125 C
     - 0
     - 0.118
     - 6
     - 1.108
   * - fast
     - -40 C
     - 0
     - 0.020
     - 6
     - 1.173
   * - fast
     - 125 C
     - 0
     - 0.187
     - 6
     - 1.389

The loop model does not characterise the comparator, so this fault does not move the model.

Running a fault by hand
-----------------------

You can check a fault as signoff does without running the whole configuration. Copy the project
to a scratch folder, apply the patch there, and run the row's bench at each corner::

    patch -p1 --batch --forward < tests/faults/bias_resistor_half_length.patch
    signoff sim signoff/biar.toml bias --corner typ -j 1

Run the same bench on the clean tree as well. ``signoff sim`` runs both temperature ends of a row
with ``at``, and exits 1 when a row is missed.

Slips that were tried and not kept
----------------------------------

A shortened reset delay chain in the detector was the first candidate for the second fault. The
chain was cut to one gate, and in a second trial drawn at the minimum length of 0.13 um. Both
still leave up and dn on together for 277 ps or more at every corner, far above the plan's 150 ps,
because the rest of the reset path is long enough by itself. The figures below are the
time that up and dn are both on with ref and fb aligned. They come from a scratch bench that ran
the model bench's detector deck (the detector loaded by its pump, filter and bias cell) at every
corner and both temperature ends, on the schematic of commit 4de7310. The shortest of the two
temperature ends is given.

.. list-table:: Detector outputs both on, ref and fb aligned (schematic)
   :header-rows: 1

   * - Corner
     - Clean (ps)
     - Chain of one gate (ps)
     - Chain at 0.13 um (ps)
   * - typical, -40 C
     - 570.9
     - 381.8
     - 382.9
   * - slow, -40 C
     - 759.5
     - 525.3
     - 539.6
   * - fast, -40 C
     - 441.0
     - 283.3
     - 276.6

Neither slip gives a dead zone, so neither was kept as a fault. Three slips in the bias cell were
also run on the bias bench. The ring's output drawn without its cascode is caught at every point
(sensitivity 0.049 to 0.072), but it moves the ring's tail only through the bias share of it, so it
would barely move the model. The K device drawn with two units in place of four, and the resistor
drawn at twice its length, run the cell near or below 5 uA, the current at which the bench times
its start-up, so the bench prints no figure at most of its points. A run that prints nothing counts
as a crash, not as a catch.
