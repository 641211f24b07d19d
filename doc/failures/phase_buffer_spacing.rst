Phase buffer spacing over mismatch
==================================

The CI run of commit 04edd04 (``signoff run signoff/biar.toml``, 20 mismatch samples at typical)
gave an adjacent spacing error of 4.20 degrees at sample 14, 600 MHz, against the specification's 4.
That run used the single phase buffer (``phbuf``, one buffer for each phase). Its duty stayed
within 49.06 to 51.02%.

Cause
-----

The ring's nodes swing from rail to rail of vddr with slow edges. At 600 MHz and typical their
20 to 80% rise time is 234 ps, about 3 mV/ps, so every 10 mV of sensing error in a buffer moves its
phase by about 3 ps, or 0.7 degrees. Two sources add up in each sample.

The ring itself sets a floor. With every buffer device's mismatch turned off (``mm_ok=0``) and the
ring's draws unchanged, sample 14 still reaches 1.35 degrees with the single buffer, and sample 8
reaches 1.90 degrees with a pair buffer (described below, l = 0.13 um pmos). Of that, the ring's own
differential crossings account for 0.66 and 1.06 degrees. The rest is a delay difference of about
3.5 ps between the buffers of different ring stages, which goes with the stages' different edge
rates (20 to 80% fall times of 219 to 229 ps in sample 8). Without mismatch the eight nodes' edges
agree within 0.1 ps and the spacing error is 0.07 degrees.

The buffers' own mismatch sets the tail. Sample 14 of the CI run has a buffer delay spread of
5.8 ps rms against 1.5 ps with the buffers' mismatch off. A sensitivity run, in which the gate of
each device of one buffer was offset by 10 mV in turn (typical models without mismatch, inputs
replayed from the ring nodes of sample 14 at 600 MHz), shows that the rising output edge is set by
the devices below. Each device of the first stage sets only one of the two crossings, with less than
0.2 ps per 10 mV on the other. The threshold sigma is the kit's mismatch figure for the device's
area.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - ps per 10 mV
     - Threshold sigma
     - Delay sigma
   * - xns1
     - sense nmos, inp to a
     - 0.89
     - 13.8 mV
     - 1.23 ps
   * - xps4
     - sense pmos, inn to f
     - 1.90
     - 5.5 mV
     - 1.05 ps
   * - xns5
     - cross nmos, f to a
     - 0.59
     - 17.1 mV
     - 1.01 ps
   * - xns3
     - sense nmos, inp to e
     - 0.59
     - 13.8 mV
     - 0.81 ps
   * - xmn8
     - merge nmos
     - 0.99
     - 5.4 mV
     - 0.53 ps
   * - xmp4
     - ring path pmos
     - 1.22
     - 4.3 mV
     - 0.52 ps
   * - xns7
     - latch nmos
     - 0.18
     - 24.2 mV
     - 0.44 ps
   * - xmp10
     - output pmos
     - 1.31
     - 2.2 mV
     - 0.28 ps

Their threshold terms add up to 2.3 ps rms for one buffer. Note that the length mismatch of the kit
(2 nm) does not fall with area. At l = 0.13 um it moves a pmos drain current as much as 5 to 8 mV of
threshold would, against 1.6 to 2.8 mV at l = 0.2 um, so xmp4 and xmp10 add about 0.7 ps each.

Note also that the mismatch draws follow the order of the netlist. The ring's devices draw first
and keep their values when a buffer changes, but the buffers' own draws do not, so sample N of two
buffer designs shares only its ring. Compare buffer designs over whole runs, never sample by sample.

Pair buffer
-----------

The first stage of ``phbuf`` already holds both crossings of its pair, and the buffer of phase k + 4
repeats it with its inputs swapped. The pair buffer, which has since replaced the single one as
``phbuf`` (``.subckt phbuf vdd vss vddr inp inn ref bypass outp outn``), serves phases k and k + 4
from one first stage, with node a driving the path to outp and node b the path to outn in place of
the dummy load. Each of its first-stage devices has twice the area of a single buffer's, at the same
gate area on every ring node. Its ring path pmos (xmp4) and output pmos (xmp10) run at l = 0.2 um to
avoid the length mismatch above. The sensitivity run of the pair with l = 0.13 um pmos gives 1.55 ps
rms of threshold terms, against 2.27 ps for the single buffer.

