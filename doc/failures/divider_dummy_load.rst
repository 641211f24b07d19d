Divider dummies load their nodes more than the divider
======================================================

The seven dummy divider buffers keep the load of every ring node equal to that of r0p. Their outputs
carried only 2 fF of wire, while the divider's own buffer drives the clock gates of the first 2/3
cell as well. The lighter output changes the Miller charge at the buffer's input, and in the divider
testbench each dummy drew 2.49 fF from its node against 2.44 fF for the divider's buffer, 1.9% more
(slow corner, 125 C, schematic before commit 7661ade).

Each dummy output in the analog top now carries 9 fF, the wire and a stand-in for the first cell's
clock gates. The same testbench gives these input loads (schematic of commit 7661ade, 600 MHz
input):

.. list-table::
   :header-rows: 1

   * - Corner
     - Divider buffer
     - Dummy
     - Difference
   * - typ, 25 C
     - 2.75 fF
     - 2.75 fF
     - within 0.06%
   * - slow, 125 C
     - 2.44 fF
     - 2.44 fF
     - -0.04%
   * - fast, -40 C
     - 2.80 fF
     - 2.79 fF
     - -0.23%

The sense stage of the divider buffer now runs from vddr. The divider still counts 16 and 24 at a
900 MHz input at the slow corner (same testbench and commit).
