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
divided to vs (0.56 of vddr, 3.2 kohm of rppd with capacitors in the same ratio, so the divider is flat
far beyond 300 MHz). While null_sample is high, a transmission gate copies vs onto vn, a 1 pF
capacitor to ground, and afterwards vn holds the value. Each leg is an NMOS differential pair with vs
and vn on its gates. Each side has its own tail from nbias, a fixed share of the ring's tail current,
and a resistor between the two sources sets the leg's transconductance. The resistor carries no
current at the null, so it costs the pairs no headroom at 1.14 V.

The pairs never switch off. The code steers each leg's two drain currents either to the common nodes
ca and cb or to a dump diode, so the held null never sees a switching gate. code4 steers ca and cb to
pbias and to a PMOS mirror whose output returns to pbias. With code4 low the vs side pulls from pbias
and the tail rises with vddr. With code4 high the vn side pulls and the vs side is returned through
the mirror, so the tail falls with vddr. At the null both sides carry the same current and the branch
adds nothing, whatever the code. The trial leg is half a unit with its drains crossed, so it always
acts against code4.

The switches act as cascodes and set the pairs' drain voltages, so their gates are driven by
inverters on vddr, not by the code inputs. A vdd step and a header step then move them alike. A fixed
current of eight tail units runs through the mirror's diode to keep its pole high at small codes,
and an equal sink on pbias takes it back from the mirror's output.

The branch is balanced at the null by construction, so a full-scale code moves the free-running
frequency only by the mirror's ratio error and the charge that the switching drains couple onto vn
(up to 2.6 mV). The null is taken at each corner's own supply, which is the point of sampling it.

Header and calibration step
---------------------------

The header is two PMOS legs of 40 x 5 um between vdd and vddr. The main leg is on whenever pd is low.
cal_step turns the step leg off and switches on a sink on vddr, a replica of 0.1075 of the main leg in
saturation, so the step (the sink's current times the main leg's resistance) follows the corner. The
legs of the compensation branch draw a current that does not depend on the code, so the step moves
with the code only by the change of the ring's own current.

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
the sign-off configuration outside the project (``signoff sim ... tuning --corner slow --at
temp=-40 -j 1`` and ``--corner fast --at temp=125``). The largest band step at the slow corner and
-40 C is band 1 to band 2. Before the present compensation branch the same runs gave 362.9 and
1026.6 MHz at the fast corner and 125 C and 258.1 and 714.6 MHz at the slow corner and -40 C, with a
largest step of 5.88%.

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
     - 358.0
     - 1012.2
     - 77.0
     - 4.53
     - 1.14 to 1.17
     - 11.3
     - 791
   * - slow (ss, 1.14 V, wcs)
     - -40
     - 253.2
     - 701.7
     - 55.7
     - 6.15
     - 0.89 to 0.92
     - 13.7
     - 713

The slow corner at 125 C was run once before the smallest plate of the bank was trimmed, and gave 244.9
and 707.9 MHz, spans of 59.7% or more, a gain of 0.94 to 1.01 and a largest step of 7.30% (band 0 to
band 1), which the trim addresses. The tuning bench was not run on the committed schematic at slow (ss,
1.14 V, wcs) at 125 C, fast (ff, 1.26 V, bcs) at -40 C, typical (tt, 1.2 V) at -40 C, typical (tt, 1.2
V) at 125 C, nor at the crossings. Range probes of the same tail (band 0 at 0.80 V and band 15 at 0.30 V only, from power-
down, schematic) gave 1011.3 and 347.4 MHz at the fast corner and -40 C, and 709.7 and 245.0 MHz at the
slow corner and 125 C.

The crossings are the corners of the supply range against the process corners that the locked corners
do not hold: the fast process at 1.14 V with wcs passives, and the slow process at 1.26 V with bcs
passives. The slow process at 1.14 V and -40 C and the fast process at 1.26 V and 125 C are the locked
slow and fast corners at their other temperature ends, in the table above. The crossings were run
before the present compensation branch.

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

The transient probe holds band 3 and vctrl = 0.55 V and starts the ring with its real loads from
power-down, with null_sample high for the first 40 ns after the pd release. For each code it lets the
branch settle for 20 ns, then steps vdd by +1% for 15 ns, returns for 15 ns, applies the header step
(cal_step) for 15 ns and returns, all in one transient. The codes and cal_step come from kit buffers
on vdd, as the logic drives them. Frequencies are taken from the differential zero crossings of r0p
and r0n over the last 45% of each window. S is (df/f)/(dV/V) from the vdd step. The header step's S
takes the measured drop of vddr against the supply. Settling is the time from the change to the last
cycle that lies more than 0.2% from the window's final frequency.

.. list-table:: Supply sensitivity by code at band 3 and vctrl = 0.55 V (transient probe, schematic)
   :header-rows: 1

   * - Corner
     - f at code 0 (MHz)
     - S at -15
     - S at -1
     - S at 0 (raw)
     - S at +15
     - Step of S
     - Full-scale f move (%)
     - Header minus vdd S at 0, -15, +15
     - Settling (ns)
   * - typical (tt, 1.2 V), 25 C
     - 600.4
     - -0.729
     - +0.322
     - +0.397
     - +1.566
     - 0.075
     - +0.99 (-15), +1.21 (+15)
     - +0.060, +0.148, +0.016
     - 4.6 or less
   * - slow (ss, 1.14 V, wcs), 125 C
     - 507.4
     - -0.243
     - +0.582
     - +0.641
     - +1.570
     - 0.059
     - +0.87 (-15), +1.06 (+15)
     - +0.084, +0.204, +0.015
     - 7.8 or less
   * - fast (ff, 1.26 V, bcs), -40 C
     - 698.3
     - -1.073
     - +0.150
     - +0.233
     - +1.592
     - 0.083
     - +1.25 (-15), +1.27 (+15)
     - +0.033, +0.104, +0.002
     - 3.6 or less
   * - slow (ss, 1.14 V, wcs), 125 C, ring before this branch
     - 515.8
     - -0.226
     -
     - +0.634
     -
     -
     - -2.68 (-15)
     - +0.070, +0.328
     - 6.9 or less

