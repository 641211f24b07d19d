Pump pulse run stopped on its time step
=======================================

At the fast corner, with the loop settled at vctrl 0.5565 V on the drawn ring, the loop bench's
run of single pump pulses stopped at 220 ns on a time step too small, near the supply source of
the logic buffers, with a maximum step of 20 ps (CI run of commit c5f6f51). The same deck runs to
its end with a maximum step of 10 ps, which the pulse run now uses at every corner.
