Quadrature-error detector and comparator
========================================

The detector (``qed``) turns the phase error between I and Q into a DC voltage, and the
comparator (``strongarm``) reads its sign once a clock cycle for the successive-approximation
search. All figures below come from the schematic and name the run that made them. The
detector's gain and offset rows are not met (see `Attempts at the gain row`_ and
`Open problems`_).

Detector
--------

``qed`` holds two ``gilbert`` cells. Cell A takes I on its LO port and Q on its RF port, and
cell B the reverse, as the Foyra architecture (Blocks) asks. Their output currents are summed
in two shared rppd loads of 2.2 kohm, so the port delay of the two cells cancels at exact
quadrature. The load node and an RC low-pass into the comparator's input gates make the two
poles that keep the 80 GHz ripple under 0.4 mV.

Each ``gilbert`` cell has a pseudo-differential RF pair (sources at vss) under an NMOS
switching quad. Both ports are AC-coupled through 96 fF cap_cmim and biased through 10 kohm
rppd resistors. The RF pair is biased from vb through a replica at the same current density
(100 uA into 1.4 um, so 285 uA a side at rest in 4 um). Cross-coupled 16 fF capacitors from
each RF gate to the opposite RF drain inject a current that leads the pair's own current by
90 deg, which brings the RF current into the quad nearly in phase with the LO switching. The
quad's gates sit 5 mV under vdd.

A PMOS bleed pair in ``qed`` (l = 0.5 um), mirrored from vb_qed, carries 390 uA of the about
570 uA on each load node, so the load drop stays near 0.4 V while the load resistor sets the
gain.

.. list-table:: Ports of ``qed``
   :header-rows: 1

   * - Port
     - Use
   * - vdd, vss
     - supply, 1.14 to 1.26 V
   * - ip, in, qp, qn
     - tank nodes of the quadrature VCO
   * - outp, outn
     - filtered output to the comparator, v(outp) - v(outn) rises when I leads Q by more
       than 90 deg
   * - vb_qed
     - gate of the 5 um / 0.26 um master carrying 100 uA

.. list-table:: Main sizes (sg13_lv, l = 0.13 um unless given)
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - RF pair xmr1, xmr2
     - 4 um, 2 fingers, 285 uA
     - most RF current per fF of tank load
   * - quad xms1 to xms4
     - 3 um, 2 fingers, source in the middle
     - gate load on the tank, small junction on the quad's source node
   * - cross-coupled xcnp, xcnn
     - cap_cmim 3.2 um x 3.2 um, about 16 fF
     - port delay 5 to 19 deg over the corners
   * - loads xrlp, xrln
     - rppd 6 um x 49.9 um, 2.2 kohm
     - gain, against the settling at the comparator input
   * - bleed xmbp, xmbm
     - 163.2 um / 0.5 um, 390 uA
     - about 60 mV of headroom on the bleed at slow, 85 C and on the quads at fast, 85 C

Design choices
~~~~~~~~~~~~~~

The three-level stack of the plan (tail, RF pair, quad) has no room at the slow corner. With
the quad's gates at vdd, the quad's source sits one Vgs (about 0.75 V at the slow corner) under
vdd, which leaves about 0.4 V for a tail and an RF pair whose Vdsat are each near 0.2 V and
0.27 V. The tail was therefore removed and the RF pair itself became the mirrored tail. The
quad's gates are biased as close to vdd as a passive bias allows.

At 40 GHz the sg13_lv devices run near their transit frequency once overlap capacitance is
counted. The RF drain current itself is nearly in phase with the RF gate, but the quad's source
node (its own gate-source capacitance and the junctions against 1/gm of the quad) delays the
current by about 60 deg on its way into the quad. Summing the two cells then scales the gain by
the cosine of that delay. The cross-coupled capacitors were sized up from the 2 fF that only
cancels the gate-drain overlap until the delay was near zero, and the RF pair and quad were
narrowed to give back the tank load that they add.

The DC current of the cells rises by about 50 uA on each load node under the 400 mV drive,
because the pseudo-differential pair rectifies part of it. The output common mode under drive
is therefore about 0.11 V lower than at the operating point that margin_mv reads, and at the
fast corner and 85 C the quads run near the edge of triode during the LO peaks. This sets the
detector's lowest gain.

