Reference spur bench
====================

The reference spur comes from the ripple that the detector and the pump leave on vctrl once in every
reference cycle. In lock both pump outputs are on for the detector's reset width at each reference
edge, and the loop sets a small phase offset at which the up and down charges cancel over the cycle.
What remains is a short current doublet into the filter, the charge that the switches inject and
share with vbuf, and the leakage. C2 takes each of these as a step on vctrl, which then relaxes into
C1 through R (R C2 is about 28 ns). The ring turns that periodic vctrl into a frequency modulation
at 25 MHz and its harmonics, and the sidebands it makes at 600 MHz plus and minus 25 MHz are the
reference spur.

The pump bench (``python3 benches/pump.py``, bench ``pump`` in ``signoff/biar.toml``) measures the
ripple with the detector, pump, filter, bias and comparator on transistors, locked at 600 MHz
(N = 24), and turns it into the spur with the ring's own gain at the corner. Its figure is the
specification's stretch row for the reference spur (-38 dBc or less), printed at every corner and
gating nothing.

How the bench runs
------------------

Every run takes the corner's models, supply and temperature from signoff and starts from nothing
that another bench measured.

#. The ring is fitted as the loop bench fits it (``loop_run.fit_ring``). A transient of the ring with
   its real loads over five bands at 0.55 V picks the band nearest 600 MHz, and a second transient
   over three vctrl levels in that band gives the lock vctrl, the gain Kv in Hz per volt at the lock
   point, the curvature and the capacitance that the ring puts on vctrl.
#. The ripple run holds the detector, pump, filter, bias and comparator on transistors, as in the
   loop bench's settling run. Ring and divider are the phase-domain model of that run: an XSPICE
   oscillator whose table is the fitted frequency over vctrl, divided by 24 and high for one ring
   cycle as the divider's pulse is, loading vctrl with the fitted capacitance and leaving through a
   kit buffer. The reference comes from a 50 ohm source
   with 50 ps edges through a kit buffer.
#. The pump's up and down currents are taken at the lock point's vctrl, held by a source, from one
   operating point for each direction and each of the four trims.

