Compensation null not settled
=============================

The first sampled null sat 290 mV below the divided ring supply after a 25 ns null_sample pulse
(typical corner, 632 MHz, sensitivity probe on a version of the ring before commit e05270f). The 1.5
pF hold capacitor started from 0 V after power-down, and a 0.3 um switch and a 54 kohm divider
charged it with a time constant of about 20 ns. The legs were then far from balance, a full-scale
code moved the frequency by +30% and -24%, and the code steps collapsed to 0.03 of sensitivity.

The divider now draws 90 uA (3 kohm over 10.5 kohm), the switch's PMOS is 4 um wide and the hold
capacitor is 1 pF, which brought the settling time constant to about 4 ns in commit e05270f. The
testbenches hold null_sample high for 40 ns after the pd release, and the logic holds it for a few
reference cycles.
