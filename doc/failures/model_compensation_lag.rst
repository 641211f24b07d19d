Model's single lag on the compensation term
===========================================

The model used to carry the supply's 10 MHz response as one first-order lag on the compensation
branch. The lag was fitted from one tone run at band 8, 0.55 V, code -8 and 42 C, with the raw path
taken as instantaneous, and every code slope was divided by the share of the lag's final value that
the step windows would have seen.

Cause
-----

On transistors the raw path is not instantaneous. The threshold reference that sets the tail's fixed
part is fed from the tail and answers a supply step with a 1.35 ns doublet, and pbias carries large
drains that lag vddr, so the ring at code 0 has a large quadrature term at 10 MHz (slow corner,
600 MHz, band 0: S = +0.737 + 0.114j). The branch itself lags only about 4 degrees (about 1 ns). The
single lag put the raw path's quadrature onto the branch and came out at 4.6 ns at slow. Because the
raw path's share of the tone response changes with the code, the fitted lag depended on the code of
the tone run (3.6 ns at code -15, about 5.8 ns at code -8), and dividing the code slopes by its settled
share (1/0.82) moved the DC calibration as well.

The tone window also started right after a supply step. The tone source held vdd at the level of the
last step (1% high) until the tone started, so the first cycle of the tone carried the settling of that
step.

An AC run from vdd to the tail current (the current of the pbias diode) at the slow corner and
125 C, band 0, vctrl 0.57 V, null held at the operating point, schematic of the ring with the bias
cell, shows the raw path. The second case holds xmt3's gate at its DC value through 1 Gohm and 1 F, so
the reference no longer sees the tail. The runs are plain ngspice AC analyses outside the project's
benches and were not repeated at the other corners.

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
part of it at 10 MHz, with 36 degrees of phase, a pole and zero between about 3 and 30 MHz that no
single lag on the branch can stand for.

The model was wrong in both directions. Against the transistors' open-loop figures at the calibrated
codes, it gave 67.7 ps at slow 600 MHz (46.6 ps), 54.1 at slow 400 (52.5), 36.6 at typical 600 (39.7)
and 13.3 at fast 400 (44.2), three times optimistic at fast 400 MHz.

Fix
---

The supply term now carries the raw path's and the branch's complex responses at 10 MHz separately.
Both come from the corner's own transistor tone runs at its temperature, at the band, vctrl and code
where the model locks at 400 and 600 MHz: the code-0 fit gives the raw response R10, and the
difference between the calibrated code's fit and the code-0 fit, over the signed code, gives the
branch's response B10. The model adds to each path two high-pass terms that are zero at DC and bring
it to R10 and n B10 at 10 MHz, so the DC tables and the calibration are untouched and no lag rescales
a code slope. The tone starts from the settled nominal supply, and each fit covers one whole tone cycle
after the start of the tone or after the code change.

The model bench prints its own transistor figure beside dj_pp_ps (dj_transistor_pp_ps) and the
disagreement of the two (dj_model_error_pct), which the row budget_model_supply_agreement holds to 20%.
After the fix the model reads 7 to 10% above its own transistor tone runs at every corner and both
frequencies (model bench at each corner on commit 6ec7e0a, model against schematic, the transistor
figure open loop): 60.4 against 55.0 ps at slow 400 MHz, 53.0 against 48.6 ps at slow 600 MHz, 46.1
against 42.3 ps at typical 600 MHz and 47.9 against 43.9 ps at fast 400 MHz. The remaining miss of
the jitter row at slow is the circuit's (finding C1), not the model's. The loop model guide, section
Results, has the full set.

Attempts on the jitter row
--------------------------

Three designs of the compensation branch have been run against the deterministic jitter row. Their
figures come from the old single-lag model, which the fix above shows to be wrong in both directions,
so they record the attempts and not the circuit's true jitter.

.. list-table::
   :header-rows: 1

   * - Branch
     - Lag at slow (old model)
     - dj_pp_ps at slow (old model)
     - Run
   * - first cut, legs switched against a fixed current
     - 5.0 ns
     - 81.2 ps
     - model bench at slow, before the sampled null
   * - degenerated pairs against a sampled null (commit 7ce39d4)
     - not printed
     - 87.1 ps
     - CI run of commit 04edd04
   * - switch gates on vddr, standing current in the mirror (commit 447024b), and a tenth of the
       null's hold capacitance on vdd (commit 14d8822)
     - 4.6 ns
     - 74.4 and 67.7 ps
     - CI runs of commits b25f273 and 5d0a94b

With the model fitted from its own tone runs, the CI run of commit 66b892a gives 59.4 ps at slow and
400 MHz (53.8 ps on transistors open loop at the model's code -10) and 53.0 ps at 600 MHz (48.6 ps at
code -13). The supply bench in the same run reads 51.5 ps open loop at its own slow 400 MHz code of -12.
The quadrature of the ring's raw path (finding C1) sets the miss, so the next attempt is the ring's
tail bias made as fast as its stages.
