Phase buffer duty cycle
=======================

The first phase buffer had 300 ps of delay and a 51.7% duty cycle at 600 MHz. Resizing its stages
gives rise and fall delays of 273 and 275 ps and a 50.0% duty cycle at the typical corner.
