Loop model agreement at the slow corner
=======================================

The loop model misses the transistors' response to a 1 ns phase step by 21.36% of the step at the slow
corner (1.14 V, 125 C), against the specification's 20%. The figure comes from
``signoff sim signoff/biar.toml loop --corner slow``, the ten-cycle run of the whole schematic loop
against ``biar_model`` fitted with the gain (0.925 of f per volt) and pump currents (63.82 and
64.47 uA) that the same bench measured. At the typical corner the same comparison gives 9.58%.

.. list-table::
   :header-rows: 1

   * - Cycle
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 10
   * - transistors (ps from lock)
     - -1000.9
     - -729.7
     - -273.3
     - 71.7
     - 207.3
     - 207.1
     - 87.0
   * - model (ps from lock)
     - -1000.9
     - -515.9
     - -82.9
     - 131.9
     - 175.4
     - 140.6
     - 47.0

In the first cycle the transistors correct 271 ps where the model corrects 485 ps, and at the typical
corner 382 ps against 478 ps. After the third cycle both fall at about the same rate. The model is
given DC pump currents, a PFD delay of 100 ps and reset of 200 ps, and a ring whose frequency follows
vctrl with no lag. The cause is not found yet. The candidates are a lag of the ring's frequency behind
vctrl, since most of a pulse's correction comes from the bump on C2 that decays in 27 ns, and a pump
charge per pulse below the DC current times the pulse width. Each can be measured in a short run of
its block and given to the model's fit.
