Phase-frequency detector
========================

The detector (``spice/pfd.spice``) is a tristate PFD with a delayed reset. Its up half fires on the
rising edge of ref and its dn half on the rising edge of fb, and each holds its output from that edge
until the reset, whatever its input does in between. Once both are set, a NOR of the two and a chain
of three inverters with l = 0.4 um raise the reset, which clears both halves. Both outputs are then on
for the reset width, 439 ps or more at every corner, so the pump never works in a dead zone. While pd
or vforce is asserted the reset is held, so the detector comes out of power-up and the band search
idle, and each half is armed by the next low phase of its own input.

fb is the divider's retimed pulse, high for one ring period (1.67 ns at 600 MHz, 2.5 ns at 400 MHz),
while ref is high for 20 ns. The hold is what lets the detector pump down while fb leads by more than
its own pulse, which it does when the band search leaves the ring fast by up to a band step.

Each half is a static gate y = not(x and (clk or h)), with h the output of a small inverter from y.

- x is set while the input is low and cleared by the reset. It recharges from the input delayed by
  two inverters, so that the pull-down on the input is off before x rises at the input's fall.
- Once the half has fired, h holds y low through x until the reset clears x.
- out and outb come from y through two stages each, a pass gate and an inverter for out, two
  inverters for outb, so that the pump's two switches see aligned edges.

Detector charge bench
---------------------

The bench (``python3 benches/pfd.py``, bench ``pfd`` in ``signoff/biar.toml``) runs the detector into
its pump, filter, bias and comparator, with the filter preset to 0.55 V, the pump at trim 01 and the
ring's vctrl load as 185 fF. ref comes from a 50 ohm source through a kit buffer. fb is the divider's
pulse, one ring period wide at 400 or 600 MHz and repeated at 25 MHz, through 50 ohm and a kit
buffer. Each case holds fb at one offset from ref for three reference cycles, and the charge that
the pump puts into the filter is taken over each reference period from a sense source in series with
the pump's output.

The pump's charge does not settle to one figure within a few cycles after a long up pulse, so every
period after the first is judged on its own. ``wrong_sign`` counts the cases with a period whose charge
has not the sign of fb - ref (zero counts as wrong). The project row ``pfd_charge_sign`` holds it at 0,
and ``budget_pfd_reset`` holds the reset width with ref and fb aligned to 150 ps or more. Each case's
charge is printed as its mean over the judged periods, for example ``q_600_lead_5ns_fc``.

.. list-table:: Charge per reference cycle, fC, schematic, CI run of commit dd861fc
   :header-rows: 1

   * - fb - ref
     - typ
     - slow
     - fast
   * - -19 ns (both widths)
     - -463.4
     - -593.8
     - -408.4
   * - -5 ns (both widths)
     - -123.9
     - -161.3
     - -108.8
   * - -2 ns, 400 / 600 MHz
     - -49.7 / -49.8
     - -65.1 / -65.1
     - -43.6 / -43.6
   * - -1 ns, 400 / 600 MHz
     - -25.0 / -25.2
     - -32.7 / -33.0
     - -21.9 / -21.9
   * - -0.5 ns, 400 MHz
     - -12.7
     - -16.7
     - -11.1
   * - +0.5 ns, 400 MHz
     - +12.0
     - +15.5
     - +10.4
   * - +1 ns, 600 MHz
     - +24.1
     - +31.6
     - +20.7
   * - +5 ns, 400 MHz
     - +118.6
     - +168.2
     - +92.7
   * - +19 ns, 400 MHz
     - +777.3
     - +1000.5
     - +449.5
   * - ``wrong_sign``
     - 0
     - 0
     - 0
   * - ``reset_ps``
     - 615.5
     - 890.4
     - 439.4
   * - CPU (s)
     - 428
     - 387
     - 420

At the six crossings of the specification's ranges (``make crossings``, commit 7b054bf) no case has
the wrong sign either, and the reset width is 439.4 to 890.3 ps.

Leads give the dn current times the lead to within a few percent. Lags of 5 ns and more read high
and move from cycle to cycle (+620, +932 and +622 fC at typical for 19 ns), because the up current
rings after a long pulse. This is listed on ``signoff/pending`` as a find in the pump.

The detector first built followed its input, and pumped up by +404 to +992 fC a cycle wherever fb
led by more than its pulse. The failure note on the detector output that follows its input gives
the runs and the fix.
