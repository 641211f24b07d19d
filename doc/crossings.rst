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
``--only NAME ...`` runs only the named crossings, the named benches, or both, and keeps the
earlier rows of the rest.

The benches run are tuning, pfd, pump, the drawn ring's own bench (``signoff/ring.toml``), phases,
comparator, comparator_noise and bias, 48 runs and about 170 CPU-minutes in all, which take about
55 minutes on four cores. The loop, model and supply benches are not run at the crossings. Each takes 15 to 28 CPU-minutes a corner, and their rows are
the closed loop, the model and the calibration, which the block benches below do not replace.

Results
-------

Every figure below comes from ``benches/crossings.py``, the script behind ``make crossings``, in the
runs named in the last column: commit 9cfb8b8 for the first four crossings, 82fba0d for their phases
bench (run again at two samples after signoff refused one), and fb61d16 for the last two crossings.
The circuits of those runs are those of commit 4de7310. The pfd and pump benches ran again at every
crossing on commit 7b054bf, after the detector was mended (``--only pfd pump``, 12 runs in 15 min
28 s on four cores, 436 to 478 s of CPU for each pfd run and 80 to 117 s for each pump run). The
drawn ring is extracted, and the other blocks are schematics with their estimated wire loads. Every
row is met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 12 10 10 12

   * - Bench
     - Row
     - Crossing
     - Figure
     - Limit
     - Verdict
     - Commit
   * - tuning
     - band_overlap
     - ss, 1.14 V, -40 C, wcs
     - 43.74 %
     - min 3
     - met
     - 9cfb8b8
   * - tuning
     - band_overlap
     - ff, 1.14 V, 125 C, bcs
     - 62.68 %
     - min 3
     - met
     - 9cfb8b8
   * - tuning
     - band_overlap
     - ss, 1.14 V, bcs, -40 C
     - 37.16 %
     - min 3
     - met
     - 9cfb8b8
   * - tuning
     - band_overlap
     - ss, 1.14 V, bcs, 125 C
     - 43.33 %
     - min 3
     - met
     - 9cfb8b8
   * - tuning
     - band_overlap
     - ff, 1.26 V, wcs, -40 C
     - 74.84 %
     - min 3
     - met
     - 9cfb8b8
   * - tuning
     - band_overlap
     - ff, 1.26 V, wcs, 125 C
     - 72 %
     - min 3
     - met
     - 9cfb8b8
   * - tuning
     - band_overlap
     - ff, 1.14 V, wcs, -40 C
     - 70.85 %
     - min 3
     - met
     - fb61d16
   * - tuning
     - band_overlap
     - ff, 1.14 V, wcs, 125 C
     - 67.47 %
     - min 3
     - met
     - fb61d16
   * - tuning
     - band_overlap
     - ss, 1.26 V, bcs, -40 C
     - 47.31 %
     - min 3
     - met
     - fb61d16
   * - tuning
     - band_overlap
     - ss, 1.26 V, bcs, 125 C
     - 53.18 %
     - min 3
     - met
     - fb61d16
   * - tuning
     - range_high
     - ss, 1.14 V, -40 C, wcs
     - 753 MHz
     - min 600
     - met
     - 9cfb8b8
   * - tuning
     - range_high
     - ff, 1.14 V, 125 C, bcs
     - 1017 MHz
     - min 600
     - met
     - 9cfb8b8
   * - tuning
     - range_high
     - ss, 1.14 V, bcs, -40 C
     - 815.2 MHz
     - min 600
     - met
     - 9cfb8b8
   * - tuning
     - range_high
     - ss, 1.14 V, bcs, 125 C
     - 786.7 MHz
     - min 600
     - met
     - 9cfb8b8
   * - tuning
     - range_high
     - ff, 1.26 V, wcs, -40 C
     - 953.1 MHz
     - min 600
     - met
     - 9cfb8b8
   * - tuning
     - range_high
     - ff, 1.26 V, wcs, 125 C
     - 970.5 MHz
     - min 600
     - met
     - 9cfb8b8
   * - tuning
     - range_high
     - ff, 1.14 V, wcs, -40 C
     - 918.4 MHz
     - min 600
     - met
     - fb61d16
   * - tuning
     - range_high
     - ff, 1.14 V, wcs, 125 C
     - 928.5 MHz
     - min 600
     - met
     - fb61d16
   * - tuning
     - range_high
     - ss, 1.26 V, bcs, -40 C
     - 911.8 MHz
     - min 600
     - met
     - fb61d16
   * - tuning
     - range_high
     - ss, 1.26 V, bcs, 125 C
     - 875 MHz
     - min 600
     - met
     - fb61d16
   * - tuning
     - range_low
     - ss, 1.14 V, -40 C, wcs
     - 285.8 MHz
     - max 400
     - met
     - 9cfb8b8
   * - tuning
     - range_low
     - ff, 1.14 V, 125 C, bcs
     - 383.1 MHz
     - max 400
     - met
     - 9cfb8b8
   * - tuning
     - range_low
     - ss, 1.14 V, bcs, -40 C
     - 357.9 MHz
     - max 400
     - met
     - 9cfb8b8
   * - tuning
     - range_low
     - ss, 1.14 V, bcs, 125 C
     - 331.2 MHz
     - max 400
     - met
     - 9cfb8b8
   * - tuning
     - range_low
     - ff, 1.26 V, wcs, -40 C
     - 304.9 MHz
     - max 400
     - met
     - 9cfb8b8
   * - tuning
     - range_low
     - ff, 1.26 V, wcs, 125 C
     - 316.2 MHz
     - max 400
     - met
     - 9cfb8b8
   * - tuning
     - range_low
     - ff, 1.14 V, wcs, -40 C
     - 299 MHz
     - max 400
     - met
     - fb61d16
   * - tuning
     - range_low
     - ff, 1.14 V, wcs, 125 C
     - 309.7 MHz
     - max 400
     - met
     - fb61d16
   * - tuning
     - range_low
     - ss, 1.26 V, bcs, -40 C
     - 371.7 MHz
     - max 400
     - met
     - fb61d16
   * - tuning
     - range_low
     - ss, 1.26 V, bcs, 125 C
     - 344 MHz
     - max 400
     - met
     - fb61d16
   * - ring
     - ring_range_high
     - ss, 1.14 V, -40 C, wcs
     - 755 MHz
     - min 600
     - met
     - 9cfb8b8
   * - ring
     - ring_range_high
     - ff, 1.14 V, 125 C, bcs
     - 1019 MHz
     - min 600
     - met
     - 9cfb8b8
   * - ring
     - ring_range_high
     - ss, 1.14 V, bcs, -40 C
     - 818.4 MHz
     - min 600
     - met
     - 9cfb8b8
   * - ring
     - ring_range_high
     - ss, 1.14 V, bcs, 125 C
     - 788.3 MHz
     - min 600
     - met
     - 9cfb8b8
   * - ring
     - ring_range_high
     - ff, 1.26 V, wcs, -40 C
     - 954.9 MHz
     - min 600
     - met
     - 9cfb8b8
   * - ring
     - ring_range_high
     - ff, 1.26 V, wcs, 125 C
     - 972 MHz
     - min 600
     - met
     - 9cfb8b8
   * - ring
     - ring_range_high
     - ff, 1.14 V, wcs, -40 C
     - 920.2 MHz
     - min 600
     - met
     - fb61d16
   * - ring
     - ring_range_high
     - ff, 1.14 V, wcs, 125 C
     - 929.9 MHz
     - min 600
     - met
     - fb61d16
   * - ring
     - ring_range_high
     - ss, 1.26 V, bcs, -40 C
     - 914 MHz
     - min 600
     - met
     - fb61d16
   * - ring
     - ring_range_high
     - ss, 1.26 V, bcs, 125 C
     - 876.7 MHz
     - min 600
     - met
     - fb61d16
   * - pump
     - budget_pump_mismatch
     - ff, 1.14 V, wcs, -40 C
     - 0.05 %
     - min -5 max 5
     - met
     - 7b054bf
   * - pump
     - budget_pump_mismatch
     - ss, 1.26 V, bcs, 125 C
     - -0.284 %
     - min -5 max 5
     - met
     - 7b054bf
   * - pump
     - reference_spur
     - ss, 1.14 V, -40 C, wcs
     - -82.61 dBc
     - max -38
     - met (stretch)
     - 7b054bf
   * - pump
     - reference_spur
     - ff, 1.14 V, 125 C, bcs
     - -90.52 dBc
     - max -38
     - met (stretch)
     - 7b054bf
   * - pump
     - reference_spur
     - ss, 1.14 V, bcs, 125 C
     - -79.26 dBc
     - max -38
     - met (stretch)
     - 7b054bf
   * - pump
     - reference_spur
     - ff, 1.26 V, wcs, -40 C
     - -87.83 dBc
     - max -38
     - met (stretch)
     - 7b054bf
   * - pump
     - reference_spur
     - ff, 1.14 V, wcs, -40 C
     - -88.35 dBc
     - max -38
     - met (stretch)
     - 7b054bf
   * - pump
     - reference_spur
     - ss, 1.26 V, bcs, 125 C
     - -82.13 dBc
     - max -38
     - met (stretch)
     - 7b054bf
   * - pfd
     - pfd_charge_sign
     - ss, 1.14 V, -40 C, wcs
     - 0
     - max 0
     - met
     - 7b054bf
   * - pfd
     - pfd_charge_sign
     - ff, 1.14 V, 125 C, bcs
     - 0
     - max 0
     - met
     - 7b054bf
   * - pfd
     - pfd_charge_sign
     - ss, 1.14 V, bcs, 125 C
     - 0
     - max 0
     - met
     - 7b054bf
   * - pfd
     - pfd_charge_sign
     - ff, 1.26 V, wcs, -40 C
     - 0
     - max 0
     - met
     - 7b054bf
   * - pfd
     - pfd_charge_sign
     - ff, 1.14 V, wcs, -40 C
     - 0
     - max 0
     - met
     - 7b054bf
   * - pfd
     - pfd_charge_sign
     - ss, 1.26 V, bcs, 125 C
     - 0
     - max 0
     - met
     - 7b054bf
   * - pfd
     - budget_pfd_reset
     - ss, 1.14 V, -40 C, wcs
     - 755.6 ps
     - min 150
     - met
     - 7b054bf
   * - pfd
     - budget_pfd_reset
     - ff, 1.14 V, 125 C, bcs
     - 628.5 ps
     - min 150
     - met
     - 7b054bf
   * - pfd
     - budget_pfd_reset
     - ss, 1.14 V, bcs, 125 C
     - 890.3 ps
     - min 150
     - met
     - 7b054bf
   * - pfd
     - budget_pfd_reset
     - ff, 1.26 V, wcs, -40 C
     - 439.4 ps
     - min 150
     - met
     - 7b054bf
   * - pfd
     - budget_pfd_reset
     - ff, 1.14 V, wcs, -40 C
     - 517.7 ps
     - min 150
     - met
     - 7b054bf
   * - pfd
     - budget_pfd_reset
     - ss, 1.26 V, bcs, 125 C
     - 753.1 ps
     - min 150
     - met
     - 7b054bf
   * - phases
     - duty_high (sample 1)
     - ss, 1.14 V, -40 C, wcs
     - 51.14 %
     - max 53
     - met
     - 82fba0d
   * - phases
     - duty_high (sample 2)
     - ss, 1.14 V, -40 C, wcs
     - 51.48 %
     - max 53
     - met
     - 82fba0d
   * - phases
     - duty_high (sample 1)
     - ff, 1.14 V, 125 C, bcs
     - 49.58 %
     - max 53
     - met
     - 82fba0d
   * - phases
     - duty_high (sample 2)
     - ff, 1.14 V, 125 C, bcs
     - 49.61 %
     - max 53
     - met
     - 82fba0d
   * - phases
     - duty_high (sample 1)
     - ss, 1.14 V, bcs, 125 C
     - 50.24 %
     - max 53
     - met
     - 82fba0d
   * - phases
     - duty_high (sample 2)
     - ss, 1.14 V, bcs, 125 C
     - 50.67 %
     - max 53
     - met
     - 82fba0d
   * - phases
     - duty_high (sample 1)
     - ff, 1.26 V, wcs, -40 C
     - 50.2 %
     - max 53
     - met
     - 82fba0d
   * - phases
     - duty_high (sample 2)
     - ff, 1.26 V, wcs, -40 C
     - 50.11 %
     - max 53
     - met
     - 82fba0d
   * - phases
     - duty_high (sample 1)
     - ff, 1.14 V, wcs, -40 C
     - 50.1 %
     - max 53
     - met
     - fb61d16
   * - phases
     - duty_high (sample 2)
     - ff, 1.14 V, wcs, -40 C
     - 50.1 %
     - max 53
     - met
     - fb61d16
   * - phases
     - duty_high (sample 1)
     - ss, 1.26 V, bcs, 125 C
     - 50.22 %
     - max 53
     - met
     - fb61d16
   * - phases
     - duty_high (sample 2)
     - ss, 1.26 V, bcs, 125 C
     - 50.48 %
     - max 53
     - met
     - fb61d16
   * - phases
     - duty_low (sample 1)
     - ss, 1.14 V, -40 C, wcs
     - 50.27 %
     - min 47
     - met
     - 82fba0d
   * - phases
     - duty_low (sample 2)
     - ss, 1.14 V, -40 C, wcs
     - 50.18 %
     - min 47
     - met
     - 82fba0d
   * - phases
     - duty_low (sample 1)
     - ff, 1.14 V, 125 C, bcs
     - 48.31 %
     - min 47
     - met
     - 82fba0d
   * - phases
     - duty_low (sample 2)
     - ff, 1.14 V, 125 C, bcs
     - 48.18 %
     - min 47
     - met
     - 82fba0d
   * - phases
     - duty_low (sample 1)
     - ss, 1.14 V, bcs, 125 C
     - 49.59 %
     - min 47
     - met
     - 82fba0d
   * - phases
     - duty_low (sample 2)
     - ss, 1.14 V, bcs, 125 C
     - 49.42 %
     - min 47
     - met
     - 82fba0d
   * - phases
     - duty_low (sample 1)
     - ff, 1.26 V, wcs, -40 C
     - 49.15 %
     - min 47
     - met
     - 82fba0d
   * - phases
     - duty_low (sample 2)
     - ff, 1.26 V, wcs, -40 C
     - 49.09 %
     - min 47
     - met
     - 82fba0d
   * - phases
     - duty_low (sample 1)
     - ff, 1.14 V, wcs, -40 C
     - 49.05 %
     - min 47
     - met
     - fb61d16
   * - phases
     - duty_low (sample 2)
     - ff, 1.14 V, wcs, -40 C
     - 49 %
     - min 47
     - met
     - fb61d16
   * - phases
     - duty_low (sample 1)
     - ss, 1.26 V, bcs, 125 C
     - 49.57 %
     - min 47
     - met
     - fb61d16
   * - phases
     - duty_low (sample 2)
     - ss, 1.26 V, bcs, 125 C
     - 49.42 %
     - min 47
     - met
     - fb61d16
   * - phases
     - phase_spacing (sample 1)
     - ss, 1.14 V, -40 C, wcs
     - 1.259 deg
     - max 4
     - met
     - 82fba0d
   * - phases
     - phase_spacing (sample 2)
     - ss, 1.14 V, -40 C, wcs
     - 2.03 deg
     - max 4
     - met
     - 82fba0d
   * - phases
     - phase_spacing (sample 1)
     - ff, 1.14 V, 125 C, bcs
     - 1.234 deg
     - max 4
     - met
     - 82fba0d
   * - phases
     - phase_spacing (sample 2)
     - ff, 1.14 V, 125 C, bcs
     - 1.475 deg
     - max 4
     - met
     - 82fba0d
   * - phases
     - phase_spacing (sample 1)
     - ss, 1.14 V, bcs, 125 C
     - 1.31 deg
     - max 4
     - met
     - 82fba0d
   * - phases
     - phase_spacing (sample 2)
     - ss, 1.14 V, bcs, 125 C
     - 1.816 deg
     - max 4
     - met
     - 82fba0d
   * - phases
     - phase_spacing (sample 1)
     - ff, 1.26 V, wcs, -40 C
     - 1.207 deg
     - max 4
     - met
     - 82fba0d
   * - phases
     - phase_spacing (sample 2)
     - ff, 1.26 V, wcs, -40 C
     - 1.405 deg
     - max 4
     - met
     - 82fba0d
   * - phases
     - phase_spacing (sample 1)
     - ff, 1.14 V, wcs, -40 C
     - 1.078 deg
     - max 4
     - met
     - fb61d16
   * - phases
     - phase_spacing (sample 2)
     - ff, 1.14 V, wcs, -40 C
     - 1.334 deg
     - max 4
     - met
     - fb61d16
   * - phases
     - phase_spacing (sample 1)
     - ss, 1.26 V, bcs, 125 C
     - 1.205 deg
     - max 4
     - met
     - fb61d16
   * - phases
     - phase_spacing (sample 2)
     - ss, 1.26 V, bcs, 125 C
     - 1.591 deg
     - max 4
     - met
     - fb61d16
   * - comparator
     - budget_comparator_decisions
     - ss, 1.14 V, -40 C, wcs
     - 0 
     - max 0
     - met
     - 9cfb8b8
   * - comparator
     - budget_comparator_decisions
     - ff, 1.14 V, 125 C, bcs
     - 0 
     - max 0
     - met
     - 9cfb8b8
   * - comparator
     - budget_comparator_decisions
     - ss, 1.14 V, bcs, -40 C
     - 0 
     - max 0
     - met
     - 9cfb8b8
   * - comparator
     - budget_comparator_decisions
     - ss, 1.14 V, bcs, 125 C
     - 0 
     - max 0
     - met
     - 9cfb8b8
   * - comparator
     - budget_comparator_decisions
     - ff, 1.26 V, wcs, -40 C
     - 0 
     - max 0
     - met
     - 9cfb8b8
   * - comparator
     - budget_comparator_decisions
     - ff, 1.26 V, wcs, 125 C
     - 0 
     - max 0
     - met
     - 9cfb8b8
   * - comparator
     - budget_comparator_decisions
     - ff, 1.14 V, wcs, -40 C
     - 0 
     - max 0
     - met
     - fb61d16
   * - comparator
     - budget_comparator_decisions
     - ff, 1.14 V, wcs, 125 C
     - 0 
     - max 0
     - met
     - fb61d16
   * - comparator
     - budget_comparator_decisions
     - ss, 1.26 V, bcs, -40 C
     - 0 
     - max 0
     - met
     - fb61d16
   * - comparator
     - budget_comparator_decisions
     - ss, 1.26 V, bcs, 125 C
     - 0 
     - max 0
     - met
     - fb61d16
   * - comparator_noise
     - budget_comparator_noise
     - ss, 1.14 V, -40 C, wcs
     - 72.81 uV
     - max 200
     - met
     - 9cfb8b8
   * - comparator_noise
     - budget_comparator_noise
     - ff, 1.14 V, 125 C, bcs
     - 116.9 uV
     - max 200
     - met
     - 9cfb8b8
   * - comparator_noise
     - budget_comparator_noise
     - ss, 1.14 V, bcs, -40 C
     - 77.6 uV
     - max 200
     - met
     - 9cfb8b8
   * - comparator_noise
     - budget_comparator_noise
     - ss, 1.14 V, bcs, 125 C
     - 113.3 uV
     - max 200
     - met
     - 9cfb8b8
   * - comparator_noise
     - budget_comparator_noise
     - ff, 1.26 V, wcs, -40 C
     - 74.57 uV
     - max 200
     - met
     - 9cfb8b8
   * - comparator_noise
     - budget_comparator_noise
     - ff, 1.26 V, wcs, 125 C
     - 110 uV
     - max 200
     - met
     - 9cfb8b8
   * - comparator_noise
     - budget_comparator_noise
     - ff, 1.14 V, wcs, -40 C
     - 74.39 uV
     - max 200
     - met
     - fb61d16
   * - comparator_noise
     - budget_comparator_noise
     - ff, 1.14 V, wcs, 125 C
     - 109.9 uV
     - max 200
     - met
     - fb61d16
   * - comparator_noise
     - budget_comparator_noise
     - ss, 1.26 V, bcs, -40 C
     - 79.32 uV
     - max 200
     - met
     - fb61d16
   * - comparator_noise
     - budget_comparator_noise
     - ss, 1.26 V, bcs, 125 C
     - 113.1 uV
     - max 200
     - met
     - fb61d16
   * - bias
     - budget_bias_sensitivity_pump
     - ss, 1.14 V, -40 C, wcs
     - 0.007383 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_pump
     - ff, 1.14 V, 125 C, bcs
     - 0.008729 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_pump
     - ss, 1.14 V, bcs, -40 C
     - 0.008127 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_pump
     - ss, 1.14 V, bcs, 125 C
     - 0.00864 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_pump
     - ff, 1.26 V, wcs, -40 C
     - 0.00405 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_pump
     - ff, 1.26 V, wcs, 125 C
     - 0.007371 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_pump
     - ff, 1.14 V, wcs, -40 C
     - 0.004856 
     - max 0.01
     - met
     - fb61d16
   * - bias
     - budget_bias_sensitivity_pump
     - ff, 1.14 V, wcs, 125 C
     - 0.007573 
     - max 0.01
     - met
     - fb61d16
   * - bias
     - budget_bias_sensitivity_pump
     - ss, 1.26 V, bcs, -40 C
     - 0.006459 
     - max 0.01
     - met
     - fb61d16
   * - bias
     - budget_bias_sensitivity_pump
     - ss, 1.26 V, bcs, 125 C
     - 0.006062 
     - max 0.01
     - met
     - fb61d16
   * - bias
     - budget_bias_sensitivity_ring
     - ss, 1.14 V, -40 C, wcs
     - 0.007383 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_ring
     - ff, 1.14 V, 125 C, bcs
     - 0.008729 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_ring
     - ss, 1.14 V, bcs, -40 C
     - 0.008127 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_ring
     - ss, 1.14 V, bcs, 125 C
     - 0.00864 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_ring
     - ff, 1.26 V, wcs, -40 C
     - 0.00405 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_ring
     - ff, 1.26 V, wcs, 125 C
     - 0.007371 
     - max 0.01
     - met
     - 9cfb8b8
   * - bias
     - budget_bias_sensitivity_ring
     - ff, 1.14 V, wcs, -40 C
     - 0.004856 
     - max 0.01
     - met
     - fb61d16
   * - bias
     - budget_bias_sensitivity_ring
     - ff, 1.14 V, wcs, 125 C
     - 0.007573 
     - max 0.01
     - met
     - fb61d16
   * - bias
     - budget_bias_sensitivity_ring
     - ss, 1.26 V, bcs, -40 C
     - 0.006459 
     - max 0.01
     - met
     - fb61d16
   * - bias
     - budget_bias_sensitivity_ring
     - ss, 1.26 V, bcs, 125 C
     - 0.006062 
     - max 0.01
     - met
     - fb61d16

