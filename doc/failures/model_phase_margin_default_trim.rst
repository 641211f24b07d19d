Phase margin at the default pump trim
=====================================

The ring's gain at the lock points of N = 16 to 24 is 0.87 to 0.89 of f per volt at typical, higher than
the 0.7 the filter was sized for. With the pump at its reset trim (icp = 1, 51.5 uA measured) the loop
crosses over at 1.81 to 1.85 MHz, and the phase margin with the detector's half-period delay and R, C1
and C2 each 10% off falls to 47.4 degrees, against 48. At trim 0 (36.3 uA) the margin is 54.0 degrees
and the bandwidth 1.32 to 1.35 MHz. Figures from the model bench at typical
(``signoff sim signoff/biar.toml model --corner typ``), computed from the fitted ring and the measured
pump and filter.

At the slow corner it is worse. The pump gives 45, 64, 83 and 101 uA at trims 0 to 3, the filter is
10% large (R 12.3 kohm, C1 66 pF), and the margin is 41.9, 31.4, 22.8 and 15.6 degrees, with the
loop crossing over at 1.9 to 2.0 MHz at trim 0 and 2.5 to 2.7 MHz at trim 1
(``signoff sim signoff/biar.toml model --corner slow``).

At the fast corner the ring's gain is 1.19 to 1.21 of f per volt, and the margin is 50.6 degrees at
trim 0 and 42.4 degrees at trim 1 (the model bench's command, run by hand at fast).

The fix is the trim, not the filter: the logic's reset value of icp must follow the measured gain, so
that Icp Kv stays within 25% of its nominal value. The pump's current follows the bias, which rises at the slow corner, so
no fixed reset trim holds the margin at both corners. The pump current must be made to track the ring's
gain, or the logic must set the trim from a measured gain. Until then, the bench prints the margin at
every trim.
