Bracketing check read the band one edge early
=============================================

The logic testbench's case s4_bracketing checks that the final band step keeps the nearer of the two
bands that bracket the target count. It read ``band`` on the edge where the sequencer entered
ACQUIRE_WAIT, but the sequencer's band output is registered and shows a step back one reference edge
later. The earlier typical model parameters always hit a count of 64 exactly, so the step back was
never taken. With the parameters refitted for the 10 MHz supply terms the last two counts were 65 in
band 12 and 62 in band 13, the logic stepped back to band 12 and locked there, and the check still
read band 13 and failed (``python3 benches/logic.py --case s4_bracketing``). The check now waits one
reference edge before it reads the band.
