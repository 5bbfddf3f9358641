Drawn quadrature VCO core
=========================

``qvco_core`` is the macro's drawn block. ``layout/qvco_core.py`` draws it with klayout.db
from the kit's PCells (``nmos``, ``rppd``, ``cmim`` and ``ptap1`` of the SG13_dev library) and
the kit's own ``npn13G2`` cell from ``sg13g2_pr.gds``. ``make layout`` writes
``build/layout/qvco_core.gds`` and the picture ``doc/qvco_core_layout.png`` (made by
``layout/render.py``). The I core is drawn once as the cell ``qvco_half`` and the Q core is
placed as its mirror image about the block's centre line. The configuration
``signoff/qvco_core.toml`` judges DRC, LVS, the extraction and the core bench on it, and
``signoff/foyra.toml`` names the same GDS for ``qvco_core``, so that every macro bench
simulates the extracted core.

.. image:: qvco_core_layout.png

Floorplan
---------

The block is 78.6 um by 86.9 um (6830 um\ :sup:`2`). Within each core, y = 0 is the
differential axis. The p tank node and its devices lie above it, the n node and its devices
below, each the mirror image of the other. From the coil edge inward a core contains:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Region
     - Contents
   * - Tank column
     - One varactor above the p trunk and one below the n trunk, gates toward the trunks. The
       fixed MIM sits on the axis between them, top plate to the p trunk on TopMetal1, bottom
       plate to the n trunk on Metal5.
   * - npn13G2 columns
     - Four columns of the kit cell, 5.8 um apart so that neighbouring substrate rings
       coincide: the cross-coupled pair, the two long-lag columns side by side, and the
       short-lag column next to the lag resistors. Each column holds the p-side device above
       the axis and the n-side device below, base bars toward the axis.
   * - Lag resistors
     - At the trunk's inner end, the short-lag rppd and then the long-lag rppd under each
       trunk. Their lower terminals are the other core's base nodes.
   * - Gap
     - The lag lines between the cores, and the Metal5 straps that join the upper and lower
       bias bundles
   * - Tail rows
     - Above and below the core, from the coil edge: the cross-coupled tails and follower,
       the long-lag tail and follower, the short-lag tail and follower, and a substrate tie.
       Each group feeds the emitter node of its own columns. A second substrate tie, 0.4 um
       tall, runs along the rows' far edge under the bias bundle, from the coil edge to past
       the end tie, on Metal1 to that tie's riser (`Latch-up ties`_).
   * - Bias bundles
     - Metal4 lines along the top and bottom edges

Every npn13G2 is one instance of the kit cell (nx = 1), as in the schematic. The two devices
of each long-lag side share a base line and sit in adjacent columns. The substrate rings are
contacted along their edges next to the axis and tied on Metal1 to the vss strap at the
centre of the block.

Each tail and follower is split by fingers between the upper and the lower row, the upper row
taking the odd finger, so that the emitter nodes are fed from both halves. The room of a
device in both rows is that of its upper part, and the rows are as tall as the widest finger.
Each group is moved toward the centre line until it reaches past the emitter riser of its
last npn13G2 column, so that every riser lands on its own group's bar. LVS merges the
parallel parts and fingers, but the extracted netlist keeps every finger as its own device
(see `Tail and follower fingers`_).

.. list-table:: Ports (labels in the top cell)
   :header-rows: 1
   :widths: 28 16 56

   * - Port
     - Layer
     - Place
   * - ip, in
     - TopMetal1
     - Trunk ends at the left edge, y = 4.73 um and -4.73 um, for the I coil
   * - qp, qn
     - TopMetal1
     - Trunk ends at the right edge, same heights, for the Q coil
   * - vss, vdd, en_b, vb_tail, vb_up, vb_dn, vtune
     - Metal4
     - Upper bundle, left edge

The steered tails take vb_dn in the I core and vb_up in the Q core for the cross-coupled and
long-lag tails, and the reverse for the short-lag tails. The half cell runs each steered gate
riser past both lines on Metal3, and the top cell places one via to the line of each core.

Latch-up ties
-------------

