Ring oscillator
===============

The ring (``spice/ring.spice``) is four pseudo-differential stages, each a pair of inverters starved at
both rails with a cross-coupled latch pair of 0.44 of the main inverter's width. Stage 0 is crossed. A
4-bit binary bank of cap_cmim capacitors is switched onto every node (band 0 is the fastest). Everything
that sets the frequency runs from the ring supply vddr, which a PMOS header feeds from vdd, and refers
only to ground, vctrl and the bias current, so a step of vddr measures the sensitivity to vdd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - IP supply and ground
   * - vctrl
     - in
     - control voltage, 0.30 to 0.80 V
   * - band0 to band3
     - in
     - band, 0 the fastest
   * - code0 to code4
     - in
     - compensation weight (code0 to code3) and sign (code4 high for a falling supply term)
   * - trial
     - in
     - half-weight leg against the sign of code4, for the nearest-code search
   * - cal_step
     - in
     - steps vddr down by 45 to 60 mV
   * - pd
     - in
     - power-down; header off, vddr grounded, stage 1 held
   * - null_sample
     - in
     - high after power-up and at the start of each recalibration; the compensation null is taken from
       vddr and held while it is low
   * - ibias
     - in
     - bias current from the bias cell, about 10 uA
   * - r0p to r3n
     - out
     - ring nodes
   * - vddr
     - out
     - ring supply, for the sense stages of the phase and divider buffers

Tail current
------------

The stages are starved by a PMOS tail mirrored from the diode on pbias and by an NMOS tail mirrored
from nbias. The current drawn from pbias is the tail current, and three parts make it up.

The converter is a wide NMOS with a source resistor and vctrl on its gate. Above its threshold it
gives about (vctrl - Vgs) / R, so its current falls at the slow process and when cold, where the
threshold is high. The fixed part is a threshold over a resistor: xmt1's gate-source voltage sits
across xrt and the follower xmt2 draws that current from pbias. It rises at the slow process and when
cold and so makes up what the converter loses there. xmt1 is fed one sixteenth of the tail at a low
current density and xmt2 is wide, so both gate-source voltages stay near the threshold and the feed
keeps about 0.2 V at 1.14 V and -40 C. A share of the bias current (two times ibias) is added last. It
rises when hot, which holds the top of the range at the slow corner at 125 C without moving the
bottom at the cold corners.

A beta multiplier alone, as in the first cut, gave the tail a positive temperature coefficient and a
spread that placed the slowest and the fastest corner 1.9 times apart. The ring reached 545 MHz at the
slow process, 1.14 V and -40 C.

Compensation branch
-------------------

The branch adds to the tail a current proportional to the distance of vddr from a held null. vddr is
divided to vs (0.70 of vddr, resistors with capacitors in the same ratio, so the divider is flat far
beyond 300 MHz). While null_sample is high, a transmission gate copies vs onto vn, a 1 pF capacitor
to ground, and afterwards vn holds the value. Each leg is an NMOS differential pair with vs and vn on
its gates, resistor degeneration and a tail taken from nbias, so the pair's current is a fixed share
of the ring's tail current and one step of the code is a nearly fixed share of the tail's change.

The pairs never switch off. The code steers each leg's two drain currents either to the common nodes
ca and cb or to a dump diode, so the held null never sees a switching gate. code4 steers ca and cb to
pbias and to a PMOS mirror whose output returns to pbias. With code4 low the vs side pulls from pbias
and the tail rises with vddr; with code4 high the vn side pulls and the vs side is returned through the
mirror, so the tail falls with vddr. At the null both sides carry the same current and the branch adds
nothing, whatever the code. The trial leg is half a unit with its drains crossed, so it always acts
against code4.

The branch is balanced at the null by construction, so a full-scale code moves the free-running
frequency only by the legs' mismatch, the mirror's error and the charge that the switching drains
couple onto vn. The null is taken at each corner's own supply, which is the point of sampling it.

Header and calibration step
---------------------------

The header is two PMOS legs of 40 x 5 um between vdd and vddr. The main leg is on whenever pd is low.
cal_step turns the step leg off and switches on a sink on vddr, a one-eighth replica of the main leg in
saturation, so the step (the sink's current times the main leg's resistance) follows the corner. The
legs of the compensation branch draw a current that does not depend on the code, so the step does not
move with the code either.

