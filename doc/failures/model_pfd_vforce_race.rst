Model PFD pumping under vforce
==============================

The loop model scheduled its PFD's up output one detector delay after a ref edge and tested vforce
only at the edge. When vforce rose on that same edge, up landed after vforce had cleared the
detector and stayed high through the forced interval. In the logic testbench on the model of
commit f470113 up was high under vforce in 71 samples of a plain N = 16 start (case lock_n16) and
through the whole of a 20 us bypass (case c8_forced_pfd_idle). The model now checks pd and vforce again
when the delayed output lands, and every case of the bench checks that up and dn stay low
whenever vforce is asserted.
