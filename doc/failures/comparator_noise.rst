Comparator noise above its budget
=================================

The plan allows the comparator 0.2 mV rms of input noise in one decision, and the first cut carried a
hand estimate of 0.13 mV that counted only the kT/C of the 0.6 pF sampling capacitor. The comparator
noise bench measured 288 to 392 uV rms over the three corners and both temperature ends (schematic,
the bench's ``noise_uv`` figure, highest at the fast corner and 125 C).

Two faults set that figure. The loads of all three stages took their gate from the mirror diode, so
that one node joined the stages. Through it o3 fed back to the first stage, which held the gain at the
decision near 1500 and put a peak near 60 MHz into the open preamp's response. The same node carried
the bias cell's noise into every load, and in the band that the decision sees that noise was larger
than the first stage's own.

Each stage's loads now take their gate from their own RC, a long NMOS (0.7 to 1.8 Mohm) and a
cap_cmim. The first stage's capacitor is 0.6 pF and the others are 0.15 pF. The gain at the decision
rose to 3200 to 4100 and the noise fell to 113 to 161 uV rms. The comparator testbench makes no
wrong decision at any corner or temperature end, nor in 10 mismatch samples at each corner,
and the auto-zero's kick on the sampling node stays between -0.22 and -0.31 mV.

.. list-table::
   :header-rows: 1

   * - Change (typical corner, 25 C)
     - Gain at the decision
     - Noise (uV rms)
   * - First cut
     - 1512
     - 332
   * - One RC (1.35 pF) for all three stages' loads
     - 793
     - 276
   * - One RC for the first stage and one for the other two, 1.35 pF each
     - 5582
     - 126
   * - As above with 0.6 pF on the first RC and 0.15 pF on the second
     - 11627
     - 131
   * - One RC for each stage (adopted)
     - 4003
     - 131

One RC for all three stages kept the feedback between them. The third and fourth rows still join the
second and third stages on one node, and the gain grew as that node's capacitor shrank, which shows
positive feedback between those two stages. The adopted cell separates every stage, so that its gain
rests on no coupling.
