Lock offset from the detector's output drive
============================================

In the loop bench's settling run, fb sat 96 ps ahead of ref in lock at the slow corner, 70 ps at
typical and 44 ps at fast (loop bench in the CI run of commit b25f273, schematic, before the fix).
The specification allows 100 ps, so the slow corner had less than 5 ps to spare.

Cause
-----

The offset was measured on the detector, pump, filter and bias alone, with vctrl held at the slow
lock point (0.567 V) through 100 ohm and the ref and fb edges skewed by a kit buffer after each
source. The charge into the hold over two reference cycles at two skews gives the skew at which the
pump's net charge is zero. This deck was run outside the repository on the schematic cells before
commit cb947e5. It gave -94 ps at the slow corner at trim 1, close to the settling run's -96 ps, so
the detector and pump set the whole offset.

The offset did not scale with the pump current. At the slow corner it was -87, -94 and -85 ps at trims
0, 1 and 3, and -92 ps with the legs at half current. A charge error (injection, charge sharing or
leakage) would have grown as the current fell, so the offset is a difference in timing.

A steering switch carries the leg current only while its gate is within about 0.2 V of its rail,
because its source sits one gate-source voltage from the rail while it conducts. It therefore sees the
tails of its gate's edges rather than their crossing. The up switch into vctrl was driven by an
inverter (upb), and the dn switch into vctrl by the pass gate (dn) that stood in for an inverter to
align out with outb. The pass gate's edges leave the rail early and reach it late. Measured from
the crossing of each pair, the dn switch turned on about 15 ps later and off about 70 ps earlier than
the up switch. At the slow corner the up pulse delivered 4.2 fC
more than its DC current times its width, and the dn pulse 4.4 fC less.

Fix
---

Both outputs of each detector half now come from inverters. The pass gate drives the input of the
inverter for out, so out still switches with outb. The detector's reset width grew from 803 to 899
ps at the slow corner. On the same deck with the cells of commit cb947e5, with the pump of half
current that the phase margin needed, the offset is -6 ps at slow, -4 ps at typical and +1 ps at
fast. In the loop bench's settling runs on commit cb947e5 (``signoff sim signoff/biar.toml loop
--corner CORNER -j 1``, schematic) the lock offset is +0.75 ps at slow, -4.17 ps at typical and
-4.68 ps at fast, and ``lock_error_ps`` is 1.07, 4.51 and 5.42 ps. With the ring of commit 14d8822,
in the CI run of commit 5d0a94b, ``lock_error_ps`` is 2.16 ps at slow, 1.47 ps at typical and 5.24
ps at fast.

Wider steering switches were tried first. With the switches at 6 and 9 um instead of 3 um and the
detector unchanged, the offset at slow was -85 and -71 ps on the same deck. They were not kept.
