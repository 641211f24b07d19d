Bias settles at a low current
=============================

The first beta multiplier lifted its NMOS cascode gate with a resistor. At low current that gate
collapsed, and the multiplier settled at 1.3 uA with the K device out of saturation and the start-up
half on. The cascode gates now come from a diode stack and a regulated cascode, which hold at low
current, so the only stable state is the designed one. Found in the bias testbench at the typical
corner, on a version of the cell before the first cut of commit 6629563.
