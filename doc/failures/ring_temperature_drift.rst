Ring frequency drifts with temperature
======================================

The threshold of the V-to-I converter moved with temperature, so at the fast corner band 15 at
vctrl = 0.3 V ran 34% faster at 125 C than at -40 C (tuning testbench, on a version of the ring
before its first commit, 6c5c332). The converter now returns 1.8 times the current
of a replica held at 0.3 V, which cancels the threshold drift at the bottom of the window.
