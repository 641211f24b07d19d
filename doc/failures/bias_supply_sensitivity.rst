Bias current follows the supply
===============================

The figures in this paragraph come from the bias testbench on versions of the cell before commit
47fba4a. With plain cascodes the bias currents moved 0.04 to 0.12 of the supply change, because the
long-channel lv NMOS has an Early voltage near 2 V (2.8% of current per 50 mV at l = 2 um). A
regulated cascode on the K branch and equal drain voltages on every PMOS source brought the
sensitivity to 0.006 at the typical corner. Removing two cascodes that left saturation at 1.08 V and
125 C kept it working at low supply. That cell still read 0.018 at the fast corner and 125 C, and
0.011 at the typical corner and 125 C, against the plan's 0.01.

Two leaks of vdd into the core set the hot figures. At the fast corner and 125 C the K-branch device
xmn2 sits with 0.1 V across it, where its current moves 0.48% per mV of drain voltage. Its drain y2
is held by xmaux, whose feed xmpn had its drain on a ground-referenced node, so its current, and with
it y2, rose with vdd. The second leak was the start-up pull-downs on vp and vpc. Their gates rest a
few millivolts above vss, and when hot their leakage grew with the drain voltage and so with vdd.

The feed of xmaux is now cascoded from vpc, and the start-up pull-downs have their sources on sr, so
that their gates sit 0.05 to 0.11 V below their sources in operation. No current moved by more than
0.85%. The start-up after a 20 ns ramp takes up to 256 ns to half current when hot, against 72 ns
before, and every corner is within 0.02% of its final current 1 us after the ramp.

The figures below come from the bias testbench on the schematic, run with ``signoff sim`` on commit
47fba4a at each corner and at both temperature ends (plus and minus 5% of the corner's supply), and at
the typical corner and 25 C. The figures before the change come from the same deck with the same
corner models, run by hand on the cell before that commit. The bias bench on commit f470113, whose
circuits are those of the CI run of commit 5d0a94b, gives the same figures after the change at the
six corner and temperature ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Sensitivity before
     - Sensitivity after
     - Current before (uA)
     - Current after (uA)
   * - typical
     - 25 C
     - 0.0058
     - 0.0046
     - 9.716
     - 9.710
   * - typical
     - -40 C
     - 0.0069
     - 0.0056
     - 7.313
     - 7.307
   * - typical
     - 125 C
     - 0.0111
     - 0.0060
     - 13.794
     - 13.752
   * - slow
     - -40 C
     - 0.0091
     - 0.0074
     - 6.444
     - 6.440
   * - slow
     - 125 C
     - 0.0088
     - 0.0061
     - 12.549
     - 12.536
   * - fast
     - -40 C
     - 0.0057
     - 0.0046
     - 8.405
     - 8.397
   * - fast
     - 125 C
     - 0.0179
     - 0.0082
     - 14.667
     - 14.542

The attempts that were not kept are listed with their worst figure over the same seven runs, each
on the cell of commit 47fba4a with the one change.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst sensitivity
     - Why it was not kept
   * - Cascoded feed of xmaux alone
     - 0.0111 (fast, 125 C)
     - misses the budget
   * - Start-up sources on sr alone
     - 0.0152 (fast, 125 C)
     - misses the budget
   * - Cascoded feed and start-up pull-downs of w = 0.15 um, l = 4 um on vss
     - 0.0088 (fast, 125 C)
     - start-up to half current took up to 331 ns, against 256 ns with sources on sr
   * - Weaker xmaux (w = 0.5 um, l = 8 um) to give xmn2 more drain voltage
     - 0.0109 (fast, 125 C, DC sweep)
     - the current rose by 24% at the fast corner and 125 C, because xmn2's low drain voltage is part
       of how the current is set
   * - Adopted change with the PMOS mirrors and cascodes at l = 2 um
     - 0.0074 (fast, 125 C)
     - the current fell by 2.2% at the fast corner and 125 C and by 1.1% at the typical corner and
       125 C
   * - Adopted change with xmnc2 at w = 8 um, l = 2 um
     - 0.0074 (fast, 125 C)
     - the response at 10 MHz grew from 0.57 to 0.66 at the slow corner and -40 C, and settling took
       0.6 us
   * - Adopted change with 0.3 pF on vnc
     - 0.0082 (fast, 125 C)
     - settling after the fast ramp took 1.3 to 3.0 us
