Ring stopped after lock never reported
======================================

After eight missed acquire windows the band search ran again with no limit, and ring_fail came
only from the power-up tries. In the logic testbench (case c5_ring_stops_after_lock,
``python3 benches/logic.py`` on the RTL of commit f470113) a ring stopped after lock gave eight
band searches in 300 us with busy high and no flag. The sequencer now counts the restarts since
lock was last asserted and sets ring_fail, with the ring powered down, when a fourth would start.
The same case now reaches ring_fail 134.6 us after the ring stops, after three band searches.
