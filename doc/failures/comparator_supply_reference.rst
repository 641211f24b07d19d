Comparator decision follows vdd
===============================

The first comparator amplified with PMOS common-source stages whose sources sat on vdd and whose
gates sat on the floating sampled nodes. The auto-zero stores each stage's operating point as a
gate voltage against vdd, so a vdd move after az falls changes every stage's source-gate voltage
exactly as an input would. The logic releases az and asserts cal_step on one reference edge, and
cal_step switches the ring's step sink of several mA, which vdd feeds through the package. Each
decision therefore saw an offset of one sign, set by the package resistance.

The comparator testbench now feeds vdd through 1 ohm and switches a sink of 4.5 to 6.7 mA (rppd and
a kit NMOS switch) 5 ns after az falls, so that vdd falls or rises by 4.5 to 6.7 mV during the decision. On
the comparator of commit f470113 it found 12 wrong decisions of 18 at every corner and temperature
end: every 0.5 and 2 mV input against the supply's move read the supply instead. Read at the first
stage, the offset was +2.3 to +5.3 mV with vdd falling and -4.6 to -7.2 mV with vdd rising, about
1 mV for each mV of vdd (comparator bench, schematic). At some corners these inputs drive the first
stage past its linear range, so the figures are estimates.

Every stage is now referred to vss. Each stage has an NMOS input with its source on vss and a PMOS
load, and the loads take their gate from a PMOS diode (xpd) through their own RC, whose capacitor
returns to vdd. The load gates follow a vdd step at once, so the loads keep their current, and a vdd
move reads only through the loads' output conductance. vbuf is held on the loop filter's capacitors
to vss, so a vss move is common to the input and the stages as well (the testbench does not step
vss). The loads are 4 um long for gain.

With g1 at an NMOS gate-source voltage (0.23 to 0.35 V) the PMOS sampling switch is nearly off and no
longer takes back the NMOS switch's charge, which left -0.33 mV on g1 at the slow corner and 125 C
before the dummy.
A 0.23 um dummy (xs1d) driven by azb takes back part of it. In trials that were not committed, a
0.5 um dummy overshot to +0.52 mV on g1 and made six wrong decisions at that corner (with 2 um
loads), and 0.15 and 0.3 um left -0.47 and +0.34 mV of offset at the fast hot and slow cold ends.

The stage that restores full swing is now a half copy of the third stage, because o3 sits at an
NMOS gate-source voltage (0.27 to 0.42 V) during the auto-zero, about 0.15 to 0.3 V below an
inverter's threshold. Its load first took its gate from the diode node, and the swing of d reached
the first stage's load through it, which moved the first stage's output by 2.3 mV within one
decision (a probe of the comparator bench's first two decisions, fast corner, 125 C).

The first stage's NMOS input has twice the area of the PMOS one (two 8 by 1 um devices) to hold its
flicker noise. The noise bench gives 73 to 117 uV rms against 113 to 161 uV before, because the
decision part fell from 62 to 77 uV to 23 to 43 uV. The step gain at the decision fell from 3231 to
4068 to 1477 to 4451, lowest at the fast corner and 125 C, and every decision is still right there.

.. list-table:: Comparator bench and noise bench, schematic, commit 3d2566e (new) and f470113 (old)
   :header-rows: 1

   * - Corner
     - Temperature
     - vdd step (mV)
     - Wrong decisions, old
     - Offset, vdd falling and rising, old (mV)
     - Wrong decisions, new
     - Offset, vdd falling and rising, new (mV)
     - Noise, old (uV rms)
     - Noise, new (uV rms)
   * - typical
     - -40 C
     - 5.8
     - 12
     - 4.7, -6.3
     - 0
     - 0.13, 0.09
     - 118
     - 77
   * - typical
     - 125 C
     - 5.4
     - 12
     - 4.6, -5.9
     - 0
     - 0.02, -0.02
     - 151
     - 110
   * - slow
     - -40 C
     - 4.9
     - 12
     - 2.3, -4.6
     - 0
     - 0.18, 0.15
     - 113
     - 73
   * - slow
     - 125 C
     - 4.5
     - 12
     - 3.7, -4.9
     - 0
     - 0.12, 0.08
     - 144
     - 105
   * - fast
     - -40 C
     - 6.7
     - 12
     - 5.3, -7.2
     - 0
     - 0.02, -0.02
     - 131
     - 80
   * - fast
     - 125 C
     - 6.2
     - 12
     - 5.3, -7.2
     - 0
     - -0.14, -0.19
     - 161
     - 117