The kit's rule LU.b allows no portion of N+ Activ in PWell more than 20 um from a pSD tie in
PWell. Near the axis the npn13G2 substrate rings are the ties, and at each row's end the tie
beside the short-lag follower. The followers' 20 um and 25 um fingers reach up to 25 um from
the row's near edge, so their far ends need the tie along the far edge: without it, the
widest distance from N+ Activ to a tie is 24.78 um, at the far ends of the 25 um fingers; with
it, 14.27 um (``tests/test_layout.py`` on the drawn core, both figures). The tie is one
``ptap1`` PCell a half and core, mirrored like the rest, so both cores and both halves see the
same substrate. Its Metal1 passes under the Metal3 risers of the bias lines and added 0.03 to
1.6 fF to the bias nets and vss in the extraction, and nothing to the tank, base and emitter
nodes (``signoff run signoff/qvco_core.toml --only pex`` on the layouts with and without it).

Tail and follower fingers
-------------------------

The extracted netlist carries every drawn MOS finger as a device of its own, and the time of
every simulation of the extracted core grows with their number. The followers are therefore
drawn with few wide fingers. The tails keep fingers near 10 um.

.. list-table:: Fingers a device (both cores alike)
   :header-rows: 1
   :widths: 30 16 14 14 14

   * - Device
     - w / l (um)
     - Fingers
     - Finger (um)
     - Before
   * - Cross-coupled fixed tail
     - 50 / 0.5
     - 5
     - 10
     - 5
   * - Cross-coupled steered tail
     - 30 / 0.26
     - 3
     - 10
     - 3
   * - Cross-coupled follower
     - 60 / 0.13
     - 3
     - 20
     - 6
   * - Coupling tails
     - 65.1 / 0.26
     - 7
     - 9.3
     - 7
   * - Coupling followers
     - 100 / 0.13
     - 4
     - 25
     - 10
   * - Varactors
     - 20 / 0.4
     - 8
     - 2.5
     - 8

The extracted core holds 98 MOS devices (66 tails and followers, 32 varactor fingers), against
128 before. The tails could not take wider fingers, because the kit's MOS model gives a wider
finger more current per um of width. Their mirror references in ``bias`` and ``trim_dac`` are
single 10 um fingers, so a wider tail finger changes the mirror ratio. A DC run of one tail
mirrored from a 10 um reference (drain at 0.4 V, tt, 27 C, a scratch configuration that
includes ``signoff/foyra.toml``, ``signoff sim ... --corner tt``) gave:

.. list-table:: Tail current against finger width, same total width and length
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - 10 um
     - 16.7 um
     - 21.7 um
     - 25 um
   * - 50 / 0.5 um from 100 uA (mA)
     - 0.494
     - 0.567
     - 0.607
     - 0.630
   * - 65.1 / 0.26 um from 200 uA (mA)
     - 1.243
     - 1.415
     - 1.511
     - 1.563

The followers conduct only while the core is disabled. With en_b at 1.2 V and 0.3 V across
them, a 100 um follower on 25 um fingers carries 6% more than on 10 um fingers, and its
leakage while the core runs is 6 nA in place of 4 nA. Both are harmless. The taller followers
add 0.8 fF (ei) to 2.5 fF (e56) of wiring to the emitter nodes, and make the block 30 um
taller (86.9 um against 56.9 um), since the tail rows and bias bundles follow the widest
finger. The junction areas in the schematic are those of one device with the drawn number
of fingers, as before.

Tank nodes
----------