The sink of the calibration step was trimmed from 5 um to 4.6 um before the typical run and the
supply bench below, and to 4.3 um after them, which changes the header step only. The header step was
56.4 to 59.4 mV at the typical corner with the 4.6 um sink and 54.6 to 57.9 mV at the slow corner and
25 C in the supply bench, and is 55.9 to 57.4 mV at the fast corner and -40 C with the committed
4.3 um sink (same probe, codes 0 and -15). The code moves S by 0.059 a step at the slow corner, 0.075
at the typical corner and 0.083 at the fast corner, monotonic at the codes measured, and a full-scale
code moves the frequency by 1.3% or less. The span around the
raw S is -0.88 and +0.93 at the slow corner, -1.13 and +1.17 at the typical corner and -1.31 and
+1.36 at the fast corner, so plus and minus 1.5 is not reached. The step of S differs by a factor of 1.4 between these corners, mostly because the
ring's frequency follows its tail less at the slow corner, so a step of 0.1 at the fast corner leaves
the slow corner short of range, and the legs are sized for the step at the fast corner.

The header step's S exceeds the vdd step's by 0.03 to 0.08 at code 0 and by up to 0.20 at code -15,
against 0.03. The cause that remains is the ring's own dependence on vddr, which is stronger at the lower supply of
the header step (see the failure note on the header step). After a code change or a supply step the
frequency settles within 0.2% in 7.8 ns or less at every window measured.

The branch's transfer from vdd to the tail current (AC analysis with the stages removed and the null
held, committed schematic) falls by 3 dB at 577 MHz or beyond at code -15 and 730 MHz or beyond at
code +15 at the slow corner and 125 C, the typical corner and the fast corner and -40 C. At small
rising codes the mirror still limits it to 178 MHz (slow), 225 MHz (typical) and 285 MHz (fast) at
code +2.

The supply bench (``BIAR_SUPPLY_JOBS=2 signoff sim signoff/biar.toml supply --corner slow -j 1``,
committed schematic, 25 C) calibrates the ring as the logic does and measures S by a vdd step after
calibration.

.. list-table:: Calibration at the slow corner, 25 C (supply bench, schematic)
   :header-rows: 1

   * - Target
     - Raw S, vdd and header step
     - Full-scale f move (%)
     - Search
     - Header S at the end code
     - S after calibration
   * - 600 MHz
     - +0.711, +0.761
     - +1.06 (+15), +0.92 (-15)
     - ends at -15, cal_fail
     - +0.066 at -15
     - -0.096 at -15, band 0
   * - 400 MHz
     - +0.620, +0.665
     - +1.20 (+15), +0.95 (-15)
     - code -12, then -13 after the final band
     - +0.034 at -13, -0.015 at -14 (trials)
     - -0.134 at -13, band 9

At 600 MHz the falling side cannot null the header step, because the header step sees only about
90% of the branch and reads 0.05 higher at code 0. The vdd step's S at the end code is within 0.15
all the same. At 400 MHz the search nulls the header step at code -13 and the vdd step leaves
-0.134 there, within 0.15 but not within the 0.08 of the stretch row. Both targets in one run did not
finish within the bench's 30 minutes (the 600 MHz case took 940 s of CPU on a loaded machine), so the
400 MHz row comes from a second run of that target alone (``BIAR_SUPPLY_TARGETS=400``, 699 s).
That run and the header step check at the fast corner had the pair phase buffer on the ring's node
pairs. Every other run in this section and the tuning runs above had one phase buffer on each node. In
these runs the frequency settled within 12.5 ns of a code change and within 12.7 to 22.5 ns of a vdd
step, by the bench's own criterion.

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
     - 6.98% at ff, 1.14 V, wcs and 125 C (previous branch), 6.15% at the slow corner and -40 C
   * - Compensation span
     - plus and minus 1.5 around raw S
     - -0.88 and +0.93 at the slow corner, -1.13 and +1.17 at the typical corner, -1.31 and +1.36 at
       the fast corner
   * - Header minus vdd S
     - 0.03 or less
     - 0.06 to 0.08 at code 0 and up to 0.20 at code -15; the search at the slow corner and 600 MHz
       ends in cal_fail
   * - Branch pole
     - 300 MHz or beyond
     - 178 MHz at the slow corner, 225 MHz at the typical corner and 285 MHz at the fast corner, at code +2
   * - Settling after a vdd step
     - 20 ns or less
     - 22.5 ns at 400 MHz and the slow corner by the supply bench's criterion (7.8 ns or less to 0.2%
       in the transient probe)
   * - Tuning bench CPU
     - 10 minutes a corner and temperature
     - 12 to 13 minutes on a machine loaded to 9 runs on 8 cores
