Compensation mirror slow at small codes
=======================================

The branch's transfer from vdd to the tail fell by 3 dB at 88 MHz at code +2 and at 140 MHz at code
+15 (AC analysis of the branch with the stages removed and the null held, slow corner, 125 C, vctrl
0.57 V, schematic of the branch before commit 60f8c90 took the fixed current), against 300 MHz. With
code4 low the vn sides feed the PMOS mirror, whose diode (24 or 16 fingers of 4 um by 0.5 um) then
carries only the current of the legs that are on, so at small codes its transconductance is low
against its gate capacitance.

A fixed current of eight tail units was run through the mirror diode, with an equal sink on pbias that
took back what the mirror's output returns. The same analysis on commit 447024b then gave
178 MHz at code +2 and 730 MHz at code +15, and 577 to 730 MHz on the falling side, at the slow
corner. The typical corner gave 225 MHz and the fast corner at -40 C 285 MHz at code +2, so the
small rising codes were still below 300 MHz.
Shorter mirror devices (0.26 um) reach 360 MHz at code +2, but their ratio error moved the tail
current by up to 8% at full scale (DC analysis of the branch, fast corner, 125 C), so they were not
taken.

The fixed current was then raised to sixteen tail units in commit 14d8822, with the sink on pbias to
match. The same analysis gives 577 MHz or more at every code tested (+1 to +4, +15, -1, -2, -15) at
the slow corner and 125 C, the typical corner, and the fast corner at -40 C and 125 C. A larger
standing current costs full-scale balance, because the mirror diode's voltage falls further as legs
are added and the sink and mirror then match less well.

.. list-table:: Mirror's fixed current (AC and DC analysis of the branch, stages removed, slow corner, 125 C, schematic of commit 14d8822 and its variants)
   :header-rows: 1

   * - Fixed current
     - Pole at code +2
     - Tail moved by a full-scale code
   * - 8 units, 0.26 um
     - 178 MHz
     - 1.70%
   * - 12 units, 0.26 um
     - 225 MHz
     - 2.77%
   * - 16 units, 0.26 um (commit 14d8822, with the legs 1.35 times stronger)
     - 924 MHz
     - 3.86%
   * - 16 units, 1 um long
     - 456 MHz
     - 8.93%, the long devices carried more current and left the mirror 0.34 V from ground

In the ring with its real loads the committed branch moves the frequency by +1.55% at code -15 and
+2.0% at code +15 (transient probe at the slow corner, 25 C, band 0, vctrl 0.58 V, schematic of
commit 14d8822), within the 3%.
