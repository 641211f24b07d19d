Control logic flow
==================

The control logic (``rtl/``, top module ``biar_logic``) goes through the stock OpenROAD flow of the
ihp-sg13g2 platform, from RTL to a routed and filled layout. The flow is used as installed in
``$FLOW_HOME``, and the project holds only the design's own configuration and scripts in ``flow/``.
``flow/run.sh RUN_FOLDER`` runs the flow's Makefile with ``WORK_HOME`` set to that folder, so
nothing is written under the flow's own tree. The layout is
``RUN_FOLDER/results/ihp-sg13g2/biar_logic/base/6_final.gds`` beside ``6_final.odb``.

You can run it by hand with ``make flow``, which writes to ``build/flow``. The bench ``flow`` in
``signoff/biar.toml`` runs the same script in its own run folder and reads the flow's reports (see
Results).

What the flow runs
------------------

The flow synthesises the RTL with Yosys, places the cells, builds the clock trees of ref and fb,
repairs timing at both corners, routes and fills the rows. It then extracts the parasitics with
OpenRCX and reports timing at the slow and at the fast corner on the routed layout.

The flow's ``make lvs`` fails as installed, so the script stops after the finished layout and runs
no LVS. The layout is therefore not compared with the synthesised netlist.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the default front end rejects ``return`` inside functions, which three of the RTL files use
   * - ``CORNERS``
     - slow fast
     - the flow repairs only the corners that it is given. The slow corner is the platform's
       1.08 V, 125 C Liberty and the fast corner its 1.32 V, -40 C Liberty
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - the flow's repair sees placement parasitics, and the routed slack can land a little lower
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the port budgets count from the registers' mean clock arrival, so the constraints are read
       again once the tree is built, and timing is repaired after that
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too, at its leaves and at its root
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - the platform's tracks miss the cell grid. Pitches of 0.48 um in x and 0.42 um in y on
       Metal1 to Metal5 match the site and the row, which cut pin access from 8.5 to 1.1
       CPU-minutes in trial runs
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - a layer adjustment of 0.3 holds back 30% of each layer from the global router, so that its
       guides leave room for the detailed router's vias and jogs
   * - ``FILL_CELLS``, ``PRE_DETAIL_ROUTE_TCL``
     - sg13g2_fill_1 and sg13g2_fill_2, ``flow/fill_rows.tcl``
     - the rows are filled without decap cells, before detailed routing
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30%, 0.4
     - a fixed, small die. At a density of 0.6 the router's first pass left 963 violations
       between neighbouring pins
   * - ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``, ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
     - 1, 1
     - a free site beside every cell gives the router room to reach each pin on Metal2
   * - ``CORE_MARGIN``
     - 25 um
     - with the platform's 17.5 um the power ring's via stacks lie next to the pins at the die's
       edge, and one spacing violation stayed through the router's later passes
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/corner_slack.tcl``
     - the stock reports give the worst slack over both corners, so each corner is reported on
       its own in ``6_corner_slack.rpt``

Constraints
-----------

``flow/constraint.sdc`` names ports and leaf pins only, because sign-off reads the layout flat.
Every input is driven by a sg13g2_buf_4 and every output carries 10 fF. A derate of 5% applies to
cell and net delays, early 0.95 and late 1.05. The port budgets are set against the register
nearest the mean clock arrival (``at_mean_arrival`` of the sign-off command's SDC helpers), and
``flow/post_cts.tcl`` reads the file again after clock tree synthesis so that they follow the
built tree.

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
     - Reason
   * - ref
     - 40 ns clock on port ``ref``
     - the 25 MHz reference, which clocks all the logic except the fb counter
   * - fb
     - 10 ns clock on port ``fb``
     - before lock fb can run far above 25 MHz. The fastest band gives 1080 MHz at vctrl = 0.8 V at
       the fast corner with up to 1.2 of f per volt (Ring layout, Sign-off of the drawn ring), so
       about 1600 MHz with vctrl at the 1.2 V rail, which is 100 MHz on fb with N = 16
   * - ref and fb
     - no clock groups
     - OpenSTA lets clock groups override set_max_delay, which would hide the Gray count crossing
   * - Gray count into ``count_sync.meta*/D``
     - set_max_delay -ignore_clock_latency of 10 ns from fb, no hold check
     - each synchronised count must be one Gray code or its neighbour, so the skew of the bus must
       stay under one fb period (finding R1)
   * - rst_n
     - set_max_delay -ignore_clock_latency of 10 ns, no removal check
     - the reset is released at any phase and each domain's two-flop synchroniser takes the release
   * - comp_out, reg_addr, reg_wdata, reg_we
     - input delay 0 to 20 ns (0 to 50% of the ref period)
     - the analog top and the register bus change on the same ref edge as the logic, so each side
       has half the period
   * - every output
     - output delay 0 to 20 ns (0 to 50% of the ref period)
     - as for the inputs. Every output comes from a flip-flop

Results
-------

The figures below come from ``signoff sim signoff/biar.toml flow --corner typ -j 2`` on commit
c8bf430, on the synthesised netlist's routed layout with OpenRCX parasitics. The flow took 460 s of
CPU and 287 s of wall time with two threads, and the whole ``signoff sim`` 4 min 48 s. The slack
figures are the flow's own, with both corners in one session, and not sign-off's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack
     - 8.233 ns (fb)
     - 9.298 ns (fb)
   * - worst hold slack
     - 0.277 ns (fb)
     - 0.118 ns (fb)

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - detailed router violations
     - 0 (721, 185, 143 and 3 after its first four passes)
   * - standard cells, fillers left out
     - 2387 (273 flip-flops, 101 clock buffers, 40 clock inverters, 228 repair buffers)
   * - standard-cell area
     - 37241 um2, 33.6% of the core
   * - die
     - 384.1 by 384.1 um

The two bounded paths form the path group "path delay". At the slow corner the Gray count reaches
the synchroniser with 9.45 ns of slack against its 10 ns bound, and rst_n reaches both reset
synchronisers with 8.81 ns (read again from the run's ``6_final.odb``, ``6_final.sdc`` and
``6_final.spef`` in OpenSTA). check_setup reports no unconstrained path.

The run before fb was tightened from 15 to 10 ns (commit 083b14d) also routed with no violation,
and its hold slack was within 0.001 ns of the figures above. Its setup slack was 5 ns higher on the
fb paths, 13.236 ns slow and 14.301 ns fast.

The same command in a clean clone of commit 93e253a, with an empty HOME and only PATH set, gave
the figures above again, in 429 s of CPU and 269 s of wall time for the flow.

The bench prints the figures below as ``name = value`` lines and fails, with a message on stderr,
when the flow fails, when a report is missing or when a line of it can't be read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - ``route_violations``
     - ``detailedroute__route__drc_errors`` in ``logs/.../5_2_route.json``
   * - ``setup_slack_slow_ns``, ``hold_slack_slow_ns``, ``setup_slack_fast_ns``,
       ``hold_slack_fast_ns``
     - worst over the path groups of each corner in ``reports/.../6_corner_slack.rpt``, after
       extraction
   * - ``cell_count``, ``area_um2``
     - ``finish__design__instance__count__stdcell`` and ``finish__design__instance__area__stdcell``
       in ``logs/.../6_report.json``
   * - ``cpu_s``, ``wall_s``
     - CPU of the flow's processes and the flow's wall time, measured by the bench
