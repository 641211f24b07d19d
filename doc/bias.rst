Bias cell
=========

The bias cell is a beta multiplier with K = 4 and an 8.8 kohm rppd resistor, and it sources three
equal currents of about 10 uA: one to the pump, one to the ring and one to the comparator. Every
PMOS in the cell is cascoded from vpc so that the mirror devices see equal drain voltages. The K
branch has a regulated NMOS cascode (xmnc2 with xmaux), whose feed is itself cascoded, because the K
device xmn2 runs with as little as 0.1 V across it at the fast corner and 125 C and its current then
moves 0.48% per mV of drain voltage. A weak pull-up and two pull-downs start the cell from zero
current, and the pull-downs' sources sit on the resistor so that their leakage does not follow vdd.
A capacitor holds vp to vdd at high frequency.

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
   * - ibias_cp
     - output
     - current into the pump's input mirror (NMOS diode)
   * - ibias_ring
     - output
     - current into the ring's input mirror (NMOS diode)
   * - ibias_comp
     - output
     - current into the comparator's input mirror (NMOS diode)

Each output must drive an NMOS diode to ground, as it does in the testbenches.

Testbenches
-----------

The bias testbench (``benches/bias.sp``) loads each output with an NMOS diode behind an ammeter. It
ramps vdd over 2 us, holds it, and then steps it to plus and minus 5% of the corner's supply. It
prints the currents (``i_cp_ua``, ``i_ring_ua``, ``i_comp_ua``), the supply sensitivity
(dI/I)/(dV/V) of the pump's and the ring's current (``sens_cp``, ``sens_ring``), and the time to half
current after the slow ramp (``t_start_us``). A second copy of the cell starts on a 20 ns ramp, and
the bench prints its time to half current (``t_start_fast_ns``) and how far its core current is from
its final value 1 us after the ramp (``fast_error_1us_pct``).

The bias supply response testbench (``benches/bias_supply_ac.sp``) loads the cell with the pump's,
the comparator's and the ring's input mirrors and copies the ring's mirror current on a quiet
supply. It prints the relative change of that copy over the relative change of vdd at 1 kHz,
100 kHz, 1 MHz, 10 MHz and 100 MHz (``sens_1k`` to ``sens_100m``).

The bias testbench is the bench ``bias`` of the sign-off configuration, and the rows
budget_bias_sensitivity_ring and budget_bias_sensitivity_pump judge its sensitivities at every corner
and both temperature ends. You can run it at one corner with
``signoff sim signoff/biar.toml bias --corner fast -j 1``.

The configuration's bias fault draws the resistor xr at half its length, which the ring's
sensitivity row must catch. The guide on planted faults gives its figures.

The supply response testbench is not in the configuration. You can run it through a configuration of
your own that includes ``signoff/biar.toml`` and adds a deck bench, for example::

    [[bench]]
    name = "bias_supply_ac"
    deck = "benches/bias_supply_ac.sp"
    cell = ["bias"]

Results
-------

The plan allows a supply sensitivity of 0.01 for the currents that reach the ring. The figures below
come from the bias testbench on the schematic, ``signoff sim signoff/biar.toml bias --corner CORNER
-j 1`` on commit f470113, whose circuits are those of the CI run of commit 5d0a94b. Each corner runs
at its own supply and at both temperature ends. The worst sensitivity of each corner is the CI run's
(0.0082 at fast, 0.0074 at slow, 0.0060 at typical).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Current (uA)
     - Sensitivity
     - Half current after 20 ns ramp (ns)
   * - typical
     - -40 C
     - 7.307
     - 0.0056
     - 54
   * - typical
     - 125 C
     - 13.752
     - 0.0060
     - 248
   * - slow
     - -40 C
     - 6.440
     - 0.0074
     - 64
   * - slow
     - 125 C
     - 12.536
     - 0.0061
     - 256
   * - fast
     - -40 C
     - 8.397
     - 0.0046
     - 46
   * - fast
     - 125 C
     - 14.542
     - 0.0082
     - 239

All three outputs carry the same current and the same sensitivity. Every run is within 0.02% of its
final current 1 us after the fast ramp.

At frequency the ring's bias current follows vdd far more, from about 0.01 at 100 kHz to 0.35 to 0.56
at 10 MHz (supply response testbench on commit ab52ae8, whose bias cell is the present one). This is
not mended yet, and the note "Bias current follows the supply at frequency" gives the figures.
