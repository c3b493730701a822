Controller through the OpenROAD flow
====================================

The test-mode controller (rtl/nahla_ctl.sv) is taken from RTL to a routed
block by the stock OpenROAD flow (``$FLOW_HOME``) on the sky130hd platform.
``flow/run.sh`` runs it from the project root into build/flow and prints the
figures, and the ``flow`` bench of signoff/nahla.toml calls it::

   signoff sim signoff/nahla.toml flow --out build/w/flow

``sh flow/run.sh`` runs it alone. Nothing is written under
``$FLOW_HOME``, because make runs in build/flow with ``WORK_HOME`` pointed
there.

Set-up
------

flow/config.mk reads the RTL through the slang front end and places 49
logic cells (10 of them flops) and 30 tap cells in a 50 by 50 um core on
a 60 by 60 um die. The core is sized to hold two of the grid's met4 straps.
The flow times and repairs two corners together (``CORNERS = slow fast``).
Both Liberty views come from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``
and lie just outside the specification's range of 1.7 to 1.9 V and -40 to
85 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_100C_1v95

Of the four views at the edges of that range, these two bind. At 1.60 V the
cells are slower cold than hot, and at 1.95 V the hot view leaves less hold
slack than the cold one (doc/failures/15-flow-corner-views.rst). After a
flow run, ``openroad -exit flow/views.tcl`` from the project root times the
routed block in all four views.

Synthesis maps to the platform's typical view. Hold repair aims at 0.1 ns
of margin (``HOLD_SLACK_MARGIN``).

Constraints
-----------

flow/constraint.sdc holds the following constraints:

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
   * - SCK
     - 20 ns (50 MHz), uncertainty 0.25 ns for setup and 0.05 ns for hold
   * - Derate
     - 0.95 early and 1.05 late, on cell and net delays
   * - SDI, SLE, RSTN
     - input delay 0 to 10 ns after the rising SCK edge at the pin, driven by
       a buf_2
   * - PD, DET_EN, SEL[3:0]
     - output delay 0 to 10 ns, 50 fF load each

The input window lets a tester change SDI and SLE anywhere in the first half
of the period, including right at the clock edge. That is wider than the
tester procedure of doc/datasheet.rst needs (25 MHz, inputs changing at
least 10 ns away from each rising edge). RSTN is asynchronous in the RTL,
but it is given the same window instead of a false path, so its release
gets recovery and removal checks against SCK. The mode lines feed one or two
inv_1 in nahla_core and are captured by nothing, so the output delay only
bounds how long they take to settle after the latch edge.

The budgets count from the SCK pin, so the clock tree's insertion delay is
taken from the inputs' hold budget. The flow closes it with delay cells: a
dlygate4sd3 on SDI and on RSTN, and clkdlybuf4s15 as the port buffers.

Figures
-------

The bench reads the worst setup and hold slack from the flow's metrics
(``finish__timing__setup__ws`` and ``finish__timing__hold__ws`` in
6_report.json), and the routing DRC count from 5_2_route.json.
flow/final_figures.tcl runs at the end of the flow's final report (its
``POST_FINAL_REPORT_TCL``) and adds the slack of each corner and the number
of signal nets with two or more pins and no wire. ``worst_slack_ns`` is the
lowest of the six slacks, and ``violations`` is the sum of DRC errors and
unrouted nets. flow/figures.py fails when a report is missing or a value
cannot be read. Its tests are in flow/tests
(``build/venv/bin/python -m pytest -q flow/tests``).

The run of ``signoff sim signoff/nahla.toml flow --out build/w/flow`` on
commit 2afea4e gave these figures, from the routed block with the flow's own
extraction (OpenRCX, one set of rules for both corners). The flow bench of
the fresh-clone CI run of ba8dce8 gave the same four slacks and 0
violations:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - worst_slack_ns
     - at least 0
     - 0.110 ns
   * - violations
     - at most 0
     - 0
   * - setup, slow / fast
     -
     - 6.139 / 8.689 ns
   * - hold, slow / fast
     -
     - 0.248 / 0.110 ns

Setup is set by the SEL outputs against their 10 ns budget. The worst hold
path at the fast corner is the shift register (shift_word[2]), and the
removal check of RSTN follows it with 0.128 ns. The detailed router was
clean after its fourth iteration. Two runs gave equal figures.

The flow's steps take about 100 s on two cores, most of it in clock tree
synthesis, global routing and detailed routing, and the whole bench took
2.6 minutes on a loaded machine. The flow's own ``make lvs`` does not work
as installed and is not run.
