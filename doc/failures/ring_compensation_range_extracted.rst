Compensation out of range on the drawn ring
===========================================

The drawn ring keeps 0.954 of its schematic speed at the slow corner and 125 C, so 600 MHz there
needs the fastest band at vctrl 0.61 V in place of 0.57 V. The ring's raw sensitivity is steep at
the top of its range: the header step read 0.92 at code 0, against 0.80 on the schematic, and the
search ended at code -15 with cal_fail set and S by vdd at 0.178, over the 0.15 limit (supply bench
at the slow corner on the extracted ring of commit 4cdac1d). The legs' degeneration resistors are
now 18.01 um (trial leg 36.11 um) in place of 20.7 um, which makes every leg 1.15 times stronger.
S by vdd is then 0.132 at the same code and 0.069 at 400 MHz (same bench, resistors changed in the
netlist). The range at the slow corner still ends at the top of the fastest band, because the pairs
lose headroom there (see the note on the legs' headroom), so 1.15 times the strength gives back
only a quarter of the lost span. Cutting the ring nodes' wiring capacitance, which brings 600 MHz
back down the band, is the other part of the repair.
