Divider buffer switches above the ring's midpoint
=================================================

With its PMOS twice the NMOS width, the first inverter of the divider buffer switched at about 0.52 of
vdd, above the middle of the ring node's swing. At the slow corner with a 1.33 GHz input it made runt
clocks, and the chain stuck at mid-level (divider testbench, on a version before the first cut of
commit 6629563). Equal widths (0.5 um each) centre the threshold, and
1.33 GHz now divides correctly at the slow corner.