Both filter capacitors start at the fitted lock vctrl, and the first reference edge is placed on the
first fb edge, so the loop starts in lock to within the buffers' delays. The periodic part of the
ripple then repeats within a few reference cycles, while the static phase offset's slow tail
(R C1 = 0.66 us) is left to drift. A drift of that size is smooth over the analysis window and is
fitted out (see below), so the bench needs no settling run and takes 2 to 4 CPU-minutes a corner,
most of it in the ring fit. ngspice writes the waveform every four reference cycles from the
twelfth on, and the run stops at the first piece in which the 25 MHz amplitude of the last four
cycles agrees with that of the four before within 5% (or both lie under 10 uV, below -75 dBc at
the ring's gain). A run that has not repeated after 40 reference cycles fails.

The tail is not quite free. While C1 still drifts, every reference edge leaves a small net charge
(C1 + C2 times the drift, over one period), and that charge train adds a sawtooth to vctrl whose
25 MHz part is 2 (C1 + C2) |dV/dt| |Z(25 MHz)|, with Z the filter's impedance. The bench fits the
drift of C1 over the window and prints this estimate as ``tail_ripple_mv`` beside the ripple, so
that you can see how much of the figure the tail explains. The filter values are the corner's
(10% up at slow, 10% down at fast). At the crossings they are nominal, so the estimate there is
good to about 10%.

How the spur follows from the ripple
------------------------------------

The control voltage is sampled on a uniform grid of 4000 points a cycle over the last eight whole reference
cycles, and a quadratic trend is fitted together with the 25 and 50 MHz tones by least squares.
Over whole cycles the tones are orthogonal to one another, and fitting the trend with them keeps the
slow drift out of the tones, which a plain DFT of a drifting trace would not. The tone's amplitude
V25 is its peak value, half its peak-to-peak swing.

A sinusoidal vctrl of peak V at f_m moves the ring's frequency by Kv V peak, a modulation index of
beta = Kv V / f_m. For a small index each sideband is beta / 2 of the carrier, so

   ref_spur_dbc = 20 log10(Kv V25 / (2 f_ref))

with f_ref = 25 MHz, and the 50 MHz spur follows in the same way with V50 and 2 f_ref. The ring's
frequency trails vctrl by about 1 ns (the loop bring-up notes), which lowers the 25 MHz
modulation by about 1% and is left out.

The mismatch is 100 (up - down) / mean, signed, at the nominal trim (icp = 01), with the worst of
the four trims beside it. A positive figure means that the pump sources more than it sinks.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Meaning
   * - ``ref_spur_dbc``
     - spur at 25 MHz from the carrier (stretch row, -38 dBc or less)
   * - ``ref_spur_50_dbc``
     - spur at 50 MHz from the carrier
   * - ``ripple_mv``, ``ripple_50_mv``
     - peak of the 25 and 50 MHz components of vctrl
   * - ``ripple_early_mv``, ``ripple_late_mv``
     - peak at 25 MHz over each half of the window
   * - ``vctrl_v``, ``vctrl_drift_mv_per_us``
     - vctrl at the middle of the window and its drift
   * - ``lock_offset_ps``
     - mean fb minus ref edge over the window
   * - ``kv_mhz_per_v``, ``lock_band``, ``fit_vctrl_v``
     - the ring fit
   * - ``pump_up_ua``, ``pump_down_ua``, ``mismatch_pct``
     - pump currents at the lock vctrl, nominal trim, and their mismatch
   * - ``mismatch_trimN_pct``, ``mismatch_worst_pct``, ``mismatch_worst_trim``
     - mismatch at each trim and the largest in magnitude
   * - ``cpu_ring_s``, ``cpu_ripple_s``, ``cpu_pump_s``, ``cpu_s``
     - CPU of each part and of the bench

Results
-------

The table gives the pump bench's figures in the CI run of commit d664eee, with the drawn ring
extracted and the detector, pump, filter, bias and comparator as schematics with their estimated
wire loads. The ripple is given in microvolts, where the bench prints millivolts.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical (tt, 1.2 V, 25 C)
     - slow (ss, 1.14 V, 125 C, wcs)
     - fast (ff, 1.26 V, -40 C, bcs)
   * - ``ref_spur_dbc`` (stretch limit -38)
     - -94.69
     - -81.97
     - -88.75
   * - ``ref_spur_50_dbc``
     - -104.51
     - -88.43
     - -94.01
   * - ripple at 25 MHz, peak (uV)
     - 1.42
     - 7.48
     - 2.59
   * - ripple at 50 MHz, peak (uV)
     - 0.91
     - 7.11
     - 2.82
   * - tail's share at 25 MHz, estimate (uV)
     - 2.20
     - 0.27
     - 0.08
   * - vctrl in lock (V)
     - 0.54998
     - 0.55845
     - 0.55639
   * - lock offset, fb minus ref (ps)
     - -6.70
     - -10.97
     - -0.09
   * - band, Kv (MHz/V)
     - 5, 650.4
     - 1, 533.1
     - 11, 706.5
   * - pump up and down at trim 01 (uA)
     - 25.51, 25.53
     - 32.42, 32.64
     - 22.77, 22.68
   * - ``mismatch_pct`` (project row, within 5%)
     - -0.074
     - -0.665
     - +0.398
   * - worst of the four trims (%)
     - +0.374 (trim 11)
     - -1.147 (trim 00)
     - +0.653 (trim 11)
   * - reference cycles simulated
     - 12
     - 12
     - 12
   * - CPU: ring fit, ripple, pump currents, total (s)
     - 79, 17, 5, 128
     - 66, 17, 5, 88
     - 108, 14, 6, 101

The detector was mended before this run, so that each output holds until the reset. Before it,
the bench gave -90.84, -82.75 and -88.45 dBc and lock offsets of -5.04, -8.23 and +1.41 ps (commit
9ff1ccd). The failure note on the detector output that follows its input gives the slow corner's
figures of the steps between.

The spur lies 43 dB or more under the stretch limit at every corner (see the crossings guide for
the six crossings of the specification's ranges). The ripple is a few microvolts,
because the up and down pulses overlap for the detector's whole reset and leave only a short
doublet on vctrl (0.22 to 0.52 mV peak to peak within a cycle), whose area nearly cancels. The
tail's sawtooth is of the same size (the tail's share in the table), so the figures describe the
loop a few hundred nanoseconds after lock rather than its exact periodic steady state.

At this level the simulator's tolerances matter. The typical corner's ripple run (commit 5d35b4d)
was repeated by hand from its own deck, up to the same 12 reference cycles, with reltol = 1e-5, vntol = 10 nV, chgtol = 1e-17 and a 20 ps step limit. It
gave 1.62 uV at 25 MHz (-93.51 dBc) and 0.89 uV at 50 MHz, where the bench's default tolerances give
2.21 uV (-90.84 dBc), so the bench reads about 3 dB high. The tight run took 255 s of CPU against
18 s, so the bench keeps the default tolerances.

Cost
----

The bench took 88 to 128 s of CPU a corner in the CI run of commit d664eee, and 126 to 229 s on
commit 9ff1ccd with four runs sharing the machine. The ring fit is most of it (66 to 108 s), and it
is the loop bench's own fit, so its cost follows that bench's. The ripple run takes 14 to 17 s for
12 reference cycles, and the eight operating points of the pump take 5 to 6 s. The fast corner's fit simulates the most ring cycles and
puts the bench over the 3 CPU-minutes of the plan when the machine is loaded.

What the bench does not cover
-----------------------------

The phase-domain ring has no supply or substrate path, so the spur that the reference edges couple
into the ring through the supply is not in the figure. The ripple is taken at the nominal trim only,
and the spur from the divider's and the phase buffers' own switching is not simulated.
