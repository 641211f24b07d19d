Recalibration null moves the calibrated point at the slow corner
================================================================

At the slow corner (ss, 1.14 V, 125 C) the supply bench's search ended at code -15 with a header-step
margin of +0.020 at 400 MHz and +0.190 at 600 MHz. After the recalibration sampled the null again,
the same code read +0.189 and +0.342, a rise of 0.17 and 0.15, and the frequency at fixed vctrl rose
by 0.9 to 1.2% (supply bench, ``BIAR_SUPPLY_JOBS=2``, schematic of the ring before its compensation
switches were driven from vddr). At the fast corner on that ring, and at the typical corner on the
later ring, the recalibration's first decisions agree with the end of the search within about 0.05.
The slow corner has not been run again on the later ring.

The first null is sampled at power-up with code 0, and the second with the calibrated code applied
and the ring at the target. A scratch run of the supply bench's deck at the slow corner and 400 MHz
(schematic, commit 47fba4a) found the cause. When the code stepped from 0 to -13 the held null vn
fell by 1.9 mV, and it rose by 2.0 mV when the code stepped back, while vs moved less than 0.1 mV.
The only devices on vn are the leg pairs' gates, so their gate capacitance carries the code step onto
the hold capacitor. Each sample pulse also leaves a pedestal of +1.5 mV. Sampling again at the code
raised the frequency by 0.25%.

The bench now acquires the target again before it measures the final S, so S is taken at the target.
On the ring of commit 447024b the fresh null moved the recalibration margins by +0.05 at slow and
400 MHz (enough to move the code from -12 to -13), -0.02 at slow and 600 MHz, +0.03 to +0.04 at
typical and 0 to +0.014 at fast. The coupling itself is not mended in the ring (a larger hold
capacitor is the candidate), and stays on the pending list.
