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
   oscillator whose table is the fitted frequency over vctrl, divided by 24, loading vctrl with the
   fitted capacitance and leaving through a kit buffer. The reference comes from a 50 ohm source
   with 50 ps edges through a kit buffer.
#. The pump's up and down currents are taken at the lock point's vctrl, held by a source, from one
   operating point for each direction and each of the four trims.

Both filter capacitors start at the fitted lock vctrl, and the first reference edge is placed on the
first fb edge, so the loop starts in lock to within the buffers' delays. The periodic part of the
ripple then repeats within a few reference cycles, while the static phase offset's slow tail
(R C1 = 0.66 us) is left to drift. A drift of that size is smooth over the analysis window and is
fitted out (see below), so the bench needs no settling run and stays near 3 CPU-minutes a corner,
most of it in the ring fit. ngspice writes the waveform every four reference cycles from the
twelfth on, and the run stops at the first piece in which the 25 MHz amplitude of the last four
cycles agrees with that of the four before within 5% (or both lie under 10 uV, below -75 dBc at
the ring's gain). A run that has not repeated after 40 reference cycles fails.

The tail is not quite free. While C1 still drifts, every reference edge leaves a small net charge
(C1 + C2 times the drift, over one period), and that charge train adds a sawtooth to vctrl whose
25 MHz part is 2 (C1 + C2) |dV/dt| |Z(25 MHz)|, with Z the filter's impedance. The bench fits the
drift of C1 over the window and prints this estimate as ``tail_ripple_mv`` beside the ripple, so
that you can see how much of the figure the tail explains. The filter values are the corner's
(10% up at slow, 10% down at fast, nominal elsewhere).

How the spur follows from the ripple
------------------------------------

vctrl is sampled on a uniform grid of 4000 points a cycle over the last eight whole reference
cycles, and a quadratic trend is fitted together with the 25 and 50 MHz tones by least squares.
Over whole cycles the tones are orthogonal to one another, and fitting the trend with them keeps the
slow drift out of the tones, which a plain DFT of a drifting trace would not. The tone's amplitude
V25 is its peak value, half its peak-to-peak swing.

A sinusoidal vctrl of peak V at f_m moves the ring's frequency by Kv V peak, a modulation index of
beta = Kv V / f_m. For a small index each sideband is beta / 2 of the carrier, so

   ref_spur_dbc = 20 log10(Kv V25 / (2 f_ref))

with f_ref = 25 MHz, and the 50 MHz spur follows in the same way with V50 and 2 f_ref. The ring's
frequency trails vctrl by about 1 ns (the loop bring-up notes), which lowers the 25 MHz
modulation by under 1% and is left out.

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
