Header step and vdd step disagree
=================================

The calibration nulls the sensitivity that the header step shows, so that sensitivity must agree
with a vdd step's within 0.03. On the committed ring at the slow corner and 125 C (transient probe
with the ring's real loads, band 3, vctrl 0.55 V, 54 mV header step, vdd stepped by 1% in the same
run, schematic) the two gave +0.704 and +0.634 at code 0, and +0.102 and -0.226 at code -15. The
supply bench showed the same at 600 MHz (+0.342 against +0.131 at code -15 at slow, and -0.095 by
the vdd step where the header step read zero at code -5 at typical).

Four causes were found, each with the branch's DC transfer with the stages removed:

* The code inputs drove the legs' switches at vdd levels. The switches act as cascodes and set the
  pairs' drains, and the pairs sat near triode, so a vdd step reached the tail through the switch
  gates and the header step did not. The switch gates are now driven by inverters on vddr.
* The pairs had 0.1 to 0.15 V across them at 1.14 V, so their gain rose with vddr and a one-sided
  55 mV step saw less of it than a step of plus and minus 1%. The degeneration resistor now lies
  between the two sources and drops nothing at the null, vs is 0.56 of vddr, and the switches are
  twice as wide.
* The held null sat 3 to 16 mV off the divided supply, which puts the pairs where their transfer
  curves. See the failure note on the null offset.
* The ring itself depends less on its tail and more on vddr at the lower supply of the header step.
  At code 0 this alone makes the header step read 0.08 higher at the slow corner and 0.03 higher at
  the fast corner, and it scales down the part of the branch that the header step sees.

With the first three fixed, the same probe gives +0.725 and +0.641 at code 0 and -0.039 and -0.243
at code -15 at the slow corner, and +0.266 and +0.233 at code 0 and -0.969 and -1.073 at code -15 at
the fast corner and -40 C. The header step sees 86 to 93% of the branch at the slow corner and 95 to
100% at the fast corner. The last cause belongs to the stages and is not fixed. In the supply bench
at the slow corner and 25 C the search nulls the header step at code -13 at 400 MHz and leaves -0.134
by the vdd step, and at 600 MHz it ends at code -15 in cal_fail with the header step at +0.066 and the
vdd step at -0.096.