Results
~~~~~~~

Runs of ``signoff sim signoff/foyra.toml detector -j 2 --corner tt,slow,fast --at temp=0,85``
with a 400 mV peak differential drive per phase from a Q = 12 tank model and 30 fF per side.
tau is an exponential fitted to the output's approach in the 92 deg run, a measure of the
settling at the comparator input.

.. list-table:: Detector, schematic
   :header-rows: 1

   * - Corner, temperature
     - gain_mv_per_deg
     - margin_mv
     - ripple_mv
     - out_cm_v
     - cin_ff
     - tau (ns)
   * - tt, 0 C
     - 5.45
     - 139
     - 0.075
     - 0.75
     - 24.5
     - 1.06
   * - tt, 85 C
     - 4.33
     - 119
     - 0.060
     - 0.77
     - 24.3
     - 0.99
   * - slow, 0 C
     - 6.82
     - 89
     - 0.068
     - 0.76
     - 24.6
     - 1.36
   * - slow, 85 C
     - 5.53
     - 63
     - 0.053
     - 0.78
     - 24.4
     - 1.28
   * - fast, 0 C
     - 3.72
     - 124
     - 0.079
     - 0.76
     - 24.4
     - 0.75
   * - fast, 85 C
     - 2.89
     - 61
     - 0.063
     - 0.78
     - 24.2
     - 0.72

The specification's detector gain (at least 8 mV/deg) is missed at every corner. The headroom
margin (at least 50 mV), the ripple (under 0.4 mV) and the input capacitance (at most about
25 fF a side for the tank) are met. The settling time constant is within 0.15 ns of the
previous design (0.74 to 1.23 ns). The detector draws 1.7 to 2.0 mA (hand runs at tt, 27 C and
fast, 85 C).

Ten fixed-seed mismatch samples at tt, 27 C (``--corner tt --samples 10``) give a detector
offset of 3.0 deg sigma at exact quadrature (-4.0 to 5.5 deg, about 14 mV sigma at the
output), against the 0.12 to 0.15 deg of the residual error budget. The same samples spread
the gain from 3.6 to 5.3 mV/deg and the output common mode from 0.66 to 0.78 V, because the
mismatch between the bleed and the cells' current appears across 2.2 kohm. They also move the
phase at the tank nodes by up to 0.57 deg (0.8 deg in the first cut), because the detector's
input admittance differs between the I and Q ports.

Attempts at the gain row
------------------------

The first cut had a 1.5 kohm load, 400 uA a side in 5 um RF pairs, 4 um quads, 2 fF
cross-coupled capacitors and 540 uA of bleed at l = 0.7 um. It lost most of its gain to the
port delay (cos(delta) of 0.35 to 0.5). Ten mismatch samples at tt gave 6.1 deg sigma of
offset (about 13 mV).

.. list-table:: First cut, detector bench, schematic
   :header-rows: 1

   * - Corner
     - gain_mv_per_deg, 0 C / 85 C
     - margin_mv, 0 C / 85 C
     - cin_ff, 0 C
   * - tt
     - 2.46 / 1.71
     - 136 / 133
     - 23.4
   * - slow
     - 2.43 / 1.70
     - 71 / 67
     - 23.3
   * - fast
     - 2.10 / 1.43
     - 120 / 62
     - 23.6

Two further attempts are recorded here. Each was run with the detector bench on copies of
``gilbert`` and ``qed``, at the three corners and at 0 and 85 C, without mismatch. Single-cell
figures come from hand runs of ``qed`` driven by 400 mV sources through 20 ohm at tt, 27 C,
with the cell's DC output current read at 0 and 90 deg. They give the cell's conversion
amplitude A and port delay delta, so that the detector's slope in current is 2 A cos(delta).

.. list-table:: Single-cell figures, hand runs at tt, 27 C
   :header-rows: 1

   * - Cell
     - A (uA)
     - delta (deg)
     - A cos(delta) (uA)
     - cin (fF)
   * - first cut
     - 150
     - 69
     - 53
     - 23.2
   * - 2 fF raised to about 25 fF, nothing else changed
     - 118
     - 6
     - 118
     - 30.5
   * - attempt 3 (committed)
     - 92
     - 11
     - 90
     - 24.3

