Crossings of the specification's ranges
=======================================

The locked corners pair the slow process with 1.14 V, wcs passives and 125 C, and the fast process
with 1.26 V, bcs passives and -40 C. The specification's ranges (1.2 V plus or minus 5%, -40 to
125 C) and the kit's passive corners allow other combinations, and before the corners count as
closed each block's shortest bench is run once at six of them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
     - Case
   * - ``ss_cold``
     - ss
     - 1.14
     - -40
     - wcs
     - slow and cold
   * - ``ff_hot_low``
     - ff
     - 1.14
     - 125
     - bcs
     - fast and hot at low supply
   * - ``ss_bcs``
     - ss
     - 1.14
     - -40 and 125 (pump and phases at 125)
     - bcs
     - passives against transistors
   * - ``ff_wcs``
     - ff
     - 1.26
     - -40 and 125 (pump and phases at -40)
     - wcs
     - passives against transistors
   * - ``ff_low_wcs``
     - ff
     - 1.14
     - -40 and 125 (pump and phases at -40)
     - wcs
     - fast at low supply with slow passives
   * - ``ss_high_bcs``
     - ss
     - 1.26
     - -40 and 125 (pump and phases at 125)
     - bcs
     - slow at high supply with fast passives

For the last four the benches take the temperatures of their own rows, so the rows with both
temperature ends run at both, and the pump and phases benches, whose rows name no temperature, run
at the corner's own. The last two are the supply range's ends against the process corners with the
other process's passives, where an earlier tuning run on the schematic found the largest band
step.

Running the crossings
---------------------

``make crossings`` builds the drawn ring and runs ``benches/crossings.py``. A crossing is a corner that
the lock lacks, so the script writes one scratch configuration for each crossing and each of
``signoff/biar.toml`` and ``signoff/ring.toml`` into ``build/crossings``. Each holds the project's
configuration with the text of its locked limits in place of the include, and the crossing added to
the three locked corners, which rows that name a corner still need. The locked files are read and
never changed. Every scratch file must pass ``signoff validate`` before anything runs.

Each bench then runs once at each crossing with ``signoff sim CONFIG BENCH --corner CROSSING -j 1``,
four at a time (``CROSSINGS_JOBS``), longest first. ``ss_cold`` and ``ff_hot_low`` add ``--at`` with
their one temperature. The phases bench runs two mismatch samples, the fewest that signoff takes.
The script writes every row that a run judged into ``build/crossings/results.csv`` with the
crossing, figure, limit, verdict, exit code, time and commit, and writes a run that gave no figure as
a row of its own. It exits non-zero if a row that is not a stretch row is missed or gives no figure.
``--only NAME ...`` runs only the named crossings or benches and keeps the rows of the others.

The benches run are tuning, pump, the drawn ring's own bench (``signoff/ring.toml``), phases,
comparator, comparator_noise and bias, about 150 CPU-minutes in all, or 40 minutes on four cores. The loop, model and supply
benches are not run at the crossings. Each takes 15 to 28 CPU-minutes a corner, and their rows are
the closed loop, the model and the calibration, which the block benches below do not replace.

Results
-------

Every figure below comes from ``benches/crossings.py``, the script behind ``make crossings``, in the
runs named in the last column: commit 9cfb8b8 for the first four crossings, 82fba0d for their phases
bench (run again at two samples after signoff refused one), and fb61d16 for the last two crossings.
The circuits are those of the branch's base, commit 4de7310, in every run. The drawn ring is
extracted, and the other blocks are schematics with their estimated wire loads. Every row is met at
every crossing.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 12 10 10 12

   * - Bench
     - Row
     - Crossing
     - Figure
     - Limit
     - Verdict
     - Run
ROWS

What the crossings show
-----------------------

``ss_cold`` is the locked slow corner at its other temperature end, and the tuning, ring, bias and
comparator benches reproduce the CI run's figures for the slow corner at -40 C exactly (for example
285.78 and 753.05 MHz for the range). Only the pump and phases benches, whose rows run at the
corner's own temperature, add a new case there.

The lowest frequency at ``ff_hot_low`` is 383.06 MHz, 4.2% under the 400 MHz limit, where the locked
fast corner at 125 C gives 391.5 MHz. The lower supply slows the ring, so the fast process at 1.26 V
and 125 C stays the range's tightest end. Its room to 400 MHz has not grown since that figure, and
the low end's margin stays on the pending list.

The largest step between adjacent bands is 6.08% at ``ss_cold``, 4.74% at ``ff_hot_low``, 4.93%
and 4.91% at ``ss_bcs`` (-40 and 125 C) and FFWCS_STEP at ``ff_wcs``, against the plan's 6%. The
``ss_cold`` figure is the slow corner's at -40 C, already on the pending list.

The phase buffers' spacing error reaches 2.03 degrees at ``ss_cold`` (sample 2), over the plan's
2 degree budget and within the specification's 4 degrees. The duty cycle stays within 48.2 and
51.5%.

The pump's current at its nominal trim follows the bias, and the loop's gain Icp Kv moves from
-46.5% (``ss_cold``) to +47.3% (``ff_hot_low``) of its typical value, against the 25% that the plan
holds with the trim. A trim that holds it exists at every crossing, but nothing sets it, so this
stands on the pending list with the failure note on the pump's gain at the crossings. The spur
stays between -79.2 and -87.5 dBc, and the up and down currents agree within 1.2% at the lock point
(1.8% over the four trims).