What the crossings show
-----------------------

``ss_cold`` is the locked slow corner at its other temperature end, and the tuning, ring, bias and
comparator benches reproduce the figures of the CI run of commit 4de7310 for the slow corner at
-40 C exactly (for example 285.78 and 753.05 MHz for the range and 754.96 MHz for the drawn ring
alone). Only the pump and phases benches, whose rows run at the
corner's own temperature, add a new case there.

The lowest frequency at ``ff_hot_low`` is 383.06 MHz, 4.2% under the 400 MHz limit, where the locked
fast corner at 125 C gives 391.5 MHz. The lower supply slows the ring, so the fast process at 1.26 V
and 125 C stays the range's tightest end, and its margin stays on the pending list. The other
crossings reach 371.66 MHz or less at the low end and 753.05 MHz or more at the top.

The largest step between adjacent bands is 6.08% at ``ss_cold``, which is the slow corner's own
figure at -40 C and already on the pending list, against the plan's 6%. Every other crossing steps by
5.83% or less, including ``ff_low_wcs`` at 125 C, where an earlier run of the schematic gave 6.98%.

The phase buffers' spacing error reaches 2.03 degrees at ``ss_cold`` (sample 2 of two), over the
plan's 2 degree budget and within the specification's 4 degrees, and the duty cycle stays between
48.18 and 51.48%. Two samples show where the corners stand, not the spread that the 20-sample run
at typical gives.

The pump's current at its nominal trim follows the bias, and the loop's gain Icp Kv moves from
-46.6% (``ss_cold``) to +48.4% (``ss_high_bcs``) of its typical value, against the 25% that the plan
holds with the trim. A trim within 15% exists at every crossing, but nothing sets it, so this stands
on the pending list with the failure note on the pump's gain at the crossings. The spur stays
between -79.2 and -91.9 dBc, and the up and down currents agree within 1.2% at the lock point
(1.8% over the four trims). The pump runs of the first four crossings started before the project's
mismatch row was written, so the table holds that row for the last two only. The first four printed
-1.161, -0.637, -0.740 and +0.565% at trim 01 (``mismatch_pct`` in the runs' logs), within the 5%.
