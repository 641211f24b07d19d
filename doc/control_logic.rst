Control logic
=============

The control logic (``rtl/``, top module ``biar_logic``) powers the ring up, finds its band,
calibrates the supply compensation code while the loop is locked, and reports lock. It is
synthesisable SystemVerilog clocked by the 25 MHz reference. The feedback clock fb clocks one
thing only, an 8-bit Gray counter. Every bit of that counter reaches the reference domain through a
two-flop synchroniser, so a count of fb over a window of reference cycles is exact to one edge
whatever the phase between the two clocks. The first flop samples on the falling edge of ref, half a
period away from the fb edges of a locked loop, which line up with the rising edge. The count of a
locked loop is therefore exact, even with jitter on fb.

Because ``ref`` is a SystemVerilog keyword, the port is declared as the escaped name ``\ref``. Its
name in every netlist is ``ref``.

Ports
-----

===============  =====  =====  ==============================================================
Port             Dir    Width  Function
===============  =====  =====  ==============================================================
ref              in     1      25 MHz reference, the logic clock
fb               in     1      divider output, clocks the feedback counter alone
rst_n            in     1      reset, asserted asynchronously, released on the second ref edge
comp_out         in     1      comparator output, high when vctrl rose since auto-zero
reg_addr         in     4      register address
reg_wdata        in     8      write data
reg_we           in     1      write enable, sampled on the rising edge of ref
reg_rdata        out    8      read data of the address presented one cycle earlier
lock             out    1      loop locked
band             out    4      band bank, 0 is the fastest band
code             out    5      compensation code, code[4] is the sign (1 is negative) and
                               code[3:0] the weight
trial            out    1      half-weight trial leg, on during a calibration decision
cal_step         out    1      steps vddr down for a calibration decision
null_sample      out    1      samples the null of the compensation legs from vddr
p                out    4      divider setting, N - 16
icp              out    2      pump trim
vforce           out    1      holds vctrl at the window's midpoint and the PFD idle
az               out    1      auto-zeroes the comparator on vbuf
latch            out    1      the comparator decides on its rising edge
pd               out    1      ring power-down (header off, stage 1 held)
bypass           out    1      routes the reference to every phase output
===============  =====  =====  ==============================================================

Every output comes from a flip-flop. After reset pd is asserted, band is 8, code is 0, p is 4
(N = 20), icp is 1 and every other output is low.

Registers
---------

Writes take effect on the rising edge of ref with reg_we asserted. A read returns the register at
reg_addr as it was on the previous rising edge. Unused bits read as 0. The register block leaves
reset on the second rising edge of ref after rst_n rises, so a write before the third edge is
lost. Every wait is counted in
reference cycles (40 ns), and a wait of 0 acts as 1.

=======  ============  ====  =======  ===========================================================
Address  Name          Bits  Reset    Function
=======  ============  ====  =======  ===========================================================
0x0      control       0     1        enable. Writing 0 powers the ring down. Writing 1 again
                                      runs the whole start-up.
                       1     0        bypass. Turns the ring off, asserts vforce and routes the
                                      reference to every phase. Clearing it runs the whole
                                      start-up.
                       2     0        cal_hold. Freezes the code after any search that is running.
                       3     0        recalibrate. Writing 1 requests one recalibration while
                                      locked. Reads 0.
                       4     0        band_override. band follows register 0x3, and the band
                                      search and final band step are skipped. Clearing it keeps
                                      that band.
                       5     0        code_override. code follows register 0x4, and calibration
                                      is skipped. Clearing it keeps that code.
0x1      divide        4:0   20       N. A write outside 16 to 24 is refused, keeps the old value
                                      and sets n_refused.
0x2      pump          1:0   1        icp, the pump trim (1 is the nominal 25 uA).
0x3      band_value    3:0   8        band used while band_override is set.
0x4      code_value    4:0   0        code used while code_override is set.
0x5      power_wait    7:0   25       header and bias settling after pd falls, and the time pd
                                      is held between power-up tries.
