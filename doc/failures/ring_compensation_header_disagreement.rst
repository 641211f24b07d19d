Header step and vdd step disagree
=================================

The calibration nulls the sensitivity that the header step shows, so that sensitivity must agree
with a vdd step's within 0.03 at the code the search ends on. On the ring of commit 7ce39d4 at the
slow corner and 125 C (transient probe with the ring's real loads, band 3, vctrl 0.55 V, 54 mV
header step, vdd stepped by 1% in the same run, schematic) the two gave +0.704 and +0.634 at code 0,
and +0.102 and -0.226 at code -15. The supply bench on that ring showed the same at 600 MHz (+0.342
against +0.131 at code -15 at slow, and -0.095 by the vdd step where the header step read zero at
code -5 at typical).

Causes in the branch
--------------------

Three causes were found in the branch's DC transfer with the stages removed, and fixed:

* The code inputs drove the legs' switches at vdd levels. The switches act as cascodes and set the
  pairs' drains, and the pairs sat near triode, so a vdd step reached the tail through the switch
  gates and the header step did not. The switch gates are now driven by inverters on vddr.
* The pairs had 0.1 to 0.15 V across them at 1.14 V, so their gain rose with vddr and a one-sided
  55 mV step saw less of it than a step of plus and minus 1%. The degeneration resistor now lies
  between the two sources and drops nothing at the null, vs is 0.56 of vddr, and the switches are
  twice as wide.
* The held null sat 3 to 16 mV off the divided supply. See the failure note on the null offset.

With these fixed, the branch alone (DC analysis, stages removed, slow corner, 25 C, vctrl 0.58 V,
ring of commit 60f8c90)
gives a tail sensitivity of -1.437 by a 1% vdd step and -1.407 by the header step at code -15, so the
pairs do not compress under the header step's 33 mV at the pair inputs.

Cause in the ring
-----------------

The rest is the ring's own curvature. Its S rises as vddr falls, because the stage tails already run
with 60 to 80 mV across them at the slow corner near 600 MHz, and the header step is one-sided and
4.5 times as large as a 1% step, so it reads S about 27 mV below the operating point. A vdd step of
the same size agrees with the header step, which shows that the header itself adds nothing. The
probe below ran the ring of commit 447024b at the slow corner, 25 C, band 0 and vctrl 0.58 V
(590 MHz), with every step in one transient, schematic. Periods that straddle a window's end are
left out. An earlier version of the probe kept them and was off by up to 0.04.

.. list-table:: S against step size, ring of commit 447024b (transient probe, schematic)
   :header-rows: 1

   * - Step
     - S at code 0
     - S at code -15
   * - vdd +1%
     - +0.703
     - -0.257
   * - vdd -1%
     - +0.738
     - -0.187
   * - vdd -2.5%
     - +0.768
     - -0.127
   * - vdd -4.8% (55 mV on vddr)
     - +0.817
     - -0.027
   * - header step (51 to 52 mV)
     - +0.801
     - -0.048

So dS/dvddr is about -3 per volt at code 0 and -6 per volt at code -15, and the header step reads
0.080 above the plus and minus 1% S at code 0 and 0.173 above it at code -15. Of the growth with the
code, about a third is the ring's response to its tail current, which falls by 6.4% over the header
step (1372 and 1285 ppm of frequency per uA sunk from pbias, at code 0 before and during the step).

Fix
---

A tenth of the 1 pF hold capacitance on vn now goes to vdd. A vdd step then moves vn by 0.10 of the
step, so the pairs see 0.82 of what a header step of the same size gives them. The header step's
excess grows with the raw S that the code cancels (about 0.22 of it at the code the search ends on,
at every corner measured by the probe on commit 14d8822), so this one ratio cancels most of it
wherever the search ends. The leg resistors were shortened by 1.35 times to keep the step of S by
vdd, and the mirror's fixed current was doubled for the pole at small rising codes (see the failure
note on the mirror).

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Header minus vdd S (code)
     - Run
   * - ring of commit 447024b
     - +0.080 (0), +0.173 (-15)
     - probe at slow, 25 C, band 0, 0.58 V
   * - stage tails and bias diodes twice as wide
     - +0.068 (0), +0.160 (-15), and 634 MHz at code 0
     - same probe
   * - a tenth of the hold capacitance to vdd
     - +0.028 (-8), -0.003 (-15)
     - same probe
   * - the same, legs 1.35 times stronger, mirror current doubled (commit 14d8822)
     - +0.081 (0), +0.049 (-5), +0.025 (-10), +0.008 (-15)
     - same probe
   * - the same
     - +0.049 (0), -0.018 (-6)
     - probe at typical, 25 C, band 3, 0.55 V
   * - the same
     - +0.027 (0), -0.020 (-3)
     - probe at fast, -40 C, band 3, 0.55 V
   * - the same
     - +0.033 (-15, 600 MHz), -0.013 (-12, 400 MHz), S after calibration -0.056 and -0.031
     - supply bench at slow, 125 C

Wider tails left the stage tails at 58 to 75 mV and changed little, so they were not taken.

Before the fix the supply bench at the slow corner (ring of commit 447024b) gave -0.095 at 600 MHz,
where the search ended at code -15 in cal_fail, and -0.134 at 400 MHz (code -13). With it the
searches end at -15 and -12 with no cal_fail (supply bench on commit 14d8822, and again in the CI
run of commit 5d0a94b). At 600 MHz the first search still reaches code -15 with the header step at
+0.035, and only the recalibration's fresh null brings that code to -0.023, so the slow corner at
600 MHz keeps little room at the end of the code.
