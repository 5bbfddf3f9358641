Calibration logic through the OpenROAD flow
============================================

Implementation
--------------

``foyra_cal`` is taken from RTL to GDS by the kit's stock
OpenROAD-flow-scripts flow on the ``ihp-sg13g2`` platform. ``flow/run.sh``
empties ``build/flow``, runs the flow's ``finish`` and ``drc`` targets there
with ``flow/config.mk`` and ``NUM_CORES`` set from ``nproc``, and keeps the
whole output in ``build/flow/flow.log``. Nothing of the flow or the platform
is copied. The run takes about 70 s on 2 or 8 cores.

The design synthesises to 15 flip-flops and 19 other logic cells. After
placement, clock tree and repair there are 52 cells (1063 um\ :sup:`2`) in a
140 um square die with a 100 um core, because the platform's power ring
needs a core of that size. Utilisation is therefore about 11 %.

============================ ================================================
Setting                      Value and reason
============================ ================================================
``CORNERS``                  ``slow fast``, so that every repair step and the
                             final report see both libraries in one session
slow library                 ``sg13g2_stdcell_slow_1p08V_125C``
fast library                 ``sg13g2_stdcell_fast_1p32V_m40C``
``CTS_CLUSTER_SIZE``         8, the Liberty fanout limit
``CTS_BUF_DISTANCE``         100 um
``HOLD_SLACK_MARGIN``        0.05 ns
``MAKE_TRACKS``              ``flow/tracks.tcl``: Metal1 to Metal5 on a
                             0.48 um by 0.42 um grid, which matches the
                             cells' pins
``FASTROUTE_TCL``            ``flow/fastroute.tcl``: layer adjustment 0.3
``FILL_CELLS``               fill cells only, since decap cells break rule
                             M1.b of the kit's DRC deck
``OR_SEED``                  1
============================ ================================================

Both libraries lie beyond the Foyra specification's corners (1.14 V at 0 C
and 1.26 V at 85 C) in supply and in temperature. The flow extracts
parasitics with one RC model for both library corners.

Constraints
-----------

``flow/foyra_cal.sdc`` sets a 4 ns clock on ``clk`` with 0.2 ns setup and
0.05 ns hold uncertainty, and a 5 % derate (0.95 early, 1.05 late) on cell
and net delays, which also applies to the clock network.

=================================== =========== ====================================
Port                                Driver/load Constraint
=================================== =========== ====================================
``clk``                             buf_4       4 ns clock
``en``                              buf_4       asynchronous, see below
``cmp``                             buf_4       input delay 1.65 ns max, 0.2 ns min,
                                                after the falling edge
``code[4:0]``, ``trial``, ``done``, 10 fF       output delay 2.8 ns max, 0 ns min
``zero``
``cmp_clk``                         10 fF       output delay 0.8 ns max, 0 ns min,
                                                against both edges
=================================== =========== ====================================

The outputs feed kit buffers in the analog top and, through them, the DAC,
the detector's zero inputs and the comparator's clock. A trial code must
leave the logic within 1.2 ns of the rising edge at the ``clk`` port (1.0 ns
with the setup uncertainty), clock tree included. ``cmp_clk`` toggles on both
edges, and its two output delays hold each of its edges to the same 1.2 ns
after the edge that launches it, so the comparator samples about half a
period after the code has changed, whatever the corner.

``cmp`` comes from the StrongARM's latch, which evaluates from the falling
edge of ``cmp_clk``. In the macro ``cmp_clk`` (the ``cclk`` pin) passes an
``sg13g2_buf_4`` and its wire to the latch's clock inverter, and the latch's
output ``sa_q`` drives ``cmp`` through a second ``sg13g2_buf_4``. The path from
the ``cclk`` pin to ``sa_q`` is budgeted at 0.65 ns, and at 0.2 ns at the
least, and row comparator_path holds the strongarm bench's ``path_ns`` within
these at every corner and at 0 and 85 C. With ``cmp_clk`` leaving the logic
within 1.0 ns, ``cmp`` has an input delay of 1.65 ns max and 0.2 ns min after
the falling edge of ``clk``, and the driving cell adds the ``sg13g2_buf_4``.
That leaves the input path about 0.35 ns before the rising edge. Each code
bit takes ``cmp`` through a single gate (Calibration logic and phase
measurement, Calibration logic), and the flow adds no input buffers
(``BUFFER_PORTS_ARGS = -outputs``), because a second buffer cost 0.14 ns of
this path.

``en`` has no phase relation to ``clk`` and only clears the synchroniser. Its
paths to the two stages are bounded to 1 ns with ``set_max_delay
-ignore_clock_latency``, and its removal (hold) checks are removed with
``set_false_path -hold``. The release of the search registers by the
synchroniser's second stage is an ordinary clocked path, and its recovery and
removal checks stay.

Verification
------------

``benches/flow.py`` runs ``flow/run.sh`` (or, with ``--read``, reads an
existing ``build/flow``) and prints ``violations``, ``setup_slack_ns`` and
``hold_slack_ns``. ``make flow`` runs it. The figures are the flow's own:

