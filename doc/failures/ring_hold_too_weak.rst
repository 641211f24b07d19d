Stage 1 hold too weak
=====================

With 1 um hold devices, stage 1 lost to its starved inverters and the ring started as soon as vddr
rose, so power-down did not hold it (ring testbench, on a version of the ring before its first
commit, 6c5c332). The hold devices are now 3 um and 6 um wide, with matching dummies on every node
to keep the eight loads equal.
