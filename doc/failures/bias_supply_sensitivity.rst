Bias current follows the supply
===============================

With plain cascodes the bias currents moved 0.04 to 0.12 of the supply change, because the
long-channel lv NMOS has an Early voltage near 2 V (2.8% of current per 50 mV at l = 2 um). A
regulated cascode on the K branch and equal drain voltages on every PMOS source brought the
sensitivity to 0.006 at the typical corner. Removing two cascodes that left saturation at 1.08 V and
125 C kept it working at low supply. At the fast process and 125 C it is still 0.018, above the 0.01
budget of the plan.
