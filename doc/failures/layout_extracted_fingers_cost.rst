Extracted ring twice as slow to simulate
========================================

Magic extracts every finger of a multi-finger transistor as its own device, so the drawn ring came
out with 887 transistors where the schematic has about 200 lines with m, and the ring bench's run at
the slow corner took 244 s of CPU against 118 s. ``layout/merge_devices.py`` writes the netlist
that the benches simulate with each set of parallel fingers as one device with m and the mean of
their junction areas and perimeters, which is the same circuit (260 device lines). Every wiring
capacitor is kept. Both configurations name this netlist as the ring's extraction, and signoff's
pex check matches it to the schematic and compares its capacitance with Magic's on every run.
Found in the first ring bench run on the extracted netlist (slow, 125 C, 668.6 MHz both ways).
