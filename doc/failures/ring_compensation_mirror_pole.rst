Compensation mirror slow at small codes
=======================================

The branch's transfer from vdd to the tail fell by 3 dB at 88 MHz at code +2 and at 140 MHz at code
+15 (AC analysis of the branch with the stages removed and the null held, slow corner, 125 C, vctrl
0.57 V, schematic), against 300 MHz. With code4 low the vn sides feed the PMOS mirror, whose diode
(24 or 16 fingers of 4 um by 0.5 um) then carries only the current of the legs that are on, so at
small codes its transconductance is low against its gate capacitance.

A fixed current of eight tail units now runs through the mirror diode, and an equal sink on pbias
takes back what the mirror's output returns. On the committed schematic the same analysis gives
178 MHz at code +2 and 730 MHz at code +15, and 577 to 730 MHz on the falling side, at the slow
corner. The typical corner gives 225 MHz and the fast corner at -40 C 285 MHz at code +2, so the
small rising codes are still below 300 MHz.
Shorter mirror devices (0.26 um) reach 360 MHz at code +2, but their ratio error moved the tail
current by up to 8% at full scale (DC analysis of the branch, fast corner, 125 C), so they were not
taken.
