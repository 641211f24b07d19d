Band and code lost when an override is cleared
==============================================

Clearing band_override or code_override while locked handed the outputs back to the sequencer's own
band and code, which were still the reset values (band 8, code 0) when both searches had been
skipped. In the logic testbench with the typical model parameters (case overrides, ``python3
benches/logic.py``, logic before commit 371093d) the code went from -6 to 0 under a locked loop when
code_override was cleared, and the recalibration that followed took seven decisions to come back to
-6. The band override had the same fault. The sequencer now follows the override registers while an
override is set, so clearing one keeps the band and code in use, and a recalibration starts from
that code. The overrides case checks band and code after the clear.
