Pump mismatch at the ends of the control window
===============================================

The first pump used plain mirrors. At vctrl = 0.3 V the sink left saturation, and the mirror drains
sat at different voltages, so up and down currents differed by 10 to 15%. A replica leg held at
vctrl and a small error amplifier that trims the up bias matched them within 1.7% at the typical and
slow corners and 4.2% at the fast corner (pump testbench on the first cut of commit 6629563). The
amplifier's loads went to l = 2 um and the replica compares against vctrl itself, after a 30 to 40
mV replica offset had set the remaining mismatch.

At the fast corner's process with 1.26 V and 125 C the mismatch is still 7.0% at trim 1 and 7.9% at
trim 3, with vctrl at 0.3 V (``benches/cp.sp`` run by hand with those models, pump of commit
cb947e5). An operating point of the same pump shows the cause. The replica sits at 0.533 V instead of
0.3 V, because the p pair's drain on pbias has run out of headroom (pbias 0.842 V, its tail 0.846 V)
and the n pair is nearly off, so the amplifier cannot raise pbias far enough. Both pairs must drive
pbias through mirrors to fix it. This is not done yet.
