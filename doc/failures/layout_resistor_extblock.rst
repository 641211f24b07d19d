Resistors lost in the drawn ring
================================

Magic writes the kit's rppd resistors to GDS without their EXTBlock layer (111/0). The kit's LVS
and extraction recognise a resistor only under that layer, so the ring's twenty rppd bodies
were extracted as poly wires and LVS failed. ``layout/gds_extblock.py`` now copies each resistor's
SalBlock onto EXTBlock after Magic has written the GDS, as the kit's own rppd cell draws it, and
``make gds`` runs it on every build. Found in the first LVS runs of the bias and legs regions.
