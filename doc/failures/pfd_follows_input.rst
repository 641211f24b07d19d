Detector output that follows its input
======================================

With the first detector, the loop could not acquire from the state that the band search leaves. Each
half formed y = nand(clk, x) with a static pull-up on clk (xn1), so once armed its output followed its
input. up was on only while ref was high, and dn only while fb was high. fb is the divider's retimed
pulse, high for one ring period (1.67 ns at 600 MHz, 2.5 ns at 400 MHz), while ref is high for 20 ns.
When fb led ref by more than its own pulse, dn had ended before ref rose, the reset never fired, and up
stayed on for the rest of ref's high time. The detector then pumped up with about 20 times the charge
that the lead called for, and the loop ran away upward.

The band search keeps the slowest band that runs fast at the forced vctrl, so when vforce is released
the ring runs fast by up to a band step, and fb gains on ref every cycle until its lead passes its
pulse.

Why the benches passed
----------------------

The PFD testbench drives fb as a 50% clock for its power-up and reset checks, the settling run's fb came from a divided ``d_osc`` with a
50% duty, and the ten-cycle transistor run starts in lock with fb 1 ns late. The model's detector was
an ideal set-reset latch and its fb a 50% clock. fb never led by more than its pulse in any of them.

Measured
--------

The detector charge bench (``pfd``) drives fb as the divider does and takes the charge into the filter
in each reference cycle. On the first detector (``signoff sim`` at typ, slow and fast, schematic, the
merge of the bench) 5 of its 14 cases had the wrong sign at every corner, with +404 to +992 fC a cycle
where fb led by 5 and 19 ns at 400 MHz and by 2, 5 and 19 ns at 600 MHz.

The model was given the same detector, each output dropping when its input falls, and fb as the
divider's pulse (commit db5e217). Around the logic with the typical parameter set, the lock scenario
from reset locked only at N = 17, after 156.5 us. At the other eight values of N vctrl ran to 1.18 V
with no lock in 300 us, and the logic bench's case s3_small_error_fast ran past 2 ms.

Fix
---

Each half now holds its output from its input's rising edge until the reset, whatever its input does
in between. y = not(x and (clk or h)), where h is y through an inverter of its own. Once fired, y is
held low through h and x until the reset clears x. x recharges from the input delayed by two
inverters, so that the pull-down on clk is off before x rises at the input's fall, because the held y
would keep the glitch that their overlap gives.

The first form of the fix took h from z, the inverter that drives outb. The hold gates on z delayed the
rise of upb, which ends the up pulse, more than its fall, and the pump bench at the slow corner gave a
lock offset of -35.6 ps and a spur of -76.5 dBc, against -8.1 ps and -83.3 dBc with the first
detector and fb as the divider's pulse. Small hold devices on an inverter of their own gave -11.0 ps
and -82.0 dBc. Without the delay on the precharge they gave -7.3 ps, and the delay was kept, because
it orders the two edges by construction. These runs were ``signoff sim`` of the pump bench at slow
on the schematic, outside the repository.

In the CI run of commit d664eee, with the fix, the detector charge bench has no case of the wrong
sign at typ, slow and fast. fb leading by 19 ns gives -463, -594 and -408 fC a cycle, and the reset
width is 615, 890 and 439 ps. The loop bench's acquisition run, started a whole band step fast,
leads by up to 8.45, 7.74 and 9.19 ns and ends within 2.32, 16.78 and 6.89 ps over its last ten
reference cycles. The lock error of the settling run moved from 4.48, 4.98 and 5.76 ps (CI run of
commit 4de7310) to 8.69, 6.18 and 2.79 ps, and the model's lock time from reset is 74.2, 82.0 and
69.3 us.
