Implant errors from one-sided gate contacts
===========================================

Turning off one row of a transistor's gate contacts (``topc 0`` or ``botc 0``) inside a guard ring
makes the generator's own implant shapes fail the pSD.i and pSD.j rules. Every transistor of the
ring keeps both rows, and the unused pads are joined by a short strap, which also meets the
Metal1 minimum area. Found in the first DRC runs of the core, supply and bias regions.
