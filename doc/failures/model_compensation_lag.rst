Compensation term lags the supply
=================================

The model bench's 10 MHz tone of 1% on vdd, at band 8, 0.55 V, code -8 and 42 C, gave a response of
S = +0.066 + 0.219j against a raw sensitivity of +0.419 at code 0. Taken as one pole on the
compensation term, that is a time constant of 9.9 ns (a pole at 16 MHz), against the 300 MHz or more of
the plan. The step windows of the same run show it too: after each vdd step at code -8 the frequency
first moves with the raw sensitivity and then relaxes the other way over about 10 ns, and a change to
code -8 leaves a tail of 30 ns and more (800 MHz falling to 478 MHz at code -15 in an earlier run of the
same ring).

Because of the lag, a code that nulls the header step at DC leaves most of the raw sensitivity at
10 MHz. At N = 24 and typical the model calibrates to code 23 (-7) with a residual DC sensitivity of
+0.125 and gives 110 ps peak to peak under the 20 mV, 10 MHz tone, against 50 ps (model, typical,
``jitter`` scenario on the typical parameters). At the slow corner the lag is 5.0 ns (tone S = +0.255 + 0.117j against
a raw +0.630), and the jitter is 81.2 ps at N = 24 although the DC residual is only -0.034
(``signoff sim signoff/biar.toml model --corner slow``). The model carries the lag, so the row fails
until the compensation branch follows vddr as fast as the stages do. This is finding R3 of the design review.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Branch
     - Lag at slow
     - dj_pp_ps at slow
     - Run
   * - first cut, legs switched against a fixed current
     - 5.0 ns
     - 81.2 ps
     - model bench at slow, before the sampled null
   * - degenerated pairs against a sampled null (commit 7ce39d4)
     - not printed
     - 87.1 ps
     - CI run of commit 04edd04
   * - switch gates on vddr, standing current in the mirror (commit 447024b)
     - 4.6 ns
     - 74.4 ps
     - CI run of commit b25f273

The redrawn branch settles within about 5 ns after a code step in the ring's own probe, and its
mirror pole is 577 MHz or more at full code, yet the model bench's tone still finds a lag of 3.1 to
4.6 ns on the compensation term at the three corners. The path that lags has not been found. The
branch pole at small rising codes (178 MHz at slow for code +2) is one candidate, and the tail's bias
nodes, which carry the branch's current into the stages, are another. A third path is the threshold reference that sets the
tail's fixed part. It is fed by xmt3, a copy of the whole tail from pbias, so every change that the
branch or the supply makes to the tail also moves that reference, and node tb carries the gate of
xmt2 (99 fingers of 4 um by 0.26 um), so the reference answers slowly.

An AC run from vdd to the tail current (the current of the pbias diode) at the slow corner and
125 C, band 0, vctrl 0.57 V, null held at the operating point, schematic of the ring with the bias
cell, shows that path. The second case holds xmt3's gate at its DC value through 1 Gohm and 1 F, so
the reference no longer sees the tail.

.. list-table:: Tail current per volt of vdd (magnitude in uA/V, phase in degrees)
   :header-rows: 1

   * - Code
     - Reference fed by the tail, 100 kHz
     - Same, 10 MHz
     - Reference feed held, 100 kHz
     - Same, 10 MHz
   * - 0
     - 92, -180
     - 125, -144
     - 348, -180
     - 356, -174
   * - -15
     - 530, -1
     - 474, -14
     - 211, -1
     - 172, -25
   * - +15
     - 707, +180
     - 680, -177
     - 909, +180
     - 885, -179

At code 0 the reference cancels three quarters of the tail's own supply response at DC, and only
part of it at 10 MHz, with 36 degrees of phase. That is a pole and zero between about 3 and 30 MHz
that a calibration at DC cannot follow, which is consistent with the lag that the model bench
measures. Feeding
the reference from a copy of the bias current in place of the tail removes the doublet, but it also
roughly quadruples the tail's raw response at code 0, which the compensation range, already short at
the slow corner, would have to cover. Neither change has been tried yet. The runs are plain ngspice
AC analyses outside the project's benches and were not repeated at the other corners.
