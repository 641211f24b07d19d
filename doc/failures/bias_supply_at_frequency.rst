Bias current follows the supply at frequency
============================================

The bias testbench steps vdd and reads the currents microseconds later, so it sees only the DC
sensitivity, which is 0.0082 or less (bias bench in the CI run of commit 5d0a94b). An AC run of the
same cell into the pump's, the comparator's and the ring's input mirrors shows that the ring's bias
current follows vdd far more at frequency. The figures below are the relative change of a copy of
the ring's mirror current over the relative change of vdd (bias supply response testbench, schematic
of commit ab52ae8, whose bias cell the CI run of commit 5d0a94b kept).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
   * - typical
     - 25 C
     - 0.0035
     - 0.0071
     - 0.062
     - 0.40
     - 0.49
   * - typical
     - -40 C
     - 0.0045
     - 0.0090
     - 0.078
     - 0.52
     - 0.67
   * - typical
     - 125 C
     - 0.0046
     - 0.0088
     - 0.076
     - 0.40
     - 0.29
   * - slow
     - -40 C
     - 0.0060
     - 0.0108
     - 0.090
     - 0.56
     - 0.70
   * - slow
     - 125 C
     - 0.0045
     - 0.0077
     - 0.063
     - 0.35
     - 0.33
   * - fast
     - -40 C
     - 0.0037
     - 0.0077
     - 0.068
     - 0.49
     - 0.63
   * - fast
     - 125 C
     - 0.0065
     - 0.0123
     - 0.104
     - 0.48
     - 0.25

The cell answers a 10 MHz supply tone with 0.35 to 0.56 of it in the ring's bias current. The rise
starts near 100 kHz, which points at the slow internal nodes (vnc is fed by about 0.5 uA, vpc by
about 2 uA), and at 10 MHz vp no longer follows vdd, so the mirror's source-gate voltage moves
with the supply. A larger capacitor from vdd to vp (2.4 pF in place of 0.38 pF) and a 0.6 pF
capacitor from vdd to vpc brought the 10 MHz figure to 0.18 to 0.25 at the typical corner, the slow
corner at -40 C and the fast corner at 125 C, but left the 100 kHz and 1 MHz figures as they were
(AC runs by hand on commit ab52ae8, the capacitors not committed).

This has not been mended. How much of it reaches the ring's frequency depends on the ring's share of
bias current in its tail, which has not been measured, and the supply bench's 10 MHz case includes
it already.
