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
and the ring at the target. The cause of the difference has not been found, and no fix has been made. Because of the
shift the calibration at the slow corner ends further from the null than the search left it, and the
bench measures the final S above the target frequency, since it does not acquire the target again
after the recalibration.
