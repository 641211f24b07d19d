Ring dead in its common-mode latch state
========================================

At the slow corner with code -15 and vctrl fixed at 0.55 V from power-up, the ring stayed in the state
where all nodes rise together and the latches hold them (ring testbench, on a version of the ring
before its first commit, 6c5c332). The latch was 0.30 of the main inverter. At 0.45, as committed in
6c5c332, the ring started at every corner and both temperature ends, at the cost of 10 to 12% of
speed.
