Loop bench band search windows too short at the slow corner
============================================================

The loop bench's band search was cut from five 10 ns windows to 10, 10, 8, 8 and 8 ns. At the slow
corner and 125 C band 13 runs at 352 MHz at 0.55 V, so the last 60% of an 8 ns window held a single
ph0 edge, and the bench stopped with "fewer than two edges" (``signoff sim signoff/biar.toml loop
--corner slow -j 1``, schematic).

Fix
---

The band search keeps five 10 ns windows, which hold two edges at 352 MHz. The cut saved 6 ns of
simulation, about 8 s of CPU.
