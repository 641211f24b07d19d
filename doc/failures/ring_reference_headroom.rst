Threshold reference out of headroom
===================================

The first version of the threshold-referenced tail part stacked two gate-source voltages (the
threshold device across its resistor and the follower above it) under a PMOS copy of the tail that
fed the threshold device. At the slow process, 1.14 V and -40 C the two gate-source voltages took
1.1 V of the 1.13 V ring supply, so the PMOS feed had about 30 mV across it and ran in triode. Its
current then followed vddr almost in proportion, and the fixed tail part had a supply sensitivity of
1.30 (DC sweep of vdd by 2%, schematic of a version before commit e05270f). The ring's raw
sensitivity rose to +1.27 at 634 MHz in the sensitivity probe (vdd stepped by 1% within one run,
schematic), against +0.45 in the first cut.

The threshold device now runs at a low current density from a copy of one sixteenth of the tail, the
follower is 512 um wide, and the feed is 0.5 um long, so both gate-source voltages sit near the
threshold and the feed keeps about 0.2 V. The fixed part's sensitivity fell to 0.06 to 0.11 at the
three corners (same DC sweep, ring of commit e05270f).
