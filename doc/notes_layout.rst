Drawn quadrature VCO core
=========================

``qvco_core`` is the macro's drawn block. ``layout/qvco_core.py`` draws it with klayout.db
from the kit's PCells (``nmos``, ``rppd``, ``cmim`` and ``ptap1`` of the SG13_dev library) and
the kit's own ``npn13G2`` cell from ``sg13g2_pr.gds``. ``make layout`` writes
``build/layout/qvco_core.gds`` and the picture ``doc/qvco_core_layout.png`` (made by
``layout/render.py``). The I core is drawn once as the cell ``qvco_half`` and the Q core is
placed as its mirror image about the block's centre line. The configuration
``signoff/qvco_core.toml`` judges DRC, LVS, the extraction and the core bench on it.

.. image:: qvco_core_layout.png

Floorplan
---------

The block is 70.4 um by 41.0 um (2886 um\ :sup:`2`). Within each core, y = 0 is the
differential axis: the p tank node and its devices lie above it, the n node and its devices
below, each the mirror image of the other. From the coil edge inward a core contains:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Region
     - Contents
   * - Tank column
     - One varactor above the p trunk and one below the n trunk, gates toward the trunks; the
       fixed MIM (3.2 um by 3.2 um) on the axis between them, top plate to the p trunk on
       TopMetal1, bottom plate to the n trunk on Metal5
   * - Cross-coupled pair
     - Two columns of npn13G2 cells. Each column holds one cell of each transistor, the upper
       one (collector p) and the lower one (collector n), base bars toward the axis. The
       second column is the first mirrored in x.
   * - Coupling pair
     - One column, upper cell collector p, lower cell collector n, bases out to the gap on
       Metal2
   * - Lag networks
     - At each trunk end the rppd that the trunk drives, and beyond it the lag MIM of the node
       it feeds. The node leaves for the other core's coupling base.
   * - Tail rows
     - Above and below the core: tail, follower, coupling tail, coupling follower and a
       substrate tie
   * - Bias bundles
     - Metal4 lines along the top and bottom edges, joined by Metal5 straps in the gap
       between the cores

Each kit npn13G2 cell is one emitter (nx = 1), so the cross-coupled devices (nx = 2) are two
cells in parallel, one in each column. Neighbouring cells sit 5.8 um apart, where their
substrate rings coincide. The rings are contacted along their edges next to the axis and tied
to vss at the lag MIMs' bottom plates. Every tail and follower is drawn as two halves of the
schematic's width, one in the upper row and one in the lower, so that the emitter nodes are
fed symmetrically. LVS merges the parallel halves and fingers, but the extracted netlist
keeps every finger as its own device: 128 MOS devices against the schematic's 12.

.. list-table:: Ports (labels in the top cell)
   :header-rows: 1
   :widths: 22 18 60

   * - Port
     - Layer
     - Place
   * - ip, in
     - TopMetal1
     - Trunk ends at the left edge, y = 4.73 um and -4.73 um, for the I coil
   * - qp, qn
     - TopMetal1
     - Trunk ends at the right edge, same heights, for the Q coil
   * - vss, vdd, en_b, vb_tail, vtune
     - Metal4
     - Upper bundle, left edge
   * - vb_ci, vb_cq
     - Metal4
     - Upper bundle, left and right edge; the line is cut at the centre line

The port order is the schematic's. ``vb_ci`` and ``vb_cq`` keep the present schematic's names
until the revised core renames them.

Tank nodes and matching
-----------------------

