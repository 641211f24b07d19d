Loop bench transistor run at the fast corner
============================================

At the fast corner (ff, 1.26 V, -40 C) the loop bench's settling run settled after 51 cycles with a
spread of 1.64 ps and an error of 44.82 ps, but the ten-cycle run of the whole transistor loop failed.
Its first fb period held 8 ring cycles instead of 24, and the error at the reference edges grew to
1568.5 ps by the tenth edge instead of falling. The bench exited with an error, so lock_corners and
model_agreement had no figure at that corner. The figures come from the CI run of commit 04edd04
(``signoff run signoff/biar.toml``, ``build/signoff/biar/spec/loop/fast/command.log``).

Cause
-----

The divider had no defined state after power-down, so its first count after the pd release depended
on how the transient resolved a latch that the operating point had left at its metastable point. The
start probes' first fb edge moved by whole ring cycles with the vctrl preset (13.6, 27.3 and 13.8 ns).
The state that the last probe and the run started from gave an fb edge at 13.8 ns and the next one
8 ring cycles later, and the reference, placed 1 ns after the first edge, then met a 28 ns down
pulse. The typical and slow corners passed only because their start states happened to be states of
the normal count. The note on the divider's state after power-down gives the circuit fault and its
fix.

Fix
---

The divider now resets itself while vddr is grounded, so the transistor run starts from a state of
the normal count. The bench and its checks are unchanged apart from the start probes. Since the first
fb edge no longer jumps, only the first probe carries a reference edge (for the buffer's delay), and
the second and third stop 2 ns after the first fb edge that the probe before them found.

Results
-------

Every figure comes from the schematic, in ``signoff sim signoff/biar.toml loop --corner fast -j 1``
with the reset divider (commit 6ead9fd) and the ring as it stood at commit 7ce39d4. The first column
is the run before the model took the pulse charge, the second the run of commit 935badf.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - model on DC currents
     - model on pulse charge
   * - first fb edge of the three probes
     - 18.341, 18.907, 18.821 ns
     - 18.341, 18.907, 18.821 ns
   * - ring cycles in each of the ten fb periods
     - 24
     - 24
   * - ``lock_error_ps`` (limit 100)
     - 44.82
     - 44.82
   * - ``power_mw``
     - 5.910
     - 5.910
   * - ``step_error_pct`` (limit 20)
     - 15.91
     - 13.68
   * - CPU of the whole bench
     - 1710 s
     - 1764 s

The error falls from -999.8 ps to -44.1 ps in three cycles, overshoots to 160.5 ps and is 128.0 ps at
the tenth edge, from a lock offset of -44.0 ps.