In the phase buffer testbench (typical, no mismatch, commit 4d81746) one pair buffer loads each ring
node with 14.39 fF, against 14.36 fF for the two single buffers that it replaces. The ring still
slows a little, for a reason not yet found. At the same band and control voltage, sample 14 runs at
604.91 MHz against 606.31 MHz with the single buffers (0.23% lower), which the tuning bench has not
yet been rerun to confirm. The pair buffer's other figures from that testbench are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Pair buffer
     - Single buffer
   * - Delay, rising output, 600 MHz
     - 339 ps
     - 321 ps
   * - Output edge, 20 to 80%
     - 93 ps
     - 75 ps
   * - Duty, 600 MHz
     - 49.1%
     - 50.1%
   * - Spacing of k and k + 4
     - 180.0 degrees
     - 180.0 degrees
   * - Bypass delay, rising and falling
     - 397 and 389 ps
     - 341 and 351 ps

The pair buffer needs four instances in place of eight (``inp`` = node k, ``inn`` = node k + 4, k = 0
to 3, in RING_NODES order), so the ring's loads in the shared ring deck and the analog top must
change with it. Until then the testbenches keep ``phbuf``.

Results
-------

The runs are the phases testbench on the schematic, with signoff's header and seeds 1 to 20 at
typical, on a copy of the project at commit 5978242 whose ring loads instantiate the buffer under
test. The single buffer's row is the CI run. The spacing columns give the worst sample and the mean
of every sample's worst.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Samples
     - Spacing, worst
     - Spacing, mean
     - Duty
   * - ``phbuf`` (CI run)
     - 20
     - 4.20 degrees
     - 2.15 degrees
     - 49.06 to 51.02%
   * - pair, l = 0.13 um pmos
     - 9 (seeds 1 to 9)
     - 2.94 degrees
     - 1.90 degrees
     - 48.96 to 50.87%
   * - ``phbuf_pair``
     - 20
     - 2.76 degrees
     - 1.63 degrees
     - 48.01 to 49.85%

The pair with l = 0.13 um pmos was stopped after nine seeds. Over those seeds its mean (1.90
degrees) matched the single buffer's (1.89 degrees) and that of ``phbuf_pair`` (1.79 degrees), so it
showed no gain by itself. Over all 20 seeds the per-sample worst spreads by 0.74 degrees rms for the
single buffer and 0.58 degrees for ``phbuf_pair``, which puts the fall of the mean at 2.5 standard
errors. The worst ``phbuf_pair`` sample (seed 8) holds 1.90 degrees of ring floor, so the plan's
2 degree budget for the buffers is still missed.

Without mismatch the pair buffer gave the following (``spacing_err_deg`` and duty of the phases
testbench, one run each, on the copy of commit 5978242 with the pair buffer of commit 4d81746).

.. list-table::
   :header-rows: 1

   * - Corner
     - Spacing
     - Duty
   * - typ, 25 C
     - 0.07 degrees
     - 48.92 to 49.11%
   * - slow, 125 C
     - 0.02 degrees
     - 49.53 to 49.60%
   * - slow, -40 C
     - 0.06 degrees
     - 50.03 to 50.30%
   * - fast, -40 C
     - 0.09 degrees
     - 48.86 to 49.02%
   * - fast, 125 C
     - 0.11 degrees
     - 48.36 to 48.61%

Note that the longer pull-up pmos moved the duty down by about 1%. At the fast corner and 125 C the
mismatch spread seen at typical (0.9% below the run without mismatch) would leave about 0.5% to the
47% limit. The pair buffer went into the analog top and the ring benches' loads without a change of
its duty, so that margin stands unchecked. The duty rows are judged at the typical corner, where 20
samples gave 48.01 to 49.85%, and no mismatch run has been made at the other corners.

The pair buffer is now ``phbuf``. In the CI run of commit 5d0a94b its 20 mismatch samples at typical
gave an adjacent spacing error of 2.67 degrees (sample 11) and a duty of 48.14 to 49.72%.
