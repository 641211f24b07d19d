Pump gain at the crossings
==========================

The loop's gain goes with the pump current times the ring's gain, Icp Kv, and the plan holds it
within 25% of its typical value by the pump's 2-bit trim. At the locked corners the nominal trim
(icp = 01) does so by itself: +4.5% at slow and -3.3% at fast against 25.52 uA and 650.4 MHz/V at
typical (pump bench on commit 9ff1ccd). At four of the six crossings of the specification's ranges
it does not (pump bench at the crossings, ``make crossings``, the first four crossings on commit
9cfb8b8 and the last two on fb61d16).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Icp at trim 01 (uA)
     - Kv (MHz/V)
     - Icp Kv against typical
     - Nearest trim
   * - ss, 1.14 V, -40 C, wcs
     - 15.18
     - 584.5
     - -46.6%
     - 11: -15.1%
   * - ff, 1.14 V, 125 C, bcs
     - 40.29
     - 607.0
     - +47.3%
     - 00: +3.8%
   * - ss, 1.14 V, 125 C, bcs
     - 44.75
     - 451.1
     - +21.6%
     - 01
   * - ff, 1.26 V, -40 C, wcs
     - 16.95
     - 735.5
     - -24.9%
     - 10: -2.5%
   * - ff, 1.14 V, -40 C, wcs
     - 16.72
     - 712.0
     - -28.3%
     - 10: -7.0%
   * - ss, 1.26 V, 125 C, bcs
     - 45.45
     - 542.0
     - +48.4%
     - 00: +4.2%

Cause
-----

The pump's bias is the beta multiplier's current, which goes as one over the mobility and the square
of the rppd resistor. Mobility falls with temperature, so the current at the slow process rises from
15.2 uA at -40 C to 32.5 uA at 125 C, and bcs resistors raise it by a further 38% (44.8 uA at the
slow process, 125 C and bcs). The locked corners pair the slow process with heat and wcs
resistors and the fast process with cold and bcs resistors, so there the temperature and the
resistor move the current in opposite directions and cancel. The ring's gain does not follow the
pump's current, so nothing else takes up the change.

Fix
---

A trim exists at every crossing that brings Icp Kv within 25% (last column), so the range of the trim
is enough. Nothing sets it by temperature or corner, though, and the reset value is 01. This is not
fixed yet and stands on the pending list. A fix would either set the trim from the band search's
count or take the pump's bias from a reference whose current does not follow mobility. The loop,
model and phase margin were not run at the crossings, so the margin at -46.6% and +48.4% of the
gain has no figure.
