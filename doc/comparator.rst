Comparator
==========

The comparator decides the sign of a change of vbuf during calibration. A 0.6 pF capacitor couples
vbuf into three auto-zeroed gain stages, each an NMOS common-source stage with its source on vss and
a PMOS current-source load. While az is high every stage is shorted from output to input, which
stores its offset on its input capacitor. When az falls the stages amplify what vbuf does next, a
fourth stage restores full swing, and a flip-flop captures the result on the rising edge of latch. In
the testbenches az falls 5 ns before vbuf steps, and latch rises 40 ns after az falls.

The decision is taken while vdd moves. The logic releases az and asserts cal_step on one reference
edge, and cal_step switches the ring's step sink of several mA, which vdd feeds through the package.
The stages are therefore referred to vss, like vbuf, which is held on the loop filter's capacitors.
The bias current enters a diode (xmb), and an NMOS copy of it feeds a PMOS diode (xpd). Each stage's
loads take their gate from that diode through their own RC filter, a long NMOS of 1.1 to 2.4 Mohm
and a cap_cmim that returns to vdd. The load gates follow a vdd step at once, so the loads keep their
current and a vdd move reaches the input only through the loads' output conductance. The filters
also keep the bias cell's noise out of the stages, and separate filters keep the stages from feeding
back to one another through a shared gate node.

The sampling node g1 sits at an NMOS gate-source voltage (0.23 to 0.35 V), where the PMOS switch
(xs1p) is nearly off and does not take back the NMOS switch's charge. A small dummy switch (xs1d)
driven by azb takes back part of it, so that the kick on g1 stays within 0.13 mV.

The fourth stage is a half copy of the third (xm4 and xl4), so it switches where o3 sat during the
auto-zero, 0.27 to 0.42 V. An inverter there would switch near half the supply, about 0.15 to 0.3 V
higher, which would take about 0.2 mV at the input to cross where the gain is lowest (fast corner,
125 C, estimated from the step gain). Its load has its own RC, because the swing of d on a shared
gate node would reach the first stage's load.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - vbuf
     - input
     - buffered control voltage, sampled through the 0.6 pF capacitor
   * - az
     - input
     - auto-zero, high for one reference cycle before each decision
   * - latch
     - input
     - the decision is captured on its rising edge
   * - ibias
     - input
     - bias current of about 10 uA from the bias cell
   * - out
     - output
     - the decision, held until the next rising edge of latch

The filters' poles lie between 109 and 237 kHz (an AC probe of the schematic of commit 3d2566e with
an ideal 10 uA bias, slow and fast corners at both temperature ends and typical at 25 C), so they need
about 7 us after power-up to reach their final bias. Calibration starts much later, so this costs no
time.

Testbenches
-----------

Both benches are in the sign-off configuration, and each needs the comparator and bias cells. You
run them one corner at a time, for example::

    signoff sim signoff/biar.toml comparator --corner slow -j 1
    signoff sim signoff/biar.toml comparator_noise --corner slow -j 1

Each runs at -40 and 125 C, as its row asks, unless you name one with ``--at temp=125``.

The comparator testbench (``benches/comparator.sp``) feeds vdd through 1 ohm, the package, and
switches a step sink of 4.5 to 6.7 mA from vdd (rppd and a kit NMOS switch behind a kit buffer), so
that vdd moves by 4.5 to 6.7 mV. Three comparators take vbuf at 0.3, 0.55 and 0.8 V, each biased by
its own bias cell. az and latch come through kit buffers. The bench runs six decisions of 160 ns, in
each of which vbuf steps 5 ns after az falls and the sink switches at the same moment.

.. list-table::
   :header-rows: 1

   * - Decision
     - vbuf step
     - vdd during the decision
   * - 1
     - -0.5 mV
     - falls
   * - 2
     - +0.5 mV
     - rises
   * - 3
     - +0.5 mV
     - falls
   * - 4
     - -0.5 mV
     - rises
   * - 5
     - -2 mV
     - falls
   * - 6
     - +2 mV
     - rises