================== =========================================================
Figure             Source
================== =========================================================
``violations``     detailed-routing violations (``5_2_route.json``, checked
                   against the entries of ``5_route_drc.rpt``), plus nets
                   failing the router's last ``check_antennas``, plus
                   KLayout DRC errors other than chip-level density rules
                   (``6_drc.lyrdb``, checked against the count in the DRC log)
``setup_slack_ns`` ``finish__timing__setup__ws`` of the final report, the
                   worst over both corners
``hold_slack_ns``  ``finish__timing__hold__ws``, likewise
================== =========================================================

Before reading the slack, the bench requires that the final report loaded
both libraries, extracted every routed wire and read constraints carrying
the 0.95 and 1.05 derates. A missing file, key or report section, a count
that disagrees with its listing, or a flow that fails ends the bench with a
non-zero exit.

The KLayout deck also flags the global density and 800 um window coverage
rules (Activ, Metal1 to Metal5, TopMetal1 and TopMetal2). They apply to the
filled chip, not to a bare 140 um block, so the bench lists them without
counting them.

Results
-------

From ``python3 benches/flow.py``, run in full on the final layout and
extracted parasitics, both corners in one session, with the constraints and
logic above:

======================================= ========== ==========
Figure                                  slow       fast
======================================= ========== ==========
setup slack (ns)                        0.057      0.12
hold slack (ns)                         0.25       0.074
``clk`` port to code, trial, done, zero 0.82--0.90 0.33--0.37
(ns)
falling ``clk`` edge to ``cmp_clk``     0.93       0.39
(ns)
``cmp`` to the search registers, slack  0.057      0.12
(ns)
======================================= ========== ==========

The bench printed ``violations = 0``, ``setup_slack_ns = 0.0569`` and
``hold_slack_ns = 0.0744``. Detailed routing ended with no violation and no
antenna violation, and KLayout found nothing beyond the 14 density rules. The
worst setup path runs from ``cmp`` through one ``sg13g2_a21o_1`` into
``code[4]`` at the slow corner. ``cmp_clk`` follows with 0.07 ns, through the
clock tree, the falling-edge flip-flop, the exclusive-or gate and the output
buffer. The per-corner
split above comes from a separate OpenSTA session on ``6_final.odb``,
``6_final.spef`` and ``6_1_fill.sdc``, which agreed with the flow's worst
slacks.

Design notes
------------

With ``NUM_CORES=8`` on a machine loaded by other simulations, global
placement without pins took 124 s for 28 cells, and the whole flow 3.5
minutes. The same step took 28 ms on one thread. OpenMP threads spin while
they wait, so ``flow/run.sh`` sets ``OMP_WAIT_POLICY=PASSIVE``, after which
the step took 0.3 s on 8 threads and the flow about a minute.

With a first output budget of 1.0 ns the worst setup slack was -0.038 ns at
the slow corner (``trial`` and ``code[4]``, 0.84 ns from the ``clk`` port).
The delay is made of the clock tree (0.33 ns), the register (0.33 ns) and the
output buffer, and repair could not shorten it. The budget was set to 1.2 ns.

A comparator clocked by the falling edge of ``clk`` left the analog path only
the 0.8 ns of the high phase that follows the code's clock-to-output delay,
and the detector could not settle in it (design review D3). The comparator is
now clocked by ``cmp_clk``. With the decision budgeted at 1.65 ns after the
falling edge and one input buffer on ``cmp``, the input path missed setup by
0.19 ns (``cmp`` through the input buffer, a NAND and an A21O into
``code[3]``). The budget became the one that the logic and comparator
actually need (``cmp_clk`` within 1.0 ns, decision within 0.5 ns), the input
buffer was dropped, and the macro drives ``cmp`` from an ``sg13g2_buf_4``
instead of an ``sg13g2_buf_1``, which raised the worst slack from 0.011 ns to
0.052 ns.

That budget took the strongarm bench's decision time, which is timed from the
latch's own clock node, as the path from the ``cclk`` pin, so the macro's
clock buffer (then an ``sg13g2_buf_2``) and its wire were in no budget. The
calibrate benches run the logic in Icarus, which samples ``cmp`` at the
clock edge with no setup time, and every calibration converged. Timed from
the ``cclk`` pin to ``sa_q`` with the macro's buffers, the path took 0.569 and
0.594 ns at the slow corner at 0 and 85 C (``signoff sim signoff/foyra.toml
strongarm --corner tt,slow,fast --at temp=0,85 --samples 0``, schematic),
against the 0.5 ns assumed. With an input delay of 1.6 ns the worst setup
slack fell from 0.052 to 0.017 ns, on ``cmp`` through a NAND and an A21O
into ``code[3]``, which left no room for the comparator's offset under
mismatch. Three changes were made. The macro's clock buffer became an
``sg13g2_buf_4``, 40 ps faster at the slow corner. Each code bit's update was
written as one and-or-invert, which raised the slack of the ``cmp`` path at
1.6 ns from 0.017 to 0.11 ns. The constraints now budget the path from the
``cclk`` pin, and row comparator_path holds the bench to that budget.
