Ring layout
===========

The compensated ring is drawn in Magic by one script, ``layout/ring.tcl``, from the kit's device
generators. It draws four regions as their own cells and joins them in the top cell ``ring``, which
is 196.9 by 176.1 um. Every figure that involves the ring in the README and in the loop's benches
comes from its extracted netlist.

.. image:: ring_layout.png

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
     - Placement
   * - core
     - the four stages, the eight band banks, the hold devices and the dummies
     - bottom right, 135.9 by 41.8 um, with the ring nodes leaving at the bottom edge
   * - bias
     - the converter, the reference and its start-up, the tail bias, the bias mirror, the vddr
       divider and the null sample
     - right above the core, 97.0 by 60.5 um
   * - legs
     - the five compensation legs, the sign steering, the mirror and its speed-up sinks, the dump
     - top right, 134.2 by 57.6 um
   * - supply
     - the header legs, the 2.4 pF decoupling capacitor, the step sink, the clamp, the pd buffer,
       the step logic, the hold delay and the code drivers
     - the left column, 35.0 by 88.0 um

The stages sit in a 2 by 2 square, so each stage's outputs reach the next stage's inputs over the
same short distance, and the eight nodes run down a central channel to the bottom edge on metal4
tracks 0.2 um wide. Each track ends at its node's highest line, so the tracks run 18 to 37 um, and
the nodes are balanced by their extracted capacitance rather than by length. Each band bank sits
beside its own node. pbias and nbias each run on one line to the four
tails and cross a single 7 um channel to the bias region, whose tail bias, converter and reference
devices line its bottom edge. The header and the decoupling capacitor sit at the bottom of the
supply column, next to the core that they feed, and vddr leaves them on 2 to 4 um straps. The
compensation legs are drawn from one unit, repeated 1, 2, 4 and 8 times with every other unit
mirrored, so that a gradient across the row cancels in the weights. The bias and legs regions leave
room beside the converter, the reference and the divider, so that those devices can change size
without a new floorplan.

Between the regions, each net leaves its region on an edge pin and is joined in a channel on
metal3 and metal4, whose tracks are written out in the script. Metal5 and TopMetal1 carry only the
MIM capacitors. The ports are on metal3 at the left and right edges and on metal4 at the bottom.

Building the layout
-------------------

``make layout`` runs the script in Magic (``build/layout/ring.gds`` and ``ring.lef``), adds the
resistors' EXTBlock layer that Magic leaves out (``layout/gds_extblock.py``), extracts the layout
with signoff's Magic extraction (``build/extracted/ring.spice``, capacitance only) and merges each
set of parallel fingers into one device with m (``layout/merge_devices.py``,
``build/extracted/ring_merged.spice``). Both ``signoff/ring.toml`` and ``signoff/biar.toml`` simulate
the merged netlist, which is the same circuit at a quarter of the device count. ``make layout-plot``
draws the picture above from the GDS. Nothing that is built is committed.

Sign-off of the drawn ring
--------------------------

``signoff run signoff/ring.toml`` checks DRC with the kit's KLayout deck, LVS with Magic and netgen,
the extracted netlist, the LEF abstract, and the ring bench (``benches/ring_high.py``). The bench
starts the ring from power-down in its fastest band, with vctrl at 0.80 V through 1 kohm into the
loop filter, and every node loaded by the blocks that load it in the loop. Its fault plants a stage
with its inputs swapped in a copy of the script, which LVS must catch. The antenna and density
rules are not run.

The figures below are from the CI run of commit 3555aeb (``signoff run signoff/ring.toml``). The
schematic column is the same bench on the schematic with its estimated wire loads (commit 46d72e5).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, -40 C / 125 C (MHz)
     - Extracted layout, -40 C / 125 C (MHz)
     - Ratio at 125 C
   * - slow
     - 701.5 / 696.1
     - 755.0 / 733.4
     - 1.054
   * - typ
     - 843.5 / 852.4
     - 909.9 / 901.2
     - 1.057
   * - fast
     - 997.8 / 1018.5
     - 1076.4 / 1079.7
     - 1.060

