Loop bring-up
=============

The loop was first closed on behavioural blocks and then on transistors. This page records what was
run at each step and what each step changed.

Behavioural loop
----------------

``benches/loop_behavioural.sp`` closes the loop with an XSPICE tristate PFD (150 ps reset delay), a
behavioural pump of 50 uA, the planned filter (R = 11 kohm, C1 = 60 pF, C2 = 2.5 pF), an oscillator
phase integrator at 600 MHz with a gain of 0.7 of f per volt, and a divide-by-24. Started at the lock
point with the reference displaced by 1 ns, it settles to within 5 ps in 4 us and takes 2.5 s of CPU.
This deck fixes the loop's constants for the model.

The same behavioural blocks are kept with the transistor cells' ports in ``benches/loop_models.spice``,
so that the loop bench can run any set of them in place of the cells (``--behavioural``, a
development option whose figures are printed under other names and never judged). With every block
behavioural, the loop bench settled to within 100 ps 640 ns after the first edge, with a largest
overshoot of +147 ps at 360 ns and 26 ps left at 1.44 us. Its run of 1.5 us took 322 s of CPU, because
the steep behavioural edges force about 245 time steps a cycle.

Block by block
--------------

With the pump, filter, PFD, bias and comparator on transistors and the ring, divider and phase buffers
behavioural, a 2 us run had not finished after 30 minutes, and so was stopped. The behavioural ring's
edges drive the transistor cells into small time steps, and the swap brought no figure. The full
transistor loop was run next, and the following findings came from it.

* With the PFD's dynamic node left to the operating point, the divider's output sat high and the PFD
  started in its down state, so the pump pulled vctrl from 0.70 to 0.59 V in the 28 ns before the
  first reference edge. The loop bench now presets the PFD's dynamic nodes to the idle state, as it
  presets vctrl and the filter.
* The preset band and vctrl depend on the bias having settled. Starting the ring from a 1 ns supply
  ramp and releasing it 60 ns later gave frequencies up to 12% low, because the beta multiplier needs
  up to 300 ns to settle after a fast ramp. The ring benches start from the operating point, with pd
  asserted and released at 1 ns, as the start-up sequence releases it after the bias has settled.
* A 300 ns piece of the transistor loop took about 10,300 accepted and 1,700 rejected time steps with
  trap, reltol = 1e-3 and a 33 ps step limit, 383 s of CPU with four runs sharing the machine. With
  trtol = 20 it took 9,200 accepted and 3 rejected steps in 290 s, and a ring run with that setting
  agreed with a run at reltol = 1e-4 and 10 ps steps within 0.25% of frequency. Looser settings
  (reltol = 2e-3, 67 ps) moved the frequency by 1% and were not taken. KLU gave no gain.
