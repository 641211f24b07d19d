Divider has no defined state after power-down
=============================================

The feedback divider had no reset. While pd is asserted the ring supply vddr is grounded, the divider
buffer holds clk0 high, and the chain keeps whatever state the supply gave it. In the loop bench the
operating point left the slave latch of cell 2's count flop at its metastable point (clk3 at 0.61 V,
its complement at 0.66 V) and two dynamic nodes of cell 0 at 0.68 and 0.76 V, so the first counts
depended on how the transient resolved them (fast corner, 1.26 V, -40 C, schematic, loop bench in
the CI run of commit 04edd04).

Two symptoms followed in the CI run of commit 04edd04 (``signoff run signoff/biar.toml``). The first
fb edge of the start probes moved by whole ring cycles when the vctrl preset changed (13.6, 27.3 and
13.8 ns at the fast corner, 43.5, 24.3 and 30.9 ns at the typical corner). At the fast corner the
state also was one that the count never reaches, so the first fb period held 8 ring cycles instead
of 24 and the transistor run failed its count check. In a logic model of the 2/3 chain, 100 of the
256 flop states give a first period other than 24 at N = 24, and 39 of them give 8.

Fix
---

The divider now resets itself from vddr, so its ports are unchanged. An inverter on vddr gives rst
while vddr is low, and its complement rstb. With clk0 held high, reset sets the count outputs of
cells 0 to 2 (clk1 to clk3) and mod3, and clears clk4 and the other mods. This is a state of the
normal count, from which fb first rises on the seventh clk0 edge after reset and then every N
cycles for every N from 16 to 24. The TSPC cells take one small device each on their second-stage
nodes, which their clocked devices never fight while clk0 is high. The static cells force the master
latch, which the slave passes to the output while the clock is high.

Results
-------

The divider testbench now also holds one divider's vddr at ground, releases it between two input
edges and checks the first periods (schematic of commit 6ead9fd, N = 24, 600 MHz input):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, 1.14 V, 125 C
   * - input edges from the release to the first fb edge
     - 7
   * - first and second fb periods after the release, in input cycles
     - 24.000, 24.001
   * - N = 16 and 24 at 900 MHz after power-up
     - 16.000, 24.000
   * - fb delay at 900 MHz
     - 604 ps

In the analog top at the fast corner, rst falls about 0.5 ns after pd and the first fb edge comes on
the seventh clk0 edge. In the loop bench (``signoff sim signoff/biar.toml loop -j 1``, commit 6ead9fd,
on the ring as it stood at commit 7ce39d4) the first fb edge of the start probes now moves by
fractions of a ring cycle as the vctrl preset moves by 50 to 69 mV, and every fb period of the
transistor runs holds 24 ring cycles:

.. list-table::
   :header-rows: 1

   * - Corner
     - First fb edge of the three probes
     - Ring cycles in each fb period
   * - typ, 1.2 V, 25 C
     - 22.250, 22.643, 22.584 ns
     - 24
   * - slow, 1.14 V, 125 C
     - 28.923, 29.227, 29.183 ns
     - 24
   * - fast, 1.26 V, -40 C
     - 18.341, 18.907, 18.821 ns
     - 24

The loop bench's other results are in the note on the loop bench transistor run at the fast corner.
