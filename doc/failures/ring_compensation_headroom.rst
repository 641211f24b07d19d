Compensation legs out of headroom at 1.14 V
===========================================

At the slow corner (ss, 1.14 V, 125 C) a full-scale code moves the sensitivity only by +0.79 and
-0.59 at 644 MHz (sensitivity probe, schematic of commit 7ce39d4), against plus and minus 1.5, while
one step still moves it by 0.06 to 0.07. An AC analysis of the branch alone gives 197 uA/V from vdd
to the tail at code +15 there, against 928 uA/V at the typical corner. The pairs sit between vs
(0.70 of vddr, 0.78 V) and drains at pbias or at the mirror, which leaves them about 0.1 V at 1.12 V
of vddr, and with every leg on the mirror's diode drops further, so the pairs leave saturation as
the code grows.

The first cut's shared mirror (4 um by 0.5 um, four fingers) compressed the full scale at the
typical corner to +0.44 and -0.50 (ring of commit 6c5c332). Sixteen fingers and a divider ratio of
0.70 in place of 0.78 brought it to +1.19 and -1.11 there (ring of commit e05270f). At 1.14 V the
drains need more room still: a lower vs with wider pairs, or drain currents folded into a PMOS
mirror referred to vddr, are the candidates, and neither is done.

The legs now have their degeneration between the two sources, with a tail on each side, so the
resistor drops nothing at the null, vs is 0.56 of vddr and the switches are twice as wide. In the
branch's DC transfer with the stages removed (slow corner, 125 C, vctrl 0.57 V, schematic of commit
447024b) the pairs
keep 0.25 V and the full scale moves the tail's sensitivity by -1.54 and +1.55 around its raw value,
against -1.13 and +1.66 before. In the ring with its real loads the span is -0.88 and +0.93 at
the slow corner and 125 C (transient probe at band 3, 0.55 V), because the ring's frequency follows
its tail current less there than at the other corners. See the ring's design notes.

The legs were later made 1.35 times stronger, to make up for the share of the hold capacitance that
now goes to vdd (see the failure note on the header step). The span by vdd is then about 0.89 each
way at the slow corner and 25 C (transient probe at band 0, 0.58 V, steps of 0.059), 1.07 at the
typical corner and 1.28 at the fast corner and -40 C (band 3, 0.55 V), on commit 14d8822. The fast
corner's step of 0.085 leaves little room for stronger legs under the step of 0.1.