It prints the number of wrong decisions over the three levels (``errors``), which the row
budget_comparator_decisions holds at 0. It also reads the first stage's output from the end of az to
the latch edge and takes the input offset from each pair of plus and minus 0.5 mV decisions with one
supply direction (``offset_fall_LEVEL``, ``offset_rise_LEVEL``, in mV, positive where the comparator
reads a rise too readily), the worst magnitude (``offset_mv``), the first stage's gain
(``first_gain_LEVEL``), the supply step (``vdd_step_mv``) and the kick on g1 when az falls
(``az_kick_mv``). The offset leaves out the later stages, whose share is divided by the first
stage's gain of 11 to 17. The difference between the two supply directions is the part that vdd
leaves.

The configuration's comparator fault returns the first stage's load filter capacitor xcf1 to vss,
so that the load's gate no longer follows a vdd step, and budget_comparator_decisions must catch it.
The guide on planted faults gives its figures.

The comparator noise bench (``benches/comparator_noise.py``) is a command bench. It takes the input
noise of one decision in two parts, and prints both and their root sum of squares (``noise_uv``).

* The decision part is the noise that the open preamp adds between the auto-zero's release and the
  latch edge. A .noise run gives the spectrum at o3, an AC run and a transient step response give
  the preamp's response inside the 40 ns window, and the result is referred to the input by the step
  gain 35 ns after the step (``step_gain``). The weight 4 sin^2(pi f T) removes what the auto-zero
  cancels, and it is held at 1 above 1/(6 T). The bench prints it as ``decision_noise_uv``.
* The held part is the noise that each input capacitor keeps when az falls. A .noise run with az
  high gives the spectrum on g1, g2 and g3, which is integrated above 1/(2 pi T) = 4 MHz, because
  slower noise is common to the sample and the decision. g2 and g3 are referred to the input by the
  step gains at o1 and o2. The bench prints it as ``sample_noise_uv``.

ngspice cannot find the operating point of the floating gates with az low. The bench therefore
copies the comparator netlist and adds a noiseless 100 Mohm hold from each sampled gate to its
stage output, and it fails if the holds leave g1 more than 30 mV from o1 (``hold_offset_mv``). At
125 C leakage through the holds leaves 7.7 to 10.3 mV. The bench also prints kT/C
of a 0.6 pF capacitor by hand (``ktc_uv``) for comparison. Both parts count the white noise sampled
when az falls, so the total is somewhat pessimistic.

Results
-------

The plan allows 0.2 mV rms of input noise in one decision and 1 mV of residual offset. The figures
below come from both benches on the schematic of commit 3d2566e at each corner's own supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Wrong decisions
     - Offset, vdd falling (mV)
     - Offset, vdd rising (mV)
     - Kick on g1 (mV)
     - Decision part (uV)
     - Held part (uV)
     - Noise (uV rms)
     - Step gain
   * - typical
     - -40 C
     - 0
     - 0.13
     - 0.09
     - 0.06
     - 23
     - 73
     - 77
     - -4014
   * - typical
     - 125 C
     - 0
     - 0.02
     - -0.02
     - -0.01
     - 41
     - 102
     - 110
     - -2020
   * - slow
     - -40 C
     - 0
     - 0.18
     - 0.15
     - 0.11
     - 23
     - 69
     - 73
     - -4451
   * - slow
     - 125 C
     - 0
     - 0.12
     - 0.08
     - 0.06
     - 41
     - 97
     - 105
     - -2382
   * - fast
     - -40 C
     - 0
     - 0.02
     - -0.02
     - -0.02
     - 24
     - 77
     - 80
     - -3541
   * - fast
     - 125 C
     - 0
     - -0.14
     - -0.19
     - -0.13
     - 43
     - 108
     - 117
     - -1477

No decision is wrong at any corner or temperature end, with the testbench's latch 40 ns after az
falls. With the logic's reset step_wait, which latches 2.56 us after az falls, a 0.5 mV rise of vbuf
is read as a fall at typical, slow and fast, so the plan's 1 mV residual offset is not met at that
timing and stands on the pending list. The offsets of the two supply directions
differ by 0.036 to 0.044 mV for a step of 4.5 to 6.7 mV, against about 1 mV for each mV of vdd in the
first comparator. The held part is 0.95 to 1.13 times kT/C of the 0.6 pF capacitor alone, because the
first stage's gate adds to the sampled capacitance and its own noise is sampled with it.

Five mismatch samples at the typical corner and 25 C (comparator bench, seed 1) made no wrong
decision, and their offsets lay between -0.003 and +0.132 mV. Mismatch has not been run at the slow
or fast corner.
