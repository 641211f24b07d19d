vforce pulse when the band is overridden
========================================

With band_override set, the sequencer still entered the final band step for one cycle and then
skipped it. That cycle asserted vforce, which pulled vctrl back to 0.552 V and made the loop
acquire a second time. In the logic testbench with the typical model parameters (case overrides,
``python3 benches/logic.py``, logic before commit 371093d) lock came 18.7 us after reset instead of
10.9 us. The sequencer now
goes from the end of the calibration, or from the skipped calibration, straight to the
qualification window, so vforce is asserted only at power-up. The overrides and band_override
cases check that vforce rises once.
