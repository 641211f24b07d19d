Impulse sensitivity from one fit over the whole run
===================================================

The first reduction of the kicked ring transient fitted every crossing of stage 2 at once, with a
quadratic drift and a step at each kick. On a trial of the kicked transient, run by hand before the
budget's first commit (2b5d5bd) at the slow corner (band 0, 0.6 V, code -15, 671 MHz, 33 kicks of
2 fC from 30 ns, extracted ring), it left 13.6 ps rms of residual, and kicks at one phase gave shifts
from -7.9 to +52 ps. A kick at twice the charge came out at -0.39 times the single kicks' ISF.

Cause
-----

Two things in the edge list were not in the fit. The ring's frequency still moves by about 1.3% over
the 175 ns of the run, in a way that a quadratic does not follow, and the rising and falling
differential crossings are not half a period apart, so the step at a kick also took up the
difference of rising and falling crossings on either side of it. The first five kicks, before about
50 ns, also fell where the ring was still settling from its start.

Fix
---

Each kick now gets its own fit through the crossings between it and its neighbours, with one slope,
an offset between rising and falling crossings, and the step. The kicks start at 50 ns. On the same
run the residual fell to 1 to 4 fs for every kick after 50 ns, three kicks at one phase agree within
0.03 ps, and the kick at twice the charge gave 2.17 times the single kick's shift at its phase. A
kick whose fit leaves more than 20 fs now stops the budget. In the model bench's run at slow on
commit f82fdfc every kick's fit left 5.4 fs or less, and the double kick gave 0.887 of the single
kicks' ISF at its phase.
