Positive compensation legs starved
==================================

The first positive compensation legs were fed through series PMOS switches into the low pbias node,
and those switches had no gate drive. A gate-switched version that followed lagged vddr, so the branch
could not cancel at speed. The legs now return (vddr - pbias)/R through a resistor from vddr, which
tracks vddr at once.
