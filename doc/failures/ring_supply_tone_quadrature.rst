Supply tone left in quadrature
==============================

The calibration nulls the ring's supply sensitivity at DC, but at 10 MHz most of it remains. With
the package resistance in place, the supply bench's tone case (commit 0b9a3d2, schematic of commit
14d8822) gave the following at the calibrated code.

=======  =========  ======  ==========  ======================  ===========
Corner   Frequency  Code    S at DC     S at 10 MHz             TIE, pp
=======  =========  ======  ==========  ======================  ===========
slow     400 MHz    -12     -0.011      +0.007 + 0.182j         50.6 ps
slow     600 MHz    -15     -0.026      -0.015 + 0.169j         47.4 ps
typical  400 MHz    -5      +0.047      +0.055 + 0.136j         38.6 ps
typical  600 MHz    -6      -0.005      +0.006 + 0.148j         39.4 ps
fast     400 MHz    -2      +0.039      +0.043 + 0.169j         43.9 ps
fast     600 MHz    -3      -0.020      -0.012 + 0.134j         34.7 ps
=======  =========  ======  ==========  ======================  ===========

The magnitude at 10 MHz is 0.135 to 0.182 against the plan's 0.08, and the slow corner at 400 MHz
leaves 50.6 ps open loop, where the specification allows 50 ps of deterministic jitter closed
loop.

Cause
-----

A compensation that reaches the tail later than the raw path leaves an imaginary part of this
sign. The design review (Review of the calibrated loop, finding C1) split it with ideal
elements: about 55% is the tail overshooting because pbias and nbias follow vddr late (the threshold
reference is fed from the tail, and pbias carries large drains), and 0.06 to 0.08j is the branch's
current reaching the stages late through the pbias diode and the nbias mirror.

Fix
---

Not made yet. The tail's bias must answer a vddr step, and the branch's current, as fast as the
stages answer vddr itself: a fast reference loop, the large drains off pbias, and a faster pbias
diode and nbias mirror or the branch's current brought to the tails directly. The supply bench's
s10_* figures are the check.
