Phase buffer duty follows its trip point
========================================

The first-cut phase buffer sensed one ring node against the fixed trip point of an inverter, about
0.47 of vdd, while the node swings from rail to rail of vddr with slow edges. Any distance between
that trip point and the crossing of the node pair moves the rising and falling output edges in
opposite directions. Without mismatch the duty at 600 MHz was 51.7% at typical, 50.8% at slow and
52.1% at fast, against a budget of 50 plus or minus 1%. Over 20 mismatch samples at typical the
duty reached 52.74% and adjacent phases were off their spacing by up to 3.78 degrees. These are the
figures of the design review (finding L6). The sense inverter also ran from vdd, so its input
capacitance on the ring nodes moved with vdd and not with vddr.

Fix
---

Each buffer now senses both nodes of its pair (inp is node k, inn is node k + 4), with its sense
stage on vddr. Nodes a and b are each driven by an inverter on one ring node and, through a second
inverter, by the other node, and a half-strength latch between them sharpens their edges. A trip
point away from the nodes' crossing then moves both output edges alike. Node b carries a copy of the
load on node a.

A first version drove node a alone in this way. It gave 49.1% at typical and fast and 49.5% at
slow, because the edges of a are still partly as slow as the ring's and the rise and fall delays of
the gate after it differ by about 15 ps. The symmetric pair with its latch, and a 2 um PMOS in that
gate, brought the duty to the figures below.

Results
-------

The figures come from the phases testbench on the schematic of commit 95f0a47 (ring with its real
loads, each phase loaded by sg13g2_buf_8 and 100 fF), worst of the eight phases at 400 and 600 MHz.
That buffer was later replaced by the pair buffer (Phase buffer spacing over mismatch). The slow and
fast runs without mismatch are ``signoff sim signoff/biar.toml phases`` with ``--samples 0`` at each
temperature. The typical run without mismatch is the same script started by hand with the kit's
typical models, and the mismatch run is ``--corner typ --samples 20 --seed 1``. The comparison of
sense inverter widths reruns the worst sample of an earlier mismatch run (seed 10004, before the
ring's band bank was trimmed) with only those widths changed.

.. list-table::
   :header-rows: 1

   * - Run
     - Duty
     - Spacing error
   * - typ, 25 C
     - 49.78 to 49.94%
     - 0.09 degrees
   * - slow, 125 C
     - 50.15 to 50.46%
     - 0.02 degrees
   * - slow, -40 C, 400 MHz only
     - 49.98%
     - 0.06 degrees
   * - fast, -40 C
     - 49.65 to 49.81%
     - 0.14 degrees
   * - fast, 125 C
     - 49.68 to 49.97%
     - 0.05 degrees
   * - typ, 20 mismatch samples
     - 49.11 to 51.23%
     - 3.30 degrees

At the slow corner and -40 C the first-cut ring's tail did not reach 600 MHz (543.6 MHz at vctrl
0.8 V in band 0), so the testbench measured 400 MHz alone there and failed. The present ring reaches
714.5 MHz there (tuning bench in the CI run of commit 04edd04); the phases testbench has not been run
again at that point. In the phase buffer testbench the input
load moves by less than 0.01% when vdd rises by 5% with vddr held.

The spacing error over the mismatch run meets the specification's 4 degrees but not the plan's 2
degree budget. The four sense inverters of each buffer set it, and their gate area is held at that
of the first cut so that the ring's load and tuning range do not change. Twice their width brings
the worst sample's adjacent error from 3.26 to 2.39 degrees, at the cost of an estimated 14 fF more
on every ring node.

The CI run of commit 04edd04 (``signoff run signoff/biar.toml``, 20 mismatch samples at typical with
signoff's own seeds) did not meet the specification: sample 14 reached an adjacent spacing error of
4.20 degrees (slot error 2.19 degrees), against 4. Duty stayed within 49.06 to 51.02%. The row stands
on the pending list. Three changes to the buffer were tried on one sample: twice the width of the
cross-coupled, latch and output devices changed nothing; moving gate area from the PMOS to the NMOS
at equal total area brought 3.26 to 2.99 degrees; twice the sense inverters' width brought 3.26 to
2.39 degrees but was not kept for its 14 fF on every ring node. The pair buffer that followed, and
the causes of this miss, are given in Phase buffer spacing over mismatch.