Attempt 2
~~~~~~~~~

Changes: cross-coupled capacitors raised to about 16 fF, RF pair 4 um at 285 uA and quad 3 um
(source in the middle) to hold the tank load near 25 fF, a 3.5 kohm load with 520 uA of bleed
at l = 0.5 um, and a second replica device (quad-like, gate at the quad's bias) over the RF
replica, so that the replica's drain sits at the level of the quad's source node. Without it
the replica runs at a drain voltage 0.5 V higher than the pair at the slow corner, and the
cells' current moved the output common mode by about 0.1 V between corners at 3.5 kohm.

Why: the port delay was the largest loss, and the load was the only other factor with room, as
the quad had 0.3 V of spare Vds at the slow corner.

.. list-table:: Attempt 2, detector bench, schematic
   :header-rows: 1

   * - Corner, temperature
     - gain_mv_per_deg
     - margin_mv (with the new replica device)
   * - tt, 0 C / 85 C
     - 6.40 / 5.19
     - 118 / 52
   * - slow, 0 C / 85 C
     - 7.73 / 6.20
     - 67 / 62
   * - fast, 0 C / 85 C
     - 4.81 / 3.93
     - -36 / -100

The gain rose by a factor of 2.3 to 3.6 over the first cut, and the settling time constant at
the slow corner, 0 C, was 1.55 ns. But the new replica device runs in triode at the fast
corner: its drain (the RF replica's Vgs, 0.71 V at 85 C) sits only 0.18 V over its source,
which follows the quad's source node (0.53 V). Its Vds minus Vdsat equals its threshold minus
(lo_b - rf_b), so it needs a threshold above 0.55 V there, and no sizing of this device can
fix it. A resistor in place of the device (2 kohm and 3 kohm between the replica's gate and
drain) widened the output common-mode spread to 50 and 90 mV. Attempt 2 was not committed.

Attempt 3
~~~~~~~~~

Changes from attempt 2: the plain diode replica returns, the load drops to 2.2 kohm, the bleed
to 390 uA, and its output capacitor to 2 um x 2 um, as the bleed's own drain capacitance now
makes most of the first pole. At 285 uA in 4 um the pair runs at a lower density than in the
first cut, so the replica's drain-voltage error matters less and the output common mode spreads
by only about 40 mV between corners at the operating point.

Why: keep the port-delay gain of attempt 2 with every device in saturation, and hold the
settling at the comparator input. A 3.5 kohm load with its bleed at l = 0.7 um, as in the first
cut, had a time constant of 1.97 ns at the slow corner, 0 C, against 1.23 ns for the first cut
and 1.55 ns for attempt 2. The 5 ns runs of the bench read the output while it is still
settling, so a slower load also lowers the reported gain.

Results: the `Results`_ table above (2.89 to 6.82 mV/deg, margin at least 61 mV, at most
24.6 fF). The gain is above the first cut's at all six corners and temperatures by a factor of
1.8 to 3.3, so attempt 3 replaced the cells.

Reach of the row
~~~~~~~~~~~~~~~~

The row needs 8 mV/deg at the fast corner, 85 C, where attempt 3 gives 2.89, a factor of 2.8.
The port delay is now 5 to 19 deg, so cos(delta) leaves at most 5%. What is left is bounded as
follows (hand runs of single cells and detector bench runs of variants, without mismatch):

- Tank load. At 25 fF and within the slow corner's headroom, the cell's output current at
  quadrature (A cos(delta)) stayed between 90 and 120 uA at tt, 27 C. Denser RF pairs (3 um at
  500 uA) reached 120 to 140 uA at 22 to 24 fF but left the RF pair in triode at the slow
  corner.
- Quad headroom at the fast corner. Under drive the output common mode falls by about 0.1 V,
  and with the quad's gates at vdd the quads reach triode on the LO peaks. A quad gate bias 100
  mV and 200 mV lower raised the fast, 85 C cell current by 23% and 39%, and 40 uA more bleed
  current raised it by 39%, but either takes the slow corner's margin under 50 mV (the RF pair
  at the slow corner, and the bleed at slow, 85 C with 31 mV). A bias tracking the corner (a
  diode-connected quad replica on a resistor, fed from vdd through a resistor or from the PMOS
  replica) could not be made to sit near vdd at the slow corner and 100 mV lower at the fast
  corner, because the supply itself moves by 0.12 V between the two.
- Load. With the replica of attempt 2, a 3.5 kohm and a 5 kohm load gave 7.4 and 8.1 mV/deg at
  the slow corner, 0 C, but 3.1 and 3.0 at the fast corner, 85 C, because the larger drop under
  drive squeezes the quads further there. The effective load is also shunted by the quads' and
  the bleed's output resistance.

With these limits the row is out of reach in this topology by a factor of 2 to 2.8 at the
fast corner and 85 C. Reaching it would need changes that go beyond sizing: a common-mode
feedback on the bleed, so that the load node holds its level under drive and over the
corners, a quad gate bias referred to the RF pair's headroom rather than to vdd, and then a
larger load, whose settling with the comparator's input gates (near 0.5 pF a side) must be
checked in the calibration bench.

Other ideas tried and dropped, with their hand runs at tt, 27 C:

- PMOS bleed into the RF drains (250 uA a side), so that the quad carries less DC: A cos(delta)
  fell from 119 to 52 uA, because the quad's source node became slower.
- Quad at l = 0.2 um for more output resistance: A cos(delta) fell from 99 to 63 uA.
- A PMOS bleed whose gates sit at the output common mode (sensed through two 25 kohm rppd): the
  load drop became the PMOS's Vsg, 0.5 to 0.6 V, which squeezes the quads at every corner.
- 500 uA a side in a 4 um RF pair: no more current than 400 uA at the same tank load (104
  against 114 uA), and less headroom at the slow corner.

Comparator
----------

``strongarm`` is a resistively loaded preamplifier, an NMOS-input StrongARM latch and a NOR
SR latch. An internal inverter drives the latch's tail, so the latch evaluates while clk is low
and precharges high while clk is high. Two small inverters turn the precharged-high latch
outputs into set and reset inputs that both sit low during the precharge, which the NOR latch
holds, as the design review (R4) requires. q is 1 when v(inp) > v(inn), and q and qb hold the
decision from the decision until the next falling edge of clk.

The input pair is NMOS because the detector's output common mode is near 0.77 V, too high for
a PMOS pair at 1.14 V. The preamplifier (gain near 8, 220 uA) keeps the latch's own offset
and kickback away from the filter.

.. list-table:: Comparator, schematic
   :header-rows: 1

   * - Run
     - decision_ns
     - wrong_decisions
     - overlap_ps
   * - tt, 27 C
     - 0.37
     - 0
     - 0
   * - slow, 0 C
     - 0.55
     - 0
     - 0
   * - slow, 85 C
     - 0.53
     - 0
     - 0
   * - fast, 85 C
     - 0.27
     - 0
     - 0
   * - fast, 0 C
     - 0.26
     - 0
     - 0

decision_ns is measured from the falling edge at the comparator's clk pin to the later of the
q and qb edges, for 1 mV inputs, so that the hold window starts with both outputs settled. The
bench also climbs a 0.25 mV staircase from -4 to +4 mV and prints the threshold as offset_mv.
Ten mismatch samples at tt give an offset sigma of 0.9 mV. The decision at the slow corner
misses the planned 0.5 ns by about 50 ps.

Testbenches
-----------

``benches/detector.sp`` drives one ``qed`` from two tank models (the ``coil`` cell, the rest of
the tank capacitance, 30 fF per side and a 40 GHz current drive). Q lags I by 88 deg in the
first transient and by 92 deg in the second, set with alterparam, so both runs see the same
mismatch sample. The comparator is its load, with clk held high. ``detector_post.py`` measures
phase, amplitude and the input current's fundamental with the measurement code in ``model/``.
margin_mv is read at the operating point, without drive, where the load node sits about 0.11 V
higher than under drive.

``benches/strongarm.sp`` clocks the comparator at 250 MHz through 50 ohm, 50 ps edges and the
kit's sg13g2_buf_2, loads q and qb with sg13g2_buf_1, and steps the input difference through
2 kohm just after each rising edge.

Open problems
-------------

The detector misses its gain row by a factor of 1.2 to 2.8 (worst at the fast corner and 85 C)
and its offset budget by a factor near 20. The offset in millivolts (about 14 mV sigma) did not
change from the first cut, so only the larger gain reduced it in degrees. A 1 mV source in
series with one gate, or a 0.1% longer load, moves the output at exact quadrature by the
following amounts (detector bench, tt, 27 C): 0.16 deg for one of the eight quad devices, 0.79
deg for one bleed device, under 0.01 deg for an RF device (its error is switched to 40 GHz) and
0.04 deg for one load. The mismatch run does not separate the sources, but with their small
area the quads are likely to make most of the 3 deg, and the bleed has the highest
sensitivity. Sizing cannot close a factor of 20 without
loading the tank beyond its 25 fF. Options that need a decision above this block are an offset
cancellation of the detector and comparator (for example, swapping the I and Q inputs on
alternate comparisons), or a different detection principle. For the gain, see `Reach of the
row`_.

Failures met
------------

Each entry gives the cause and the fix, with the run that showed it. The first eight
entries belong to the first cut.

#. First stack with a tail (detector, tt, 0 C): margin_mv = -178 and gain_mv_per_deg = -1.3.
   The tail and RF pair had no room under quad gates biased from a divider. The tail was removed and the RF pair mirrored
   through a replica.
#. First stack with a tail (detector, tt, 85 C): gain_mv_per_deg = -0.23. Each cell's port
   delay was near 90 deg, so the two cells cancelled. Neutralising capacitors, a higher current
   density and the removal of the tail brought the delay to 60 to 70 deg.
#. Series resistors on the LO gates (detector, tt): in a voltage-driven sweep they compensated
   the port delay and raised the output by 30%, but with the tank model the drive fell from 385
   to 308 mV because the resistors load the tank. They were removed.
#. Replica PMOS source (detector, slow, 85 C): margin_mv = -37, the replica's PMOS source was
   in triode. It was widened to 24 um at 0.5 um.
#. Two copies of the detector at 88 and 92 deg (detector, tt, ten samples): the copies drew
   different offsets, so their difference gave gains from -1.9 to 9.3 mV/deg. The bench now runs
   one instance twice.
#. PMOS-input StrongARM at a 0.8 V common mode (strongarm, tt): q never moved, because the
   input pair had only 0.4 V of Vsg. The latch became NMOS-input with an internal clock inverter.
#. SR latch straight on the latch outputs (strongarm, fast): decisions at 1 mV followed the
   previous state, because the SR latch's gate-drain coupling fed back into the regenerating
   nodes. Inverters were placed between the two.
#. Latch without a preamplifier (strongarm, tt, ten samples): offset sigma near 2.3 mV from
   the regenerative devices. The preamplifier reduced it to 0.9 mV.
#. Cross-coupled capacitors of about 25 fF on the first cut's devices (detector, tt, 0 C):
   gain_mv_per_deg = 4.40, but cin_ff = 30.6 and the drive fell from 400 to 353 mV. The RF pair
   and quad were narrowed to bring the tank load back under 25 fF.
#. RF pair at 500 uA in 3 um (detector, slow, 0 C): margin_mv = -46, the replica's gate sat at
   0.96 V and the pair was in triode at a drain of 0.28 V. The pair went back to 285 uA in 4 um.
#. 3.5 kohm load with a fixed 560 uA bleed and the diode replica (detector, slow and fast,
   85 C): margin_mv = 25 (bleed, slow) and 34 (quad, fast), because the cells' current moved
   the output common mode by about 0.1 V between corners. Attempt 2 added a cascoded replica,
   attempt 3 lowered the load to 2.2 kohm.
#. Cascoded replica device (detector, fast, 85 C): its Vds minus Vdsat was -100 mV once the
   margin check read it. Attempt 3 returned to the diode replica.
#. Rounded bleed widths (detector, slow, 85 C): margin_mv = 45 with 168 um in 24 fingers
   against a 42 um master in 6 fingers, where the sizing run had 169 um and 42.1 um in 8. The
   bleed went to 163.2 um, which balances slow, 85 C (63 mV) against fast, 85 C (61 mV).
