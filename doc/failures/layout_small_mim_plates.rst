Band plates drawn larger than the schematic
===========================================

The cap_cmim generator rounds a plate's width and length up to its 2 um default minimum, so the
band bank's 1.65 um and 1.85 um plates were drawn at 2 um and LVS failed on their sizes. The core
region passes ``wmin 1.0 lmin 1.0`` to the generator, which then draws the sizes asked for, and
the kit's DRC deck accepts them. Found in the first LVS run of the core region.