Each tank node runs on a TopMetal1 trunk (1.64 um, the layer's least width) straight over the
collector bars of its cells. The collectors go up to it through a via stack on the collector
bar itself, whose Metal1 to Metal4 pads are 0.2 um by 0.8 um so that they clear the
emitter's Metal2 by 0.245 um. The cross-coupled bases go out to opposite sides of their
column on Metal1 and cross the axis on Metal4 to the other half's collector stack. With one
device a side this pair is symmetric by a half turn about its column's centre, not by the
mirror about the axis. The
varactor gates meet the trunk through a stack at the middle of their poly bar. The emitters
leave on one Metal3 riser a column, through both cells, to the bar of their group in the tail
rows. Where the group lies aside, the riser steps down to Metal2 under the row, on a track of
its own group, and up again under the bar. A cell carries up to about 0.8 mA while it is
switched on, so the risers are 0.62 um wide and every collector, emitter and supply
connection has two vias a level.

Lag networks
------------

Each rppd hangs under the end of the trunk that drives it, with its upper terminal on the
trunk. The node at its lower terminal leaves on Metal3 from a via 0.7 um to the side of the
resistor's centre, toward the centre line for the p node and toward the coil for the n node,
so that the lines that cross the axis stay apart.

The base lines run on Metal2 from the coupling columns inward, the short-lag line at
y = 2.0 um and the long-lag line at 1.4 um (mirrored below the axis). The Q core drives the I
core's bases straight, so its nodes drop onto the continuation of the I core's base lines.
The -I drive needs the I core's p node to reach the Q core's n bases and the reverse, so the
I core's nodes cross the axis on Metal3 and run inward on Metal4, straight above the straight
drive's Metal2 on the same track, to a stack onto the Q core's base line near its short-lag
column. The straight and the crossed lines thus have the same horizontal length and the same
neighbours, and each crossed line couples to the straight line under it, which carries the
other core's base of the same side.

The crossing would otherwise load the Q core's bases alone. The I core's lines therefore
carry a dummy crossing. The Metal3 riser from each Q node goes on past its via, across the
axis, to the other base track, as the crossed riser does at the mirror place. Matching the
Metal3 alone left the Q core's lines with more load, because on Metal4 they see the straps
and the trunk ends above them and couple to the I core's lines below them, while the I
core's Metal2 is shielded. Three more changes balance that:

- The base tracks moved 0.2 um toward the axis, away from the long-lag nodes, whose Metal2
  pads had coupled to the other core's short-lag line next to them.
- The short-lag dummy crossing runs 1.3 um beyond the other base track (``CROSSING_EXTRA``),
  alongside the riser of the other side, which adds capacitance between the p and n bases.
- The I core's long-lag base lines start 3 um beyond their first column (``BASE_EXTRA``), a
  Metal2 stub that adds capacitance to vss.

The two stubs were sized by an estimate from the extracted netlist. Each base node is driven
through its rppd from an ideal tank of its phase, with a device capacitance of 8 fF (short
lag) and 12 fF (long lag) and every extracted capacitor to the other base nodes, the tanks and
the quiet nets. It gives the lag of every base, and the Q core's lags less the I core's:

.. list-table:: Lag lines, extracted (fF) and estimated lag difference (deg)
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity
     - Before
     - Matched
   * - b3, b4 (I short-lag bases), total
     - 4.53, 4.81
     - 5.19, 5.32
   * - b9, b10 (Q short-lag bases), total
     - 5.43, 5.28
     - 5.43, 5.25
   * - b5, b6 (I long-lag bases), total
     - 5.68, 5.95
     - 6.46, 6.84
   * - b11, b12 (Q long-lag bases), total
     - 6.56, 6.22
     - 6.70, 6.35
   * - between p and n bases, I short, Q short
     - 0.02, 0.25
     - 0.32, 0.24
   * - between p and n bases, I long, Q long
     - 0.36, 0.57
     - 0.62, 0.62
   * - Q lag less I lag, short, long (estimate)
     - 2.0, 2.1
     - 0.04, -0.11

The matched I lines carry slightly more capacitance than the Q lines in total, which stands for
the Q lines' couplings to the other core's bases. Those lie 90 deg apart in phase, so they act
on the lag as a conductance would, and a plain sum of capacitance does not show them.

The startup bench on the extracted core (``signoff sim signoff/foyra.toml startup --corner tt
-j 2``, code 10000, vtune 0.6 V, no mismatch) reads the lead of I once the cores have settled:

.. list-table:: startup bench at tt, extracted core
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Before, 0 C
     - Before, 85 C
     - Matched, 0 C
     - Matched, 85 C
   * - i_lead_deg
     - 90.89
     - 90.96
     - 89.98
     - 90.01
   * - t90_ns
     - 0.745
     - 0.858
     - 0.797
     - 0.914
   * - quadrature_ns
     - 0.373
     - 0.388
     - 0.889
     - 0.923
   * - core_mw
     - 8.48
     - 8.86
     - 8.47
     - 8.85

The before columns are the same bench on the previous layout (unmatched lines, 128 MOS
devices). The lead now lies within 0.03 deg of 90 deg, so the systematic error before trim
that the crossing caused is gone. The start-up is slower on the matched core. The amplitude
takes about 0.05 ns longer to reach 90%, and the lead takes 0.89 ns in place of 0.37 ns to
come within 0.5 deg of its final value. Both are well inside the specification's 2 ns and
the quadrature_time row's 6 ns. Their cause was not separated here. The followers' wider
fingers with the longer en_b wiring, and the heavier loading of the I core's bases, are
candidates.

Extraction
----------

``signoff extract signoff/qvco_core.toml`` matches the layout in about 4 s and writes
``build/extracted/qvco_core.spice``. The extraction is capacitance only, as the kit's Magic
deck gives it. The whole cell holds 524.2 fF of wiring capacitance (figure
``qvco_core.wiring_fF`` of ``signoff run signoff/qvco_core.toml``). Per node, summed from
that netlist:

.. list-table:: Wiring capacitance per node (fF, extracted)
   :header-rows: 1
   :widths: 18 14 68

   * - Node
     - Total
     - Largest parts
   * - ip, qp
     - 12.99, 13.00
     - vss 7.18, other tank node 1.37, long-lag emitters 1.08, vtune 1.02, cross-coupled
       emitters 0.93, short-lag emitters 0.54
   * - in, qn
     - 13.07, 13.10
     - vss 7.46, other tank node 1.37, long-lag emitters 1.06, vtune 1.03, cross-coupled
       emitters 0.80, short-lag emitters 0.54
   * - b3, b4 (I short-lag bases)
     - 5.19, 5.32
     - the long-lag base of the same side 2.27 and 2.45, vss 1.27 and 1.36, each other 0.32
   * - b9, b10 (Q short-lag bases)
     - 5.43, 5.25
     - the long-lag base of the same side 2.48 and 2.27, vss 1.25 and 1.18, e910 0.29,
       each other 0.24
   * - b5, b6 (I long-lag bases)
     - 6.46, 6.84
     - the short-lag base 2.27 and 2.45, vss 2.18 and 2.20, each other 0.62, e56 0.61
   * - b11, b12 (Q long-lag bases)
     - 6.70, 6.35
     - the short-lag base 2.48 and 2.27, vss 1.82 and 1.84, each other 0.62, e1112 0.53
   * - ei, eq
     - 21.3
     - vss 10.6, vdd 6.5 (mostly the tail and follower drains)
   * - e34, e910
     - 26.1
     - vss 11.3, vdd 10.6
   * - e56, e1112
     - 29.1
     - vss 12.6, vdd 10.6

The I and Q tank and emitter nodes carry equal capacitance because the cores are mirror
images. The n node carries a little more than the p node, mostly the fixed MIM's bottom
plate. The capacitance between the p and n nodes counts twice in the differential mode. Magic
also counts the fringe of the fixed MIM's top plate to its bottom plate as wiring between the
tank nodes, although the kit's MIM model holds its own fringe.

Taken against the base capacitance that the schematic's lags imply (about 8 fF for the
short-lag pair, 165 ohm and 18 deg beyond the device's own delay, and 12 fF for the long-lag
pair, 430 ohm and 52 deg), the wiring lengthens the short lag by about 9 deg and the long lag
by about 11 deg in both cores. The matching of the two cores' lines is described under `Lag
networks`_. The macro's trim, skew and calibrate benches simulate the extracted core but were
not run on the matched lines here.

Tank capacitance and frequency
------------------------------

The core bench (``benches/core.sp``: the core with its coils, the detector chain and 30 fF a
side, vtune 1.2 V, trim code 10000) gives f_high_ghz. The extracted rows come from
``signoff run signoff/qvco_core.toml`` (its spec check), the schematic row from
``signoff sim signoff/qvco_core.toml core --corner slow --at temp=85 --schematic``, no
mismatch.

.. list-table:: core.f_high_ghz (GHz, at 0 C and 85 C)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - tt
     - slow
     - fast
   * - Extracted core, present layout
     - 43.84, 43.54
     - 43.14, 42.85
     - 44.34, 43.89
   * - Extracted core, present sizes, 128 MOS, unmatched lines
     - 43.76, 43.49
     - 43.18, 42.88
     - 44.19, 43.78
   * - Extracted core, first sizes
     - 42.47, 42.19
     - 41.64, 41.36
     - 43.16, 42.76
   * - Schematic, first sizes
     -
     - 85 C only: 43.72
     -

The first sizes are those of the revised schematic before the tank was resized for the
extracted wiring (varactors 18 um, tank MIM 3.6 um, tails and followers on 5 um fingers). The
present sizes have 20 um varactors, a 2.9 um tank MIM and 10 um fingers. With the first sizes
the wiring lowered the frequency by 2.36 GHz (5.4%) at slow, 85 C, against the schematic.
The row core_tune_high holds with 1.85 GHz to spare at slow, 85 C. The followers' wider
fingers and the matched lag lines moved f_high_ghz by 0.15 GHz or less.

Macro on the extracted core
---------------------------

With the layout key in ``signoff/foyra.toml``, every macro bench simulates the extracted
core. The tune bench (vtune 0, 0.6 and 1.2 V at code 10000) was run with
``signoff sim signoff/foyra.toml tune --corner CORNER --at temp=0,85`` at slow and fast, each
run with its own ``--out`` folder, no mismatch. The schematic row adds ``--schematic`` at
85 C only.

.. list-table:: Tune bench on the extracted core (GHz, at 0 C and 85 C)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - f_low_ghz
     - f_mid_ghz
     - f_high_ghz
   * - slow, present sizes
     - 36.00, 35.85
     - 38.45, 37.72
     - 42.65, 42.35
   * - fast, present sizes
     - 36.55, 36.42
     - 37.46, 37.19
     - 43.64, 43.24
   * - slow, first sizes
     - 35.55, 35.40
     - 37.51, 36.89
     - 41.17, 40.89
   * - fast, first sizes
     - 36.42, 36.29
     - 37.13, 36.93
     - 42.65, 42.26
   * - slow, schematic, first sizes
     - 85 C only: 36.56
     - 38.38
     - 43.17

With the present sizes, tune_low (f_low_ghz) and tune_high (f_high_ghz) hold at slow and
fast on the extracted core. The tt corner was not run on the extracted core. A tune run (three
transients of 5 ns) took 7.6 minutes on the extracted core with the present sizes (128 MOS
devices), 10 to 11 minutes with the first sizes (220), and 3.8 minutes on the schematic, each
on one thread.

Checks
------

``signoff run signoff/qvco_core.toml`` in the ``.ci/run`` of a fresh clone of f58da02
(2026-12-24, 8 cores) ended SIGNOFF PASS:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Check
     - Result
   * - lock
     - N/A in the clone, which has no locked limits beside it; ``signoff lock`` in the work tree
       of the same commit gave LOCK PASS
   * - drc
     - zero errors in the kit's KLayout deck and its maximal rules, 39 s (density and antenna
       rules are not run on a block)
   * - lvs
     - 44 devices and 11 ports match
   * - pex
     - 524.2 fF of wiring, capacitance only
   * - spec
     - core_tune_high met, worst 42.833 GHz at slow, 85 C, on the extracted core, 258 s
   * - faults
     - varactor_off_axis caught by lvs, 17 s

LU.b for each part of N+ Activ is the project's own check, ``tests/test_layout.py``, which the
same run passed among the pytest tests. Run with ``-s`` on the same layout, it prints the widest
distance, 14.27 um against 20 um (`Latch-up ties`_).

On this shared machine the core bench took 2.5 to 3 minutes a run on the extracted core with
128 MOS devices, so the spec check took 596 s at -j 2 and 969 s at -j 1, and the core bench on
the schematic took 1.5 minutes (slow, 85 C). With 98 MOS devices the spec check took 978 s at
-j 1, which runs the two temperatures of a corner side by side. At tt the pair took 161 s and
333 s against 186 s and 386 s with 128 devices (``signoff sim signoff/qvco_core.toml core
--corner tt -j 1``), about 14% less. The startup bench took 12 minutes a temperature with 98
devices and 15 minutes with 128, each run beside one other simulation.

The planted fault ``tests/faults/varactor_off_axis.patch`` places the n-side varactor 0.8 um
further from the axis than the mirror image of the p-side one. Its gate fingers then miss
their contact bar, the gate floats, and LVS reports the n tank nodes without their varactor
gates.

The planted fault ``coupling_swap`` of ``signoff/foyra.toml``
(``tests/faults/coupling_swap.patch``) drives the I core's coupling bases from -Q in place of
+Q. It is drawn in both views. In the schematic, xr3 to xr6 take qn for qp and the reverse.
In the drawing, each Q node's via and Metal2 move onto the base line of the other half, which
its dummy crossing already reaches. LVS still matches, and the fault's build (``make
layout``) draws the patched core, so the macro benches simulate the fault on the extracted
core. Both couplings then have one sign and favour the in-phase mode. In a patched copy,
``signoff sim signoff/foyra.toml startup --corner tt --at temp=0 -j 1`` (extracted core, no
mismatch) read i_lead_deg 0.007 deg, so the cores locked in phase and i_leads_q (45 to
135 deg) was missed. The fault's own check in ``signoff run signoff/foyra.toml``, which
reruns the row at every corner at 0 C and 85 C, was not run here.

Changing the core
-----------------

Every size is in the tables at the top of ``layout/qvco_core.py``: ``VARACTOR`` (w, l, ng),
``TANK_MIM``, ``LAGS`` (rppd w and l), and ``TAILS``, one row a tail or follower with its
group, w, l, ng, strip nets and gate. A size change is an edit of those numbers. The rows,
the bundle heights and the block's width and height follow from them. A change of the lag
lines or their neighbours must be followed by a new look at the matching of the two cores'
lines (`Lag networks`_), whose stubs are sized for the present drawing. Longer lag resistors
move the nodes down and may need ``LAG_X`` and the base tracks checked by DRC. The npn13G2
columns come from ``COLUMNS`` (group, x, side of the emitter riser).

Tool traps
----------

- Unless KLAYOUT_PATH holds the kit's klayout folder, klayout loads no SG13_dev library, and
  ``Layout.create_cell(name, "SG13_dev", parameters)`` returns None with no error. The script
  stops with a message in that case. ``make layout`` sets the variable from PDK_ROOT.
- The nmos PCell leaves every gate finger on its own, uncontacted, and its source and drain
  strips are 0.16 um wide Metal1. The script draws a poly bar across the finger ends, and
  widens the strips to 0.21 um under each Via1. The poly bar must reach 0.15 um past the
  outer fingers, or the end contacts fail Cnt.d and Cnt.g.
- The cmim PCell's TopMetal1 plate is 2.52 um wide on the 3.2 um and 3.6 um MIMs. A tab that
  covers only part of a plate fails TM1.a. Its Metal5 plate reaches 0.6 um past the MIM.
- The rppd PCell's SalBlock and EXTBlock reach 0.2 um past its poly. EXTB.c wants 0.31 um
  from EXTBlock to any pSD, the npn13G2's substrate ring included, and Sal.b wants 0.42 um
  between the SalBlocks of two resistors.
- The kit's npn13G2 cell needs N+ Activ 1.21 um from its TRANS marker, poly 0.9 um and any
  other contact 0.27 um (npnG2.d, npnG2.d1, npnG2.e). Its collector and base bars are
  0.24 um tall Metal1, and its substrate ring has no contacts. Magic leaves an uncontacted
  ring as a floating net.
- A Via2 at the end of a Metal2 line needs 0.05 um of Metal2 beyond it on one side (V2.c1),
  so a jog's Metal2 reaches 0.41 um past the centre of each end.
- The GDS is written without PCell context (``write_context_info = False``), so that every
  reader sees plain cells.
- Magic leaves a small floating node in each rppd's body, which signoff ties to ground through
  1e15 ohm (``Rfloat``).
- The kit's KLayout deck, as ``signoff run`` runs it, reads LU.b per shape: it flags an N+
  Activ shape only when no part of it comes within 20 um of a tie, so a finger whose near end
  has a tie passes with its far end beyond reach. ``tests/test_layout.py`` measures the
  distance from every part of N+ Activ to its nearest tie, on the drawn core and on a copy with
  the planted fault ``tests/faults/far_tie_missing.patch``, which leaves out the far tie and
  must read more than 20 um.

Failures and fixes
------------------

Wide tail fingers raised the tail currents
  A first cut drew the tails with wide fingers too (50 um in 2, 30 um in 2, 65.1 um in 3),
  74 MOS devices in the extracted core. The startup bench on it (``signoff sim
  signoff/foyra.toml startup --corner tt -j 1``, 0 C, no mismatch) gave core_mw 10.53 mW
  against 8.48 mW with 10 um fingers, the same run on the previous layout. The cause is the
  model's finger-width dependence (`Tail and follower fingers`_), which moves every mirror
  ratio to the 10 um references. The tails went back to fingers near 10 um and only the
  followers keep wide fingers, so the core holds 98 MOS devices and the aim of about 76 is
  missed. Reaching it needs the tails' widths resized for their wider fingers, or the
  references drawn with fingers as wide, which is a change of the VCO's sizes.

Coupling fault locked in anti-phase
  The first drawn form of ``coupling_swap`` drove the Q core's bases from +I. In a patched
  copy, ``signoff sim signoff/foyra.toml startup --corner tt --at temp=0 -j 1`` on the
  extracted core locked the cores in anti-phase (lead -179.99 deg, read by hand from the
  run's waveforms), and the bench's post script stopped with "phase not within the band at
  the end of the run". The lead of single cycles flips between -180 and +180 deg, which the
  quadrature_time measure of ``model/startup.py`` compares without wrapping, so the row got no
  value, which is no catch. The fault now drives the I core's bases from -Q, where both
  couplings favour the in-phase mode and the lead lies near 0 deg.

Emitter risers of two groups shorted
  With the followers on fewer fingers the long-lag group of the tail rows became narrower,
  and the jog of the short-lag column landed its Metal3 on the riser of the outer long-lag
  column. ``signoff extract signoff/qvco_core.toml`` reported 23 nets
  against 25, the emitter nodes e34 and e56 as one net in each core. Each group is now placed
  so that it reaches past the emitter riser of its last column, and every riser lands straight
  on its own group's bar.

Gate risers short of the gate bar
  The first drawing of the revised rows stopped each gate riser's Metal1 at 0.4 um into the
  device, which reaches the gate bar only for short fingers. ``signoff extract
  signoff/qvco_core.toml`` reported both halves of the cross-coupled fixed tail (l = 0.5 um)
  with a floating gate and vb_tail short of two gates. The Metal1 now runs to the first
  finger's contact.

DRC errors of the revised core
  Sal.b between the short-lag and long-lag rppd, drawn 0.4 um apart: the long-lag one moved
  0.15 um. V2.a, V2.b and M3.b where an emitter jog landed within 0.3 um of its own riser:
  a jog now lands at least 1 um away. V2.c1 at jogs toward the coil edge, whose Metal2 was
  drawn from the riser's outer edge to the landing's outer edge and so missed the vias at both
  ends when the jog ran leftward: the Metal2 now spans both ends with 0.41 um to spare. Each was
  found by ``signoff run signoff/qvco_core.toml --only drc``, the last one on a trial drawing
  with wider fingers.

Coupling between the lag lines
  The first lag routing ran all four lines of a half side by side on Metal2, 0.24 um apart.
  The extraction gave 3.3 fF between b9 and b5 and between b10 and b6 (lines of different
  cores and phases), 4.4 fF between the short and long lines of one network, and 6.8 fF on b3
  against 10.8 fF on b9. The crossed lines then moved to Metal4 on tracks of their own, which
  removed the coupling between cores but left 1.6 fF between b11 and b12 (their tracks faced
  each other across the axis) against 0.5 fF between b5 and b6. A vss line on Metal4 along the
  axis halved that, but added 2.6 fF to vss on b11 and b12 and was dropped. The crossed lines
  now run on Metal4 straight above the straight lines' Metal2, and the node vias moved from
  0.27 um to 0.7 um beside the resistors' centres, which cut b11 to b12 from 1.23 to 0.69 fF.

Emitter riser moved off the collector stack
  To cut the tank nodes' capacitance to the emitter nodes, a trial moved each emitter riser to
  1.2 um from its column on a Metal2 tab. ``signoff extract`` gave the same 12.7 fF on ip and
  0.1 fF more from ip to ei, so the riser stayed at 0.65 um.

Planted fault read as an error
  With the 20 um varactors, the fault's shift of 1 um left a varactor that the extraction
  wrote with a missing node, and ``signoff run signoff/qvco_core.toml -j 2`` ended with
  faults failed, because LVS stopped with an error ("X68 (sg13_lv_nmos) needs 4 nodes") in
  place of a mismatch. Shifts of 1.5 and 2 um short vtune to vss through the substrate. The
  shift is now 0.8 um, which floats the gates of the n-side varactors and fails LVS with the
  tank nodes in and qn each short of a varactor gate.

Tune row missed with the first sizes
  The tune bench on the extracted core with the first sizes (``signoff sim signoff/foyra.toml
  tune --corner slow --at temp=0,85 -j 2``) gave f_high_ghz 41.17 and 40.89 GHz, so
  tune_high missed at slow, 85 C, while the core bench still met core_tune_high with
  41.36 GHz. The cause is the wiring of 12.7 fF on each tank node, which the schematic's
  sizes did not yet allow for. The tank was resized (tank MIM 2.9 um, varactors 20 um), and
  tune_high now reads 42.35 GHz at slow, 85 C.

First core
  The first core (one coupling pair a core, lag MIMs) met these, which the present script
  still avoids. The first floorplan put the trunks on TopMetal2 and gave 12.8 to 13.3 fF a
  tank node; the trunks moved onto TopMetal1 over the collector bars. Gate contacts at the
  ends of the poly bars failed Cnt.d and Cnt.g until the bar reached 0.15 um past the outer
  fingers. A Metal5 tab that reached across all the straps joined every bias net in LVS, and
  a ring-tie stack whose Metal2 touched the crossed lag lines put two coupling bases on vss.

Trim span and lead settling on the extracted core (open)
  The trim bench through ``signoff/foyra.toml`` at slow, 85 C (``signoff sim
  signoff/foyra.toml trim --corner slow --at temp=85 -j 1``, extracted core) gave no figure,
  because the lead still moved by 0.07 to 0.14 deg between the last two 0.6 ns windows, against
  the bench's 0.05 deg. Read by hand from the same run's waveforms, the lead at code 0 is 85.4,
  85.4 and 86.1 deg at vtune 0, 0.6 and 1.2 V, and at code 31 96.6, 96.6 and 96.1 deg. On the
  schematic the span was 6.51 deg of each sign at this point, so the drawn core lost about
  2.2 deg on the low side and moved the centre up by about 1 deg, close to what the longer
  lags of the Q core's crossed lines predict (Lag networks). The skew bench at slow did not
  settle either (lead moving 0.10 to 0.15 deg between its last two 1 ns windows in each of the
  15 samples that had run when the run was stopped).
  Both are open. The crossed lines' extra capacitance must be matched on the I core's lines,
  and the lags and the DAC's span sized again on the extracted core.

Swing on the extracted core (open)
  The swing bench at slow, 85 C on the extracted core (``signoff sim signoff/foyra.toml swing
  --corner slow --at temp=85 -j 1``) gave 398.6 mV against the row's 400 mV; the schematic of
  the previous sizes gave 438.8 mV there. The wiring lowers the frequency, and the coil's
  series loss makes the tank's parallel resistance fall with it.
