Phase buffer duty cycle
=======================

The first phase buffer had 300 ps of delay and a 51.7% duty cycle at 600 MHz. Resizing its stages
gave rise and fall delays of 273 and 275 ps and a 50.0% duty cycle at the typical corner (phase buffer
testbench, on the buffer of the first cut of commit 6629563 and a version before it). That buffer
has since been replaced, as the notes on its trip point and spacing describe.
