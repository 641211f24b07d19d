Loop run reference moved while paused
=====================================

To make the whole-loop run its own last probe, the run was paused at its first fb edge with ``stop
when``, the delay of the reference pulse was set from that edge with ``alter``, and the run resumed.
The probe built the same way read a reference buffer delay of 143.0 ps where the probes before had
read 137.0 ps (typical corner, schematic, ``signoff sim signoff/biar.toml loop --corner typ -j 1``).

Cause
-----

ngspice sets a pulse source's breakpoints from the parameters it had at the start. After ``alter`` the
new edge got no breakpoint, so the 33 ps steps stepped over the corners of its 50 ps edge, the buffer
saw a slower edge, and its delay grew by 6 ps. The later reference edges regain their breakpoints at
the next breakpoint of another source (null_sample falling at 41 ns), so the first reference cycle
would have been 6 ps longer than the others.

Fix
---

No source is altered during a run. The run's first fb edge is predicted from the two probes (within
2.0 ps at every corner), the reference is placed from the prediction before the run starts, and a
run whose edge lands more than 10 ps away is repeated from that edge. With the reference placed from
the start the buffer's delay reads 136.9 ps.
