Controller flow
===============

The controller (module ``controller`` of rtl/controller.sv) is synthesized, placed and routed by the stock OpenROAD-flow-scripts in $FLOW_HOME on the platform ihp-sg13g2. flow/run.sh calls the flow's Makefile with flow/config.mk and keeps every work folder under build/flow. Synthesis reads the SystemVerilog with Yosys read_slang, and the flow then runs floorplan, placement, clock tree synthesis, global and detailed routing, fill and the final report. The flow's own ``make lvs`` is not used, because it fails as installed.

The flow bench (benches/flow.py, ``make flow``) runs the flow from an empty build/flow, times the routed netlist in OpenSTA, and prints its figures. It exits non-zero when the flow stops, when OpenSTA fails or warns, or when a figure is missing from a report.

Files
-----

===================  ==============================================================
File                 Contents
===================  ==============================================================
flow/config.mk       the design's flow variables
flow/controller.sdc  clock, port delays, derates and the reset exceptions
flow/tracks.tcl      routing tracks on the cells' grid
flow/fastroute.tcl   routing layers and the global router's layer adjustment
flow/post_cts.tcl    timing repair once the clock tree is built
flow/timing.tcl      one OpenSTA session for one Liberty corner
flow/run.sh          the flow, with make's target as an optional argument
benches/flow.py      the flow bench
===================  ==============================================================

Settings
--------

The flow repairs timing at both Liberty corners of sg13g2_stdcell, read from the kit's libs.ref folder, and synthesis maps onto the slow one.

=============================  ==================  ===============================================
Variable                       Value               Reason
=============================  ==================  ===============================================
CORNERS                        slow fast           repair at both ends of the range
SLOW_LIB_FILES                 slow_1p08V_125C     the slow corner, also used for synthesis
FAST_LIB_FILES                 fast_1p32V_m40C     the fast corner
CORE_UTILIZATION               40                  small block, room for hold buffers
PLACE_DENSITY                  0.60
CTS_CLUSTER_SIZE               8                   the Liberty's fanout limit of 8 holds on the tree
CTS_BUF_DISTANCE               100                 um, keeps the root within the fanout limit
SKIP_CTS_REPAIR_TIMING         1                   repair runs in POST_CTS_TCL instead
HOLD_SLACK_MARGIN              0.1                 ns
SETUP_SLACK_MARGIN             0.1                 ns
MAX_REPAIR_TIMING_ITER         20
MAKE_TRACKS                    flow/tracks.tcl     0.48 um in x and 0.42 um in y on Metal1 to Metal5
FASTROUTE_TCL                  flow/fastroute.tcl  layer adjustment 0.3 on Metal2 to Metal5
FILL_CELLS                     fill_1, fill_2      decap cells placed after routing break the rules
OR_SEED                        17                  fixed seed of the detailed router
DETAILED_ROUTE_END_ITERATION   30                  a count, not a time limit
NUM_CORES                      3                   set by flow/run.sh unless given
=============================  ==================  ===============================================

After the clock tree is built, flow/post_cts.tcl sets ``::clock_tree_built``, sources the SDC again under the name CONTROLLER_SDC (the stock flow no longer exports SDC_FILE at that step), so the clock is propagated, and then repairs setup and hold and legalizes the placement.

Constraints
-----------

clk has a period of 40 ns with a 50% duty cycle. Setup uncertainty is 0.2 ns and hold uncertainty 0.05 ns. Every cell and net delay is derated by 5%, 0.95 early and 1.05 late.

The held decisions are captured at the edge that ends the half period in which they were made, so nine inputs are timed against the rising edge and nine against the falling edge (``-clock_fall``). The port delays come from the capture margins that the wake-up bench measured in the sign-off run of commit dee38eb, at typical and slow_cold.

===================================  ============  =========  =========
Inputs                               Capture edge  Max delay  Min delay
===================================  ============  =========  =========
h1i l1i h3i l3i h2q l2q f0q f1q f2q  rising        24.73 ns   21.01 ns
h2i l2i f0i f1i f2i h1q l1q h3q l3q  falling       24.73 ns   21.01 ns
===================================  ============  =========  =========

The maximum is the period less the least setup margin (40 - 15.27 ns), and the minimum is the least hold margin (21.01 ns). Both count from the clk pin, not from the mean clock arrival at the registers, because the analog side times its decisions from the macro's clk pin. The tree's latency therefore stays in every port check.

pd and bias_ok are asynchronous. They clear every register at once, and their release reaches the logic through the two-flop synchroniser. Their paths are bounded by ``set_max_delay 40 -ignore_clock_latency``, and their hold and removal checks are dropped by ``set_false_path -hold``. The synchroniser's own output is timed as an ordinary recovery and removal path.

di, dq and valid have an output delay of 20 ns (max) and 0 ns (min), which leaves half a period to the register downstream. Inputs are driven by sg13g2_buf_2, clk by sg13g2_buf_4, and every output carries 10 fF.

Timing and figures
------------------

flow/timing.tcl reads one Liberty corner, the routed netlist (6_final.v) and the flow's extracted parasitics (6_final.spef), then the committed SDC with the clock propagated. The bench runs it once for each corner, so no session mixes two corners, and prints the worst of the two for setup and for hold. Recovery, removal and the reset's maximum delay are included. The parasitics come from the flow's one set of OpenRCX rules for ihp-sg13g2, so both corners use nominal RC, and the 5% net derate is the only RC margin.

route_violations is the detailed router's DRC count (detailedroute__route__drc_errors of the route step's metrics). leakage_nw is the sum of cell_leakage_power over the instances of 6_final.v, from the fast Liberty sg13g2_stdcell_fast_1p32V_m40C, whose unit is 1 pW. Filler cells are not in the netlist and have no leakage.

Results
-------

Every figure below is from ``signoff sim signoff/llapipe.toml flow``. A second run of benches/flow.py with an empty HOME and only PATH, PDK_ROOT and FLOW_HOME set printed the same figures.

==================  ==========  ==========  ==========  ==========
Figure              slow        fast        Worst       Limit
==================  ==========  ==========  ==========  ==========
setup_slack_ns      14.683      14.920      14.683      at least 0
hold_slack_ns       0.331       0.110       0.110       at least 0
route_violations                            0           at most 0
leakage_nw                      105.24
==================  ==========  ==========  ==========  ==========

The worst setup path runs from the input f2i to a falling-edge register, so it is set by the capture margin rather than by the logic. The worst hold path runs from align_b1q to dq[4] at the fast corner, and it holds the margin that the flow repaired to. The routed block has 189 instances, of which 53 are flip-flops and 15 are hold buffers that the repair after the clock tree inserted (its log reports a worst hold slack of 0.059 ns before them). The die is 125.3 um square with a core utilization of 48% after repair. The router reached zero violations at its third iteration.

The bench's leakage sum on the same netlist with the slow Liberty (1.08 V, 125 C) gives 231.2 nW, and with the typical Liberty (1.2 V, 25 C) 49.8 nW (benches/flow.py's leakage function run by hand).

One run of the bench took 60 s of user time, 15 s of system time and 59 s wall time, with NUM_CORES=3 on a machine shared with other runs.

Limits of this cut
------------------

The capture margins were measured at typical and slow_cold only, because the wake-up bench does not run at fast_hot. Only the router's DRC count is judged. The KLayout DRC of the merged GDS and the flow's LVS were not run.
