Loop model agreement at the slow corner
=======================================

The loop model missed the transistors' response to a 1 ns phase step by 20.94% of the step at the
slow corner (1.14 V, 125 C), against the specification's 20%. The figure came from the CI run of
commit 04edd04 (``signoff run signoff/biar.toml``), the ten-cycle run of the whole schematic loop
against ``biar_model`` given the gain (0.924 of f per volt) and the DC pump currents (63.82 and
64.47 uA) that the same bench measured. The same comparison gave 10.35% at the typical corner. In
the first cycle the transistors corrected 276 ps where the model corrected 485 ps.

Cause
-----

A pump pulse that runs alone delivers less charge than its DC current times its width. Two effects
add up when fb leads:

* fb is a pulse one ring cycle wide (1.67 ns). When it leads by more than about 0.6 ns it has fallen
  before the detector's reset ends, and the down half resets about 0.3 ns before the up half.
* While one switch steers its current into vctrl, the other current still runs into the dummy branch
  and pushes vbuf away from vctrl. When the second switch turns on, its node shares that charge with
  vctrl.

A rerun of the CI's slow transistor run to 36 ns, with up, dn and vbuf saved, shows both. During the
1.1 ns down pulse vctrl fell by 22 mV while vbuf rose by 25 mV, and within 0.7 ns of the up pulse
vctrl came back by 12.6 mV, so the first correction kept 10 mV where the model's filter keeps about
24 mV. The same run with trtol at its default and a 10 ps step limit agreed within 0.8 mV, so the
time step is not the cause.

The other candidates were measured too and are small. The ring's frequency trails a 1 ns vctrl ramp
by 1.43 ns at the slow corner, against the filter bump's decay of about 30 ns. Given to a model run as
extra detector delay, it moved the slow figure by 0.3 points, so the model still takes no ring lag.
The detector's measured delay and reset (200 and 803 ps against the 100 and 200 ps defaults) moved it
by 0.2 points.

Fix
---

The loop bench now measures the charge of single pulses at each corner and gives it to the model.
Its pulse run holds the detector, pump, bias, comparator and filter with the ring's vctrl load, as in
the settling run, and feeds fb as pulses one ring cycle wide through a kit buffer. The pump output
reaches vctrl through a sense source, so vctrl moves as in the loop. Six reference cycles carry two
events at the lock offset, one with fb 1 ns early, two more at the offset and one with fb 1 ns late.
The early and the late event give the charge per second of error of each side, against the second
and fifth events. The model takes each as a gain on its DC current
(``pulse_up_gain`` and ``pulse_down_gain``) that applies while that pulse runs alone. While both
pulses run, both give their DC current, so the model's lock point stays where the DC currents put
it. Left out of a parameter file the gains are 1, and the model bench's own files are unchanged. The
bench also runs the model bench's detector deck and passes its delay and reset to the model.

Results
-------

Every figure comes from the schematic, in ``signoff sim signoff/biar.toml loop --corner CORNER -j 1``
with the reset divider (commit 6ead9fd), the new bench (commit 935badf) and the ring as it stood at
commit 7ce39d4, before its compensation branch was redrawn. The earlier figures at the
typical and slow corners come from the CI run of commit 04edd04, and the one at the fast corner from
the same bench with the reset divider and DC currents. The down side loses most at the slow corner,
where the detector's reset is longest. At the typical and fast corners single pulses keep 94 to 97%
of the DC charge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ, 1.2 V, 25 C
     - slow, 1.14 V, 125 C
     - fast, 1.26 V, -40 C
   * - pump up and down, DC
     - 51.40 and 51.63 uA
     - 63.82 and 64.47 uA
     - 46.48 and 46.49 uA
   * - pump up and down, single pulses
     - 48.34 and 48.91 uA
     - 61.08 and 46.77 uA
     - 44.97 and 44.21 uA
   * - detector delay and reset
     - 144 and 549 ps
     - 200 and 803 ps
     - 105 and 395 ps
   * - ring frequency lag
     - 1.11 ns
     - 1.43 ns
     - 0.81 ns
   * - ``step_error_pct`` before, model on DC currents
     - 10.35 (CI)
     - 20.94 (CI)
     - 15.91
   * - ``step_error_pct`` now (limit 20)
     - 8.68
     - 10.87
     - 13.68

The step response at the slow corner, in ps from the lock offset of -95.5 ps:

.. list-table::
   :header-rows: 1

   * - Cycle
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 10
   * - transistors
     - -1000.0
     - -729.2
     - -278.1
     - 64.8
     - 203.3
     - 203.7
     - 83.7
   * - model
     - -1000.0
     - -646.7
     - -282.6
     - -34.1
     - 94.6
     - 130.3
     - 58.3

The first cycles now agree within 83 ps. The largest difference (109 ps, in cycle 4) comes from the
transistors' larger overshoot, which the model does not reproduce.

After the ring's compensation branch was redrawn (commit 60f8c90), the slow corner was run once more
with the same command. It gave ``step_error_pct`` = 12.33, ``lock_error_ps`` = 95.35 and
``power_mw`` = 5.114, with single pulses of 61.17 and 46.88 uA against 63.90 and 64.57 uA DC, a ring
lag of 1.28 ns and 24 ring cycles in every fb period. The typical and fast corners have not been run
on that ring.