0x6      null_wait     7:0   4        length of the null_sample pulse.
0x7      band_wait     7:0   4        settling after a band change, before a count.
0x8      acquire_wait  7:0   24       wait after vforce is released, in units of 4 cycles.
0x9      code_wait     7:0   48       settling after a code change, before auto-zero.
0xA      az_wait       7:0   8        length of the az pulse.
0xB      step_wait     7:0   64       settling after cal_step rises, before the latch.
0xC      status        0     0        lock (read only).
                       1     0        cal_done, a calibration or recalibration has ended
                                      (read only).
                       2     0        cal_fail, the last search ended at an end code that still
                                      needed to move (read only).
                       3     0        ring_fail, three power-up tries found no plausible fb
                                      count, or three restarts since the last lock ended
                                      without lock (read only).
                       4     0        lock_lost, set when lock drops. Write 1 to clear.
                       5     0        n_refused, set by a refused write of N. Write 1 to clear.
                       6     0        busy, a power-up, search or calibration is running (read
                                      only).
0xD      band          3:0   8        band in use (read only).
0xE      code          4:0   0        code in use (read only).
0xF      state         4:0   0        sequencer state (read only), listed below.
=======  ============  ====  =======  ===========================================================

The sequencer states read at 0xF are 0 off, 1 power-up wait, 2 power-up null sample, 3 power-up
count, 4 power-up retry, 5 ring fail, 6 band settle, 7 band count, 8 acquire wait, 9 acquire
count, 10 calibrate, 11 final band settle, 12 final band count, 13 recalibration null sample,
14 recalibrate, 15 locked and 16 bypass.

Start-up
--------

After reset the logic runs the start-up by itself with N = 20. To lock at another N, write it
during power-up (the first 1.9 us) and the band search will use it. A write at any later point
restarts the band search, as described under Changing N.

================  =================================================================================
Step              Action
================  =================================================================================
reset             pd asserted, vforce low, band 8, code 0
power-up          pd falls and vforce rises on the same edge, so vctrl sits at the window's midpoint
                  and the PFD stays idle. After power_wait, null_sample is pulsed, then fb is
                  counted over 16 cycles.
band search       SAR on band[3:0] with vforce held. Each bit waits band_wait and counts fb over 64
                  cycles. A bit is kept while the count exceeds 64, so the search ends on the
                  slowest band that still runs fast.
acquire           vforce falls. After acquire_wait, fb is counted over 64 cycles until a count is
                  exactly 64.
calibrate         SAR on code[4:0] while locked, described below.
final band        vforce rises with the calibrated code applied. Bands are counted one step at a
                  time, toward the target, until two bands bracket 64. The one whose count lies
                  nearer to 64 is kept (on a tie, the earlier one).
acquire           as above.
recalibrate       one-step recalibration at the final band and control point.
lock              lock is asserted once a 64-cycle count is exactly 64.
================  =================================================================================

With the reset waits the sequence takes about 66 us when every count passes the first time. The
lock times that the testbench measures are listed under Results.

A power-up count outside 8 to 32 over 16 cycles means the ring is not running. The logic then
asserts pd for power_wait cycles and tries again. After the third failed try it sets ring_fail and
keeps the ring powered down until you clear enable or set bypass.

If eight acquire windows in a row miss 64, the sequence starts again as after power-up, from the
band search or, with band_override set, from the acquisition, followed by the calibration. After
three such restarts since lock was last asserted, the logic sets ring_fail and keeps the ring
powered down in the same way, so a ring that stops after lock is reported.

Calibration
-----------

Each decision of the calibration is the same short sequence on the present trial code: wait
code_wait, pulse az for az_wait cycles, raise cal_step, wait step_wait, pulse latch for one cycle,
and read comp_out one cycle later. cal_step falls after the read. comp_out is 1 when vctrl rose,
which means that the ring's frequency fell with the stepped supply and its supply sensitivity is
still positive, so the code must move toward negative values.

The SAR decides the sign first, at code 0 without the trial leg. It then tries each weight bit from
code[3] down with the trial leg on. The ring's trial leg acts against the sign, so each trial code
is tested half a step nearer to zero and the search ends on the nearest code. A bit is kept while
comp_out still shows the sign found first. If every bit is kept, the end code (weight 15) is tested
once more without the trial leg, and cal_fail is set when the sign is still the same. The end code
is kept and the sequence goes on to lock.

