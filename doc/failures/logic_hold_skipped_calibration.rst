Calibration skipped by the hold never ran
=========================================

A calibration hold set before the start-up calibration left code 0 and cal_done low, and clearing
the hold started nothing. In the logic testbench (case c7_hold_before_calibration,
``python3 benches/logic.py`` on the RTL of commit f470113) the loop stayed locked at code 0 with
cal_done low after the hold was cleared. The sequencer now remembers a calibration that the hold
skipped and runs it, with the final band step, acquisition and recalibration, once the hold clears.
The same case now locks again 47.0 us after the clear, with cal_done set and code -5.
