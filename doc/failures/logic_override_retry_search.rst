Band search on a retry with the band overridden
===============================================

A retry after eight missed acquire windows went straight to the band search, also with
band_override set, so vforce was asserted for a whole search while the band could not move. In the
logic testbench (case c6_band_override_retry, ``python3 benches/logic.py`` on the RTL of commit
f470113) the retry counted four band windows at band 5. The retry now takes the same path as a
first start, which goes to the acquisition when the band is overridden, and the case checks that
no band window is counted and vforce stays low.
