Compensation null taken before the divider settled
==================================================

With the divider lowered to 0.56 of vddr, the held null sat 10 mV below the divided supply when
null_sample fell and 16 mV below it 20 ns later (transient probe with the ring's real loads, slow
corner, 125 C, band 3, vctrl 0.55 V, schematic of a version before commit 60f8c90). The ring of
commit 7ce39d4 showed the same fault at 3 to 5 mV.
The offset unbalances every pair, so a full-scale code moved the frequency by -1.7% and +3.9%, and
the pairs' curvature at the offset made the header step's sensitivity differ from the vdd step's.

The divider was 12.9 kohm of 0.5 um rppd. While null_sample is high the 1 pF hold capacitor hangs on
vs, so the capacitive ratio that holds vs at the first instant is far from the resistive one, and vs
crept to its value with a time constant near 7 ns, still moving 40 ns after the pd release. At 0.6 V
both switches of the sampling gate also had little overdrive.

The divider is now 3.2 kohm of 2 um rppd (345 uA) and the sampling switches are 4 um (NMOS) and
8 um (PMOS) wide. vn follows vs within 0.1 mV 30 ns after the pd release, and the charge that the
switches inject leaves the null 1.5 mV above vs. A code change still couples up to 2.6 mV onto vn
through the pairs' drains, and a full-scale code moved the frequency by +0.9% and +1.1% (same probe,
ring of commit 60f8c90).