Start-up
--------

While pd is high the header is off, vddr is grounded and stage 1 is held with one output low and the
other high. The hold is released 7 to 17 ns after pd falls, when vddr and the tail have settled. The
threshold reference is pulled up during the hold, so the tail is at its value before the ring is let
go. The latch pair is 0.44 of the main inverter's width, above the 0.2 that keeps the ring out of its
common-mode latch state. Every tuning run starts from power-down with no initial condition.

Range
-----

The tuning testbench (``python3 benches/tuning.py``) starts the ring from power-down with no initial
condition and steps every band through vctrl = 0.30 and 0.80 V in one transient at code 0. Every node
carries its phase buffer, divider buffer and wire, and the bias outputs for the pump and the comparator
are loaded by copies of those blocks' input mirrors. It prints the slowest band at 0.30 V
(``f_low_mhz``), the fastest band at 0.80 V (``f_high_mhz``), the overlap, each band's span and step,
and each band's mean gain. At code 0 the schematic must reach 680 MHz or more and 385 MHz or less at
every corner, both temperature ends and the crossings, so that the 400 and 600 MHz lock points keep
room for the code's frequency move and for the speed that the drawn ring loses to wiring.

The runs below are ``signoff sim`` of the tuning bench on the committed schematic, through a copy of
the sign-off configuration outside the project that adds the crossings as corners.

.. list-table:: Tuning at code 0 (schematic)
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Slowest band, 0.30 V (MHz)
     - Fastest band, 0.80 V (MHz)
     - Smallest span (%)
     - Largest band step (%)
     - Gain (f per volt)
     - Start (ns)
     - CPU (s)
   * - fast (ff, 1.26 V, bcs)
     - 125
     - 362.9
     - 1026.6
     - 76.0
     - 4.63
     - 1.13 to 1.17
     - 11.3
     - 829
   * - slow (ss, 1.14 V, wcs)
     - -40
     - 258.1
     - 714.6
     - 55.1
     - 5.88
     - 0.88 to 0.92
     - 13.7
     - 796

The slow corner at 125 C was run once before the smallest plate of the bank was trimmed, and gave 244.9
and 707.9 MHz, spans of 59.7% or more, a gain of 0.94 to 1.01 and a largest step of 7.30% (band 0 to
band 1), which the trim addresses. The tuning bench was not run on the committed schematic at slow (ss,
1.14 V, wcs) at 125 C, fast (ff, 1.26 V, bcs) at -40 C, typical (tt, 1.2 V) at -40 C, typical (tt, 1.2
V) at 125 C. Range probes of the same tail (band 0 at 0.80 V and band 15 at 0.30 V only, from power-
down, schematic) gave 1011.3 and 347.4 MHz at the fast corner and -40 C, and 709.7 and 245.0 MHz at the
slow corner and 125 C.

The crossings are the corners of the supply range against the process corners that the locked corners
do not hold: the fast process at 1.14 V with wcs passives, and the slow process at 1.26 V with bcs
passives. The slow process at 1.14 V and -40 C and the fast process at 1.26 V and 125 C are the locked
slow and fast corners at their other temperature ends, in the table above.

.. list-table:: Tuning at code 0 at the crossings (schematic)
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Slowest band, 0.30 V (MHz)
     - Fastest band, 0.80 V (MHz)
     - Smallest span (%)
     - Largest band step (%)
     - Gain (f per volt)
     - Start (ns)
     - CPU (s)
   * - ss, 1.26 V, bcs
     - -40
     - 338.3
     - 861.1
     - 56.1
     - 4.94
     - 0.89 to 0.92
     - 9.8
     - 820
   * - ff, 1.14 V, wcs
     - 125
     - 287.4
     - 887.4
     - 73.8
     - 6.98
     - 1.11 to 1.18
     - 14.5
     - 674



Every band tunes by more than 36%. The gain is 0.88 to 1.18 of f per volt, above the 0.9 of the plan in most bands:
the range at the slow and cold corner needs the converter's full slope, and the gain is highest where
the converter's threshold is lowest (fast process, 125 C).

Supply sensitivity and compensation
-----------------------------------

