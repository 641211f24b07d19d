Pump buffer collapses with one switch on
========================================

With only one of up and dn on, the idle leg's current flows through the dummy branch into the
unity-gain buffer. Its 20 uA tails could not carry the 50 uA, so vbuf collapsed (pump testbench, on
a version before the first cut of commit 6629563). The buffer tails are now 100 uA each.
