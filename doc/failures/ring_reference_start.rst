Threshold reference slow to start
=================================

The tuning testbench at the slow corner and -40 C failed with fewer than two edges in its first
window (band 15, vctrl 0.30 V, 20 to 38 ns after the pd release, schematic of a version before commit
e05270f). There the converter is
off, and the threshold-referenced part of the tail starts only from the copy of the small remaining
tail, which charged the 0.8 pF gate of the follower xmt2 at about 2 mV/ns. The ring ran at a fraction
of its frequency for some 40 ns.

A PMOS from vddr now pulls tb up while stage 1 is still held after power-down (holdb low). The
reference settles within 6 ns of the pd release at that corner (start probe, ring of commit
e05270f), before stage
1 is released, and the PMOS is off while the ring runs.