The sensitivity probe holds band and vctrl, and for each code lets the branch settle for 15 ns, then
takes a nominal window, vdd at plus 1%, vdd at minus 1% and the header step (cal_step), each 12 ns, in
one transient started from power-down with null_sample high for the first 40 ns. The codes and
cal_step come from kit buffers on vdd, as the logic drives them. S is (df/f)/(dV/V) from the two vdd
windows. The header step's S takes the measured drop of vddr against the supply. Frequencies are taken
from the ring's differential zero crossings over the last 70% of each window, and the two halves of
every window agree within 0.1%.

.. list-table:: Supply sensitivity S by code at fixed control (schematic)
   :header-rows: 1

   * - Corner
     - f (MHz)
     - S at -15
     - S at -1
     - S at 0 (raw)
     - S at +1
     - S at +15
     - Full-scale f move (%)
     - Header step (mV)
     - Header minus vdd S
     - Legs
   * - typical (tt, 1.2 V), 25 C
     - 611
     - -0.96
     - 0.29
     - 0.41
     - 0.51
     - 1.88
     - -1.7 to -0.7
     - 55.9 to 58.5
     - 0.04 to 0.26
     - committed
   * - typical (tt, 1.2 V), 25 C
     - 445
     - -0.98
     - 0.29
     - 0.39
     - 0.51
     - 1.89
     - -1.7 to -0.7
     - 55.6 to 58.1
     - 0.05 to 0.24
     - committed
   * - slow (ss, 1.14 V, wcs), 125 C
     - 644
     - 0.17
     - 0.70
     - 0.76
     - 0.83
     - 1.55
     - -2.7 to -1.2
     - 54.5 to 56.1
     - 0.05 to 0.26
     - committed, 1.85 um plate
   * - fast (ff, 1.26 V, bcs), -40 C
     - 636
     - -1.59
     - 0.09
     - 0.22
     - 0.36
     - 2.10
     - -1.2 to -0.6
     - 57.7 to 60.5
     - 0.03 to 0.15
     - committed

The code moves S by 0.06 to 0.14 a step, monotonic at the codes measured (the binary legs are copies of
one unit), and a full-scale code moves the frequency by 2.7% or less. The span reaches plus and minus
1.5 around the raw S only at the fast corner. At the typical corner it reaches +1.47 and -1.37 at 611
MHz and +1.50 and -1.37 at 445 MHz, and at the slow corner only +0.79 and -0.59, because the pairs run
out of headroom at 1.14 V. The header step's S exceeds the vdd step's by 0.03 to 0.08 on the rising side
and by up to 0.26 at code -15, against 0.03. The header step reached 60.5 mV at the fast corner at code
-15, against 60 mV.

The held null stayed within 10 mV of the divided supply at every code. The branch's transfer from vdd
to the tail current (AC analysis with the stages removed and the null held, schematic) falls by 3 dB at
225 MHz (code +15) and 577 MHz (code -15) at the typical corner, 285 and 577 MHz at the fast corner, and 140 and 1873 MHz at the slow corner, where the branch's gain is small. At 10 MHz it is within 1% of its low-frequency value at every corner.
After a code change the frequency settles within 0.2% in 1.5 to 3.4 ns, and within 10.2 ns where the
change follows the end of a header step, whose recovery then sets the time.

What is not met
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Target
     - Measured (schematic)
   * - Gain
     - 0.5 to 0.9 of f per volt
     - 0.88 to 1.18
   * - Band step
     - 6% or less
     - 6.98% at ff, 1.14 V, wcs and 125 C (5.88% or less at the other runs)
   * - Compensation span
     - plus and minus 1.5 around raw S
     - +0.79 and -0.59 at the slow corner, +1.47 and -1.37 at the typical corner
   * - Step of S
     - 0.1 or less
     - 0.11 at the typical corner, 0.13 to 0.14 at the fast corner
   * - Header minus vdd S
     - 0.03 or less
     - up to 0.26 at code -15
   * - Header step
     - 45 to 60 mV
     - 60.5 mV at the fast corner and code -15
   * - Branch pole
     - 300 MHz or beyond
     - 140 MHz at the slow corner and 225 MHz at the typical corner for code +15
   * - Tuning bench CPU
     - 10 minutes a corner and temperature
     - 11 to 14 minutes on a machine loaded to 9 runs on 8 cores

