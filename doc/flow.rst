Logic flow
==========

The sequencer (``rtl/kimo_sequencer.sv``) goes through the stock
OpenROAD-flow-scripts flow of the kit on the sky130hd library. One script,
``flow/run_flow.sh``, runs the flow from synthesis to the final report with
``flow/config.mk`` and ``flow/constraint.sdc``, then reads the routed design
back and prints two figures, ``violations`` and ``slack_ns``. It is the
command bench ``flow`` of ``signoff/kimo.toml``, and ``make flow`` runs it into
``build/flow``. Under signoff the flow writes into the bench's own folder
(``$SIGNOFF_DIR``), and it never writes into the flow's installation.

``violations`` is the number of detailed-routing DRC violations in the
route's report plus the number of pins that break the antenna rule in a
``check_antennas`` run on the final database. The reader also checks that the
route report holds as many violations as the router's last count in its log,
so an empty or cut-off report fails rather than reading as clean.

``slack_ns`` is the worst of four numbers: setup and hold slack at the slow
and at the fast corner. Each corner is timed in its own OpenROAD session with
only that corner's Liberty loaded, on the final database with the flow's
OpenRCX parasitics (``6_final.spef``), the committed SDC with its 5 % derate,
and propagated clocks. Hold includes removal and setup includes recovery,
since ``test`` and ``rst_n`` clear registers directly. The session stops if
``check_setup`` finds an unclocked register or an unconstrained endpoint. The
four slacks and the two counts are printed on their own lines for the log.
Each session also lists the drivers that the SPEF leaves without wire
parasitics, with their load counts, and the reader fails if any driver with a
load is unannotated or a net is only partly annotated, so timing without wire
parasitics can't pass. The routed sequencer has three unannotated drivers,
each with no load (flow bench, tt, a scratch run of this landing).

The script exits non-zero and prints no figure when a flow step fails, a
report or log is missing, or a line it expects can't be read.
``tests/test_flow.py`` runs the reader on report excerpts in ``tests/cases``
and never runs the flow.

Settings
--------

============================== ================================= ==============================================
Setting                        Value                             Reason
============================== ================================= ==============================================
Clock                          100 ns (10 MHz)                   the tester's clock
Derate                         0.95 early, 1.05 late             cells and nets, both corners
Input delay                    1 ns to 20 ns                     timing controller and tester launch on the
                                                                 rising edge
Output delay, load             0 ns to 20 ns, 50 fF              level shifter input gates and their route
Input edges                    0.2 ns                            as in the channel benches
Slow corner                    ss, -40 C, 1.60 V                 slower than ss at 100 C at this supply
Fast corner                    ff, -40 C, 1.95 V                 fastest Liberty near the 1.98 V supply limit
HOLD_SLACK_MARGIN              0.2 ns                            hold repair with some reserve at both corners
CORE_UTILIZATION               30 %, aspect 1, margin 4 um       72 um die, room for port and hold buffers
SYNTH_HDL_FRONTEND             slang                             Yosys's own reader rejects the SystemVerilog
============================== ================================= ==============================================

The flow repairs timing after clock tree synthesis as installed. With these
settings the result is clean without ``SKIP_CTS_REPAIR_TIMING`` and a
``POST_CTS_TCL``, and without ``SYNTH_ARGS = -noabc``; the script sets
``TMPDIR=/tmp`` so that Yosys's abc has a short temporary path.

ORFS's ``make lvs`` fails as installed, so it is not run. The route's DRC
report and the antenna check are the layout checks of the routed sequencer.
The flow's KLayout DRC of the GDS is not run either.

Results
-------

The figures come from the routed layout (final database with OpenRCX
parasitics) in ``signoff sim signoff/kimo.toml flow``, which took 92 s on two
cores (``NUM_CORES`` is 2). ``make flow`` gives the same figures, and so did
the flow bench in the CI run of the model's landing (70 to 74 s in its four CI runs).

========================= ============
Figure                    Value
========================= ============
Route DRC violations      0
Antenna violations        0
``violations``            0
Slow setup slack          57.451 ns
Slow hold slack           0.343 ns
Fast setup slack          59.202 ns
Fast hold slack           0.211 ns
``slack_ns``              0.211 ns
========================= ============

The worst setup path is a combinational one from ``rst_n`` to an output,
whose 60 ns window is set by the two 20 ns port budgets. The worst hold path
at the fast corner runs from the first to the second register of the test
synchroniser, and at the slow corner it is the removal check of ``test`` on
the first synchroniser register.

=================================== ===== ===========
Cells of the routed sequencer       Count Area (um2)
=================================== ===== ===========
Registers                           23    579.3
Combinational cells and inverters   70    640.6
Port, hold and repair buffers       26    257.8
Clock buffers and inverter          4     80.1
Tap cells                           50    62.6
Total without fill                  173   1620
=================================== ===== ===========

The die is 72.3 um square with a 4000 um2 core, which the cells fill to 41 %
and fill cells complete.
