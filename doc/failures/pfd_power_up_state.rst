PFD has no state at power-up
============================

The first-cut PFD had no defined state from power-up. Node x in each half is dynamic while its input
is high, and nothing cleared it when the supply came up, so the loop bench had to preset both nodes
with an initial condition. In the PFD testbench, with the supply ramped from zero and both inputs
high when the hold ends, that detector drove up and dn to 1.22 V before the first reference edge
(typical corner, schematic before commit 9fa8c32).

The reset line is now forced high while pd or vforce is asserted. This clears both dynamic nodes and
holds up and dn low, and each half is armed again by the next low phase of its own input. The same
testbench, with no initial condition on the detector, gave these figures (schematic of commit
7661ade, before the detector's outputs were changed in commit cb947e5):

.. list-table::
   :header-rows: 1

   * - Corner
     - up and dn before the first edges
     - Reset pulse
     - Offset
     - Gain through zero
   * - typ, 25 C
     - 1.6 mV
     - 550 ps
     - 2.7 ps
     - 1.03
   * - slow, 125 C
     - 1.4 mV
     - 802 ps
     - 3.8 ps
     - 1.08
   * - fast, -40 C
     - 1.9 mV
     - 397 ps
     - 1.7 ps
     - 1.07

The gate that holds the reset adds a series device to the last stage of the delay chain, which
lengthened the reset pulse at typical from 521 ps to 550 ps on that detector.
