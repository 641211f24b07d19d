Operating point fails at slow and cold
======================================

At the slow process and -40 C, ngspice's operating point of the ring testbench failed with trouble
at the node of the kit buffer that drives pd, through gmin and source stepping alike. A vddr
pull-down in power-down did not cure it. A shunt of 1e12 ohm on every node (rshunt) lets the
operating point converge, and draws 1 pA per volt, far below any current in the ring. Every
testbench that starts from an operating point now sets it. Starting from a supply ramp gave the same
frequencies within 0.3%, but the bias then needed up to 300 ns to settle before the ring could be
released (ring testbench on the first-cut ring, commit cbb2660).