A recalibration starts from the present code and moves it one step per decision. It pulses
null_sample, then tests the point half a step above the code. When that point still needs a
higher code, the code steps up and the next point above is tested, until one does not. Otherwise
the point half a step below is tested in the same way, stepping down. The code never moves back
within one recalibration, and the ring only ever sees the present code and its neighbours. When
an end code still needs to move, cal_fail is set and the end code is kept.

A recalibration runs before lock is first asserted, because the final band step changes the band
and control point that the calibration saw. After lock, write 1 to recalibrate (0x0 bit 3) to run
another. lock stays asserted throughout.

Calibration hold (0x0 bit 2) never cuts a search short. A search that is running when you set it
ends normally, and no later calibration or recalibration starts until you clear it, so the code
never freezes on a trial value. A recalibrate request made while the hold is set is dropped.

If the hold was set before the start-up calibration began, the loop locks with code 0 and cal_done
low. Clearing the hold then runs that calibration, with the final band step, the acquisition and
the recalibration after it, as at start-up. If the loop is locked at that moment, lock falls until
the sequence ends, and lock_lost is not set. A recalibration that the hold skipped is not run when
you clear it. Write recalibrate for that.

Lock and loss of lock
---------------------

From the edge on which lock is asserted, the logic keeps the running difference between the fb
count and the number of reference cycles. It is never cleared by a window, so a steady frequency
error is caught however small it is. Lock drops as soon as the magnitude of the difference reaches
two. The sticky lock_lost flag is set, the present band and code are kept, and the loop acquires
again as after the final band, without a recalibration.

Changing N
----------

Every accepted write of N changes p at once, clears lock, and restarts the sequence from the band
search. This also holds while a search is running. A trial code is never left on the outputs by
a restart. Writes during power-up, power-down, bypass and ring failure only change p.

Bypass and power-down
---------------------

Bypass and a cleared enable both end whatever the sequence was doing. Bypass takes priority.
Leaving either runs the whole start-up again, from the power-up tries, with the band and code
last used.

Verification
------------

The self-checking testbench (``benches/logic_tb.sv``) closes the logic around the loop model with
the typical parameter set, and ``python3 benches/logic.py`` runs every case in its own simulation.
A case that fails stays in the list and is printed by name. Every case ends with the check
pfd_idle_while_forced, which fails when the model's up or dn is high at any point while vforce is
asserted, so the PFD is checked through every power-up, band search, final band step and bypass
that the cases run. The reset test (``benches/logic_reset_tb.sv``) asserts rst_n between clock
edges with every input defined, and counts the outputs that hold an X or Z bit while reset is held
or four cycles after its release.

==========================  ========  ==========================================================
Case                        Finding   What it checks
==========================  ========  ==========================================================
lock_n16, lock_n24                    lock from reset, p, status registers, lock held for 30 us
lock_cold_n16, _n24,                  the same with the ring at -40 C and at 125 C, and at
lock_hot_n16, _n24,                   -40 C and 1.14 V and at 125 C and 1.26 V
lock_cold_low_n16,
lock_hot_high_n24
r1_fb_above, r1_fb_below    R1        fb from the testbench 6% above or below ref reads 67 to 68
                                      or 60 to 61 in every band window, and the search ends at
                                      band 15 or band 0
r1_fb_aligned               R1        fb edges on ref edges count exactly 64, lock qualifies and
                                      holds, also with fb 50 ps either side of ref
r4_v5_dead_ring             R4, V5    fb held low gives three power-up tries with vforce asserted
                                      as pd falls, then ring_fail, and a restart locks
r4_second_try               R4        a ring that starts on the second try locks
v5_power_up                 V5        vforce from pd release to the end of the band search, PFD
                                      idle, vctrl at the forced value
r8_hold_during_search       R8        hold set during the SAR lets it finish on its result, drops
                                      later requests, and lets a running recalibration finish
s1_recal_before_lock        S1        a recalibration runs after the final band and before lock,
                                      one step per decision
s3_small_error_fast, slow   S3        a frequency error of 0.5% drops lock after 200 to 600
                                      cycles, sets the sticky flag, and the loop locks again
s4_bracketing               S4        with the ring 13% off after calibration, the final band step
                                      counts until two bands bracket 64 and keeps the nearer
s5_n_change                 S5        N from 16 to 24 and back restarts from the band search and
                                      locks, also when written during the calibration
