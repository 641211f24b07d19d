Comparator
==========

The comparator decides the sign of a change of vbuf during calibration. A 0.6 pF capacitor couples
vbuf into three auto-zeroed gain stages, each a PMOS common-source stage with an NMOS current-source
load. While az is high every stage is shorted from output to input, which stores its offset on its
input capacitor. When az falls the stages amplify what vbuf does next, an inverter restores full
swing, and a flip-flop captures the result on the rising edge of latch. In the testbenches az
falls 5 ns before vbuf steps, and latch rises 40 ns after az falls.

The bias current enters a diode (xmb), and each stage's loads take their gate from their own RC
filter (a long NMOS of 0.7 to 1.8 Mohm and a cap_cmim) on that diode. The filters keep the bias
cell's noise out of the stages, and separate filters keep the stages from feeding back to one another
through a shared gate node.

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

The filters need about 5 us after power-up to reach their final bias. Calibration starts much later,
so this costs no time.

Testbenches
-----------

The comparator testbench (``benches/comparator.sp``) runs four decisions of plus and minus 2 mV and
plus and minus 0.5 mV with vbuf at 0.3, 0.55 and 0.8 V, and prints the number of wrong decisions
(``errors``), the auto-zero's kick on the sampling node (``az_kick_mv``) and the supply current.

The comparator noise bench (``benches/comparator_noise.py``) is a command bench that needs the
comparator and bias cells. It takes the input noise of one decision in two parts, and prints both
and their root sum of squares (``noise_uv``).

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
stage output, and it fails if the holds leave g1 more than 30 mV from o1 (``hold_offset_mv``). The
bench also prints kT/C of a 0.6 pF capacitor by hand (``ktc_uv``) for comparison. Both parts count
the white noise sampled when az falls, so the total is somewhat pessimistic.

Neither bench is listed in the sign-off configuration yet. You can run them through a configuration
of your own that includes ``signoff/biar.toml`` and adds a bench for each, for example::

    [[bench]]
    name = "comparator_noise"
    command = "python3 benches/comparator_noise.py"
    cell = ["comparator", "bias"]

and then ``signoff sim CONFIG comparator_noise --corner slow --at temp=-40 -j 1``.

Results
-------

The plan allows 0.2 mV rms of input noise in one decision and 1 mV of residual offset. The figures
below come from the noise bench on the schematic at each corner's own supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Decision part (uV)
     - Held part (uV)
     - Noise (uV rms)
     - Step gain
   * - typical
     - 25 C
     - 66
     - 113
     - 131
     - 4003
   * - typical
     - -40 C
     - 62
     - 100
     - 118
     - 4068
   * - typical
     - 125 C
     - 75
     - 131
     - 151
     - 3498
   * - slow
     - -40 C
     - 63
     - 94
     - 113
     - 3567
   * - slow
     - 125 C
     - 75
     - 123
     - 144
     - 3231
   * - fast
     - -40 C
     - 70
     - 111
     - 131
     - 4065
   * - fast
     - 125 C
     - 77
     - 141
     - 161
     - 3371

The held part is 1.3 to 1.5 times kT/C of the sampling capacitor, because the first stage's own noise
is sampled with it. The comparator testbench makes no wrong decision at any corner or temperature
end, nor in 10 mismatch samples (seed 1) at each corner's own temperature, where the auto-zero's
kick ranged from -0.31 to -0.23 mV. Every sample decided the plus and minus 0.5 mV steps correctly
at all three levels of vbuf, so its residual offset is under 0.5 mV.
