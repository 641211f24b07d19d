Loop bench ring windows cut too short
=====================================

The loop bench's ring runs were shortened to save CPU: the band search from five 10 ns windows to 10,
10, 8, 8 and 8 ns, and the fit from three 20 ns windows to 20, 12 and 12 ns. Both cuts failed
(schematic, ``signoff sim signoff/biar.toml loop --corner CORNER -j 1``).

* At the slow corner and 125 C band 13 runs at 352 MHz at 0.55 V, so the last 60% of an 8 ns window
  held a single ph0 edge, and the bench stopped with "fewer than two edges".
* At the fast corner and -40 C the fit read 632.99 MHz at the upper level where 20 ns windows read
  633.18 MHz, so the gain fell by 0.24% and the settled vctrl by 0.15 mV. The ring of the transistor
  run then ran 0.1 MHz slow of 600 MHz, its response from the fifth cycle on lay about 22 ps higher,
  and ``step_error_pct`` rose from 12.01 to 14.20%.

Fix
---

Both runs keep their earlier windows. The step error depends on the fitted lock point to a fraction
of a millivolt, so the fit's windows must average several periods after the ring's lag has settled.