The area is 34676 um2 and the extraction carries 2390 fF of wiring capacitance. Each ring node
carries 18.9 to 20.1 fF of it (within 3.4% of their mean), against the schematic's 3 fF estimate.
The drawn drain junctions are smaller than the schematic's unshared estimates, and more than make up
for the wiring, so the drawn ring runs 5 to 6% faster than its schematic. pbias carries about
200 fF of wiring in all, most of it inside the converter's and reference's multi-finger devices.

The first drawing carried 28 to 30 fF on every node and ran at 0.954 of the schematic at the slow
corner and 125 C (664.4 MHz), which pushed 600 MHz up the fastest band to where the compensation
could not cancel the ring's sensitivity (see the failure note on the compensation range). Most of
that load lay between the stage rows' metal1 drain and source columns. The stages' contact columns
now cover a quarter of each finger's width, the node lines are 0.2 um wide, and the rails cross the
channel on metal2. The shorter contact columns add a few ohms of diffusion and contact resistance
to each finger, under 1% of the devices' own, which the capacitance-only extraction does not carry.

The loop on the extracted ring
------------------------------

Every bench of the loop simulates the ring's merged extracted netlist, with the other blocks as
schematics. The table compares the CI run of commit e9433e6, on the ring's schematic with its
estimated wire loads, with the CI run of commit 3555aeb, on the extracted ring. Each pair of figures
is before and after. Frequencies and gains are the worst of both temperature ends (gain in f per
volt, the tuning bench's span over all bands). S is taken by vdd steps after calibration, raw S is
the header step's reading at code 0, and S at 10 MHz is the magnitude under the supply tone at the
calibrated code, all from the supply bench at 400 and 600 MHz. The jitter is the model's, closed
loop, and its own transistor tone run's, open loop, at 400 and 600 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - lowest frequency (MHz)
     - 242.7, 266.4
     - 291.4, 321.7
     - 361.6, 391.5
   * - highest frequency (MHz)
     - 694.0, 731.9
     - 840.8, 899.5
     - 995.1, 1074.9
   * - gain (f per volt)
     - 0.88 to 1.00, 0.84 to 0.96
     - 1.08 to 1.11, 1.05 to 1.08
     - 1.15 to 1.20, 1.14 to 1.18
   * - raw S, 400 / 600 MHz
     - 0.70 / 0.80, 0.71 / 0.76
     - 0.45 / 0.46, 0.37 / 0.43
     - 0.27 / 0.28, 0.20 / 0.24
   * - S after calibration, 400 / 600 MHz
     - 0.011 / 0.026, 0.045 / 0.039
     - 0.037 / 0.005, 0.019 / 0.019
     - 0.040 / 0.018, 0.075 / 0.046
   * - S at 10 MHz, 400 / 600 MHz
     - 0.184 / 0.170, 0.159 / 0.155
     - 0.167 / 0.149, 0.150 / 0.111
     - 0.192 / 0.129, 0.193 / 0.114
   * - model jitter (ps), 400 / 600 MHz
     - 59.8 / 53.1, 51.8 / 47.7
     - 45.0 / 44.9, 43.2 / 36.6
     - 47.1 / 42.6, 49.5 / 35.8
   * - transistor tone jitter (ps), 400 / 600 MHz
     - 54.2 / 48.6, 47.2 / 43.6
     - 40.9 / 41.3, 39.9 / 34.0
     - 42.7 / 39.6, 44.8 / 33.4

The drawn ring runs 5 to 10% faster than its schematic, so each output frequency sits lower in its
band, where the ring's raw supply sensitivity is smaller, and the slow corner's jitter falls by 8 ps.
The lowest frequency at the fast corner and 125 C rises to 391.5 MHz, within 2.2% of the 400 MHz
limit, and the fast corner's 400 MHz now lies at vctrl 0.33 V in the slowest band, where S after
calibration is largest (0.075). The normalised gain falls by up to 5%, so the pump and filter are
kept, and the model's phase margin at the reset trim is 50.5 degrees at the slow corner against
50.0 before. The mismatch run's worst phase spacing is 3.37 degrees against 2.67 before, within
the 4 degree limit. The first drawing, which ran at 0.954 of the schematic, is described in the
failure note on the compensation range.
