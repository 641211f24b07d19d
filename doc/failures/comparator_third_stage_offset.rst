Comparator offset from its third stage
======================================

The first comparator had an output stage that was not auto-zeroed, and in one of ten mismatch samples
its offset exceeded 0.5 mV at the input (comparator testbench, on a version before the first cut of
commit 6629563). The third gain stage is now auto-zeroed with the other two.