loss_of_lock                          the ring slowed by half drops lock, keeps the code, relocks
recalibrate_locked                    sensitivity raised by 0.3 moves the code down one step per
                                      decision with lock held
bypass_and_power_down                 bypass and power-down, each followed by a whole start-up
refused_n                             N of 15, 25, 0 and 200 refused and flagged, lock kept
overrides                             band and code from the registers lock with no search, and
                                      are kept when the overrides are cleared
band_override                         band from the register, code calibrated, vforce asserted
                                      only at power-up
cal_fail                              sensitivity raised by 3.0 ends with cal_fail, the end code
                                      and the loop still locked
c4_fb_aligned_jitter        C4        fb edges on ref edges with 5 ps of seeded jitter: five
                                      starts in a row lock within 100 us with every acquire
                                      window at 64, one edge missing or extra keeps lock, two
                                      extra edges drop it and set lock_lost
c5_ring_stops_after_lock    C5        fb stopped after lock: three band searches, then ring_fail
                                      with busy low and pd asserted, and a restart locks
c6_band_override_retry      C6        with the band overridden and the ring held 50% slow, the
                                      retry after eight misses goes to the acquisition with no
                                      band window and no vforce, then locks and calibrates
c7_hold_before_calibration  C7        hold set before the first calibration locks at code 0,
                                      clearing it runs the calibration and locks with cal_done
                                      and the code found, a later hold and clear starts nothing,
                                      and a hold cleared during the final band step calibrates
                                      before lock
c8_forced_pfd_idle          C8        PFD idle through the start-up at N = 16 and 20 us of bypass
==========================  ========  ==========================================================

The bench prints the figures that the specification's logic rows judge:

=======================  =====================================================================
Figure                   Meaning
=======================  =====================================================================
failures                 failed checks over every case, plus any case that did not finish
cal_fail_flagged         1 when the cal_fail case ends with cal_fail set and the loop still
                         locked
reset_unknown_outputs    outputs with an X or Z bit after reset in the reset test
=======================  =====================================================================

The bench exits with an error when Icarus fails to compile or run, when the model's parameter
file is missing, or when a case's output is incomplete.

The logic fault (``tests/faults/lock_slip_rearmed_every_window.patch``) makes the lock monitor take
its expected count afresh from fb_count every 64 reference cycles instead of running it from lock.
The cases s3_small_error_fast and s3_small_error_slow catch it, because a 0.5% error moves the
count by only 0.32 in a window, so lock never drops and the sticky flag stays clear. In the logic
bench on commit e94c5d4 (loop model, typical parameters) the patched copy gave failures = 5 and
the clean tree failures = 0. The fifth failure, one_edge_extra_held in c4_fb_aligned_jitter, comes
from a window boundary that falls between the left-out edge and the two added ones, so it depends
on where the window falls.

Results
-------

These figures come from the loop model with the typical parameter set (``tests/cases/model_typ.params``),
not from transistors, in the run ``signoff sim signoff/biar.toml logic`` on commit 4a58100. All 32
cases and their 283 checks passed: failures = 0, cal_fail_flagged = 1 and reset_unknown_outputs = 0.

=====  ===============  =======  ====  =====
N      Ring             Lock     Band  Code
=====  ===============  =======  ====  =====
16     27 C, 1.2 V      66.4 us  15    -5
24     27 C, 1.2 V      69.2 us  3     -5
16     -40 C, 1.2 V     74.1 us  15    -5
24     -40 C, 1.2 V     69.2 us  2     -4
16     125 C, 1.2 V     66.4 us  15    -5
24     125 C, 1.2 V     72.0 us  4     -6
16     -40 C, 1.14 V    74.1 us  14    -5
24     125 C, 1.26 V    69.2 us  4     -6
=====  ===============  =======  ====  =====

Every case locks within 66.4 to 74.1 us of reset. The 400 MHz point locks in band 15, the slowest
band of the bank, at 27, -40 and 125 C. With fb from the testbench on the ref edges and 5 ps of
jitter, each of five starts locked 66.4 us after reset. A ring stopped after lock set ring_fail
134.6 us later. After a hold that had skipped the calibration was cleared, lock rose again 47.0 us
later with code -5. The bench took 79 s of CPU time.
