Compensation out of range on the first drawn ring
=================================================

The first drawing of the ring kept 0.954 of its schematic speed at the slow corner and 125 C, so
600 MHz there needed the fastest band at vctrl 0.61 V in place of 0.57 V. The ring's raw
sensitivity is steep at the top of its range: the header step read 0.92 at code 0, against 0.80 on
the schematic, and the search ended at code -15 with cal_fail set and S by vdd at 0.178, over the
0.15 limit (supply bench at the slow corner on the extracted ring of commit 4cdac1d).

Legs 1.15 times stronger (degeneration of 18.01 um in place of 20.7 um) brought S to 0.132, but once
the core's wiring was cut and the ring ran faster than its schematic, they overshot: the search
then ended where the header step reads zero and S by vdd reads -0.090 at 400 MHz and -0.091 at
600 MHz (CI run of commit c5f6f51). The null's share of vdd is set for the legs' original strength,
so stronger legs widen the gap between the header step and a vdd step. The legs are back at
20.7 um, and the repair is the ring's speed. On the drawn ring with the wiring cut, 600 MHz at the
slow corner sits in band 1 at 0.538 V, and S is 0.045 at 400 MHz and 0.039 at 600 MHz (supply
bench at the slow corner on the extracted ring with the original legs).