Each tank node runs on a TopMetal1 trunk (1.64 um, the layer's least width) straight over the
collector bars of its cells. The collectors go up to it through a via stack on the collector
bar itself, whose Metal1 to Metal4 pads are 0.2 um by 0.8 um so that they clear the
emitter's Metal2 by 0.245 um. The cross-coupled bases go out to one side of their column on
Metal1 and cross the axis on Metal4 to the other half's collector stack. The varactor gates
meet the trunk through a stack at the middle of their poly bar. The emitters leave on one
Metal3 riser a column, through both cells, to the tail rows above and below. A cell carries up
to about 0.8 mA while it is switched on, so the risers are 0.62 um wide, the tail rows' Metal2
bars 0.8 um, and every collector, emitter and supply connection has two vias a level.

The lag network of each coupling base is an rppd at the driving trunk's end and the lag MIM
beyond it, so that the line to the other core carries the base node and not the tank. The Q
core's nodes reach the I core's bases on straight Metal2 lines. The -I drive needs the I core's
p node to reach the Q core's n base and the reverse, so those two lines cross in the gap
(Metal3 verticals, Metal2 horizontals) and are about 6 um longer. All four networks use the
same devices in mirrored places.

Extraction
----------

``signoff extract signoff/qvco_core.toml`` matches the layout in about 3 s and writes
``build/extracted/qvco_core.spice``. The extraction is capacitance only, as the kit's Magic
deck gives it. The whole cell holds 302.5 fF of wiring capacitance (figure
``qvco_core.wiring_fF`` of ``signoff run signoff/qvco_core.toml``).
Per node, summed from that netlist:

.. list-table:: Wiring capacitance per node (fF, extracted)
   :header-rows: 1
   :widths: 16 14 70

   * - Node
     - Total
     - Largest parts
   * - ip, qp
     - 11.29
     - vss 6.34, emitter node 1.83, other tank node 1.34, vtune 0.88, coupling emitter 0.56
   * - in, qn
     - 11.68
     - vss 6.95, emitter node 1.56, other tank node 1.34, vtune 0.90, coupling emitter 0.58
   * - bip, bin
     - 4.25, 4.18
     - vss 2.59 and 2.64, the other lag nodes 0.3 to 0.6
   * - bqp, bqn
     - 4.97, 4.76
     - vss 2.86 and 2.80, each other 0.69, the I core's lag nodes 0.3 to 0.6
   * - ei, eq
     - 27.6
     - vdd 11.6, vss 10.0 (mostly the tail and follower drains)
   * - eci, ecq
     - 12.6
     - vss 5.1, vdd 4.7

The I and Q tank nodes carry equal capacitance, to 0.001 fF, because the cores are mirror
images. The n node carries 0.4 fF more than the p node, mostly the fixed MIM's bottom plate. The
capacitance between ip and in counts twice in the differential mode, so each tank sees about
13.5 fF of wiring in effect. Magic also counts the fringe of the fixed MIM's top plate to its
bottom plate (65.9 aF/um of the top plate's edge) as wiring between ip and in, although the
kit's MIM model holds its own fringe. That is about 0.66 fF of the 1.34 fF.

The Q core's lag nodes carry 0.5 to 0.7 fF more than the I core's because of the longer
crossed lines, and bqp to bqn 0.69 fF against 0.31 fF between bip and bin. With about 12 to
15 fF on each coupling base (device, MIM and wiring), this makes the Q core's lag about 2 deg
longer than the I core's, which raises the lead of I by about 1 deg before trim. This is an
estimate, not a run, and the quadrature rows of the macro will measure it once the macro
simulates the extracted core.

Tank capacitance and frequency
------------------------------

The core bench (``benches/core.sp``: the core with its coils, the detector chain and 30 fF a
side, vtune 1.2 V, trim code 10000) gives f_high_ghz. The schematic rows were run with
``signoff sim signoff/qvco_core.toml core -j 2 --schematic``, the extracted rows with the same
command without ``--schematic`` (and by the spec check of ``signoff run``), at each corner
and at 0 and 85 C, no mismatch.

.. list-table:: core.f_high_ghz (GHz, at 0 C and 85 C)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - tt
     - slow
     - fast
   * - Schematic with its former wire-load estimates (3 fF a tank node)
     - 44.95, 44.56
     - 44.27, 43.89
     - 45.37, 44.82
   * - Schematic without wire loads (as committed)
     - 45.45, 45.05
     - 44.75, 44.36
     - 45.87, 45.31
   * - Extracted core
     - 43.22, 42.83
     - 42.47, 42.12
     - 43.69, 43.15

The wiring lowers the frequency by 2.16 to 2.28 GHz, about 5%, against the 1.1% that the
schematic's estimates allowed for. The 3 fF estimates moved it by 0.49 GHz, about 0.16 GHz a
femtofarad, so the extraction behaves like 13 to 14 fF on each tank node, as the table above
says. The row core_tune_high (at least 41 GHz) holds with 1.12 GHz to spare at slow, 85 C.
The same shift will lower the tune bench's f_low_ghz and f_mid_ghz by about the same
fraction once the macro simulates the extracted core. For comparison, the dissertation on a
CMOS rotational-spectroscopy receiver and a 300 GHz QPSK transmitter (section 3.7.3) lost
about 8% of its oscillator frequency to under-estimated varactor and interconnect
capacitance.

The revised core adds a coupling column and a second lag network at each trunk end. With the
figures above, each added collector stack and 5.8 um of trunk costs about 0.5 to 1 fF a tank
node, or 0.1 to 0.15 GHz.

Checks
------

``signoff run signoff/qvco_core.toml -j 2`` on the present layout ended SIGNOFF PASS in
5.7 minutes:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Check
     - Result
   * - lock
     - the locked limits file is an equal copy, and the configuration includes it
   * - drc
     - zero errors in the kit's KLayout deck and its maximal rules, 24 s (density and antenna
       rules are not run on a block)
   * - lvs
     - 30 devices and 11 ports match
   * - pex
     - 302.5 fF of wiring, capacitance only
   * - spec
     - core_tune_high met, worst 42.12 GHz at slow, 85 C, on the extracted core, 333 s
   * - faults
     - varactor_off_axis caught by lvs, 10 s

The two earlier versions of the same floorplan passed the same run. The core bench takes
about 2 minutes a run on the extracted core and 1 minute on the schematic, so about 4 and
2 minutes a corner. The difference is the extracted netlist's finger-by-finger MOS devices,
which every macro bench will also carry once it simulates the extracted core.

The planted fault ``tests/faults/varactor_off_axis.patch`` places the n-side varactor 1 um
further from the axis than the mirror image of the p-side one. Its gate fingers then miss
their contact bar, the gate floats, and LVS reports the n tank nodes without their varactor
gates. ``signoff run signoff/qvco_core.toml --only faults`` catches it in 10 to 15 s.

Changing the core
-----------------

The npn13G2 columns come from the table ``COLUMNS`` (role, x, side of the emitter riser), the
tail rows from ``TAILS``, the bias lines from ``BUNDLE`` and ``STRAPS``. A split device is
more columns or more rows, and a second coupling pair is one more ``coupling`` column with
one more lag network at each trunk end. Gate lines that change names or feed the two cores
crosswise (vb_up, vb_dn) change only ``BUNDLE``, ``STRAPS`` and the labels in ``main``.

Tool traps
----------

- Unless KLAYOUT_PATH holds the kit's klayout folder, klayout loads no SG13_dev library, and
  ``Layout.create_cell(name, "SG13_dev", parameters)`` returns None with no error. The script
  stops with a message in that case. ``make layout`` sets the variable from PDK_ROOT.
- The nmos PCell leaves every gate finger on its own, uncontacted, and its source and drain
  strips are 0.16 um wide Metal1. The script draws a poly bar across the finger ends, and
  widens the strips to 0.21 um under each Via1. The poly bar must reach 0.15 um past the
  outer fingers, or the end contacts fail Cnt.d and Cnt.g.
- The cmim PCell's TopMetal1 plate is narrower than TopMetal1's least width (2.52 um on the
  3.2 um MIM), and 0.03 um wider than the MIM on the 1.2 um one. A tab that covers only part
  of the plate fails TM1.a, so the lag MIM's tab covers all of it. Its Metal5 plate reaches
  0.6 um past the MIM, and a TopVia1 may not land on it, so the top plate leaves through a
  TopMetal1 tab to a TopVia1 beyond the Metal5 plate. TopMetal1's spacing of 1.64 um between
  that tab and the trunk decides where the lag MIM can go.
- The rppd PCell's SalBlock and EXTBlock reach 0.2 um past its poly. EXTB.c wants 0.31 um
  from EXTBlock to any pSD, the npn13G2's substrate ring included.
- The kit's npn13G2 cell needs N+ Activ 1.21 um from its TRANS marker, poly 0.9 um and any
  other contact 0.27 um (npnG2.d, npnG2.d1, npnG2.e). Its collector and base bars are
  0.24 um tall Metal1, and its substrate ring has no contacts: Magic leaves an uncontacted
  ring as a floating net.
- Magic counts the fringe of a MIM's top plate to its own bottom plate as wiring capacitance,
  which the kit's MIM model already holds (about 0.66 fF on the 3.2 um MIM).
- The GDS is written without PCell context (``write_context_info = False``), so that every
  reader sees plain cells.
- Magic leaves a small floating node in each rppd's body, which signoff ties to ground through
  1e15 ohm (``Rfloat``).

Failures and fixes
------------------

Tank capacitance of the first floorplan
  The first drawing put the tank trunks on TopMetal2 above the npn cells (y = 6.4 um), the
  MIM and varactors in two columns and the lag resistors 8 um beyond the coupling pair.
  ``signoff extract`` gave 12.8 to 13.3 fF on each tank node, and the core bench on the
  extracted core (``signoff sim signoff/qvco_core.toml core --corner tt``) gave 43.08 and
  42.70 GHz at 0 and 85 C. The trunks were moved onto TopMetal1 straight over the collector
  bars, which dropped every TopMetal2 pad and the collectors' Metal1 extensions and shortened
  the cross-coupled lines. The MIM was put between the varactors in one column, the resistors
  at the trunk ends, and the varactors' gate metal 0.4 um further from their vtune strips. A
  version with the bias straps inside the core columns coupled 0.66 fF of vdd onto ip, so the
  straps stayed in the gap. The tank nodes fell to 11.1 and 11.6 fF, and the crossed lag lines
  were separated to cut bqp to bqn from 1.02 to 0.69 fF. Widening the emitter risers for their
  current later added 0.2 fF on the p nodes.

DRC errors of the first drawings
  Gate contacts at the ends of the poly bars (Cnt.d, Cnt.g): the bar now reaches 0.15 um past
  the outer fingers. TM1.a on the lag MIM's tab: the tab covers the whole plate. EXTB.c
  between the rppd and the coupling column's ring: the resistor moved 0.1 um. M2.b, M4.a and
  TM1.b at crossings and corners of the lag lines and the cross-coupled lines: the lines were
  spaced or squared off. Each was found by ``signoff run signoff/qvco_core.toml --only drc``.

Shorts found by LVS
  A Metal5 tab from the lag MIMs to the vss strap first reached across all the straps and
  joined every bias net (``signoff extract``: vdd shorted to vss, vtune, en_b and the gate
  lines); it now stops at the nearer vss strap. The via stack that ties the substrate rings to
  vss first sat at the rings' height, where its Metal2 pad touched the crossed lag lines of the
  Q core, and LVS reported two coupling bases on vss; the stack now sits on the axis.
