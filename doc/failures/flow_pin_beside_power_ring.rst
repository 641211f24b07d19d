Pin beside the power ring
=========================

With the platform's core margin of 17.5 um, the outer power ring (VDD) lies from 1.26 um to 6.26 um
of the die's left edge, and every Metal1 rail that reaches it carries a via stack up to TopMetal1.
The pin placer put fb on Metal3 at the left edge, level with one of those rails, and the detailed
router kept one Metal3 spacing violation between fb and the VDD via stack from its fourth pass to
its sixteenth, when the runs were stopped. Two trial runs of the flow with 30% utilisation (one with
the rows filled before routing and one without) ended the same way. The core margin is now 25 um,
which moves the ring 7.7 um further in, and the run with that margin routes with no violation.

Before this, with a placement density of 0.6 and no padding, the router's first pass left 963
violations, mostly Metal2 shorts and spacing errors between neighbouring cells' pins, and its first
three passes took 12 CPU-minutes. A placement density of 0.4 with one free site beside every cell
cut the first pass to about 700 violations and the whole detailed routing to 4.5 CPU-minutes.
