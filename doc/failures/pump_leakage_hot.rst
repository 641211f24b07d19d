Pump leakage at the slow corner
===============================

The vforce transmission gate saw vdd on its far side while open, and a p-device drain on vctrl leaks
about 1 nA to its well at 125 C, so the pump leaked 2.7 nA at the slow corner. Two gates in series,
with the middle node parked at vbuf and only an n-device on the vctrl side, brought it to 0.28 nA
(pump testbench, on a version before the first cut of commit 6629563 and on that commit).
