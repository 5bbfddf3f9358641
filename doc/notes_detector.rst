Quadrature-error detector and comparator
========================================

The detector (``qed``) turns the phase error between I and Q into a DC voltage, and the
comparator (``strongarm``) reads its sign once a clock cycle for the successive-approximation
search. All figures below come from the schematic and name the run that made them. The
detector's gain and offset rows are not met (see `Open problems`_).

Detector
--------

``qed`` holds two ``gilbert`` cells. Cell A takes I on its LO port and Q on its RF port, and
cell B the reverse, as the Foyra architecture (Blocks) asks. Their output currents are summed
in two shared rppd loads of 1.5 kohm, so the port delay of the two cells cancels at exact
quadrature. A load-node capacitor and an RC low-pass into the comparator's input gates make
the two poles that keep the 80 GHz ripple under 0.4 mV.

Each ``gilbert`` cell has a pseudo-differential RF pair (sources at vss) under an NMOS
switching quad. Both ports are AC-coupled through 96 fF cap_cmim and biased through 10 kohm
rppd resistors. The RF pair is biased from vb through a replica at the same current density
(100 uA into 1.25 um, so 400 uA a side at rest). Cross-coupled 2 fF capacitors from each RF
gate to the opposite drain cancel the feedforward through the pair's gate-drain overlap. The
quad's gates sit 20 mV under vdd.

A PMOS bleed pair in ``qed``, mirrored from vb_qed, carries about 540 uA of the 800 uA on each
load node, so the load drop stays near 0.45 V while the load resistor sets the gain.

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

Design choices
~~~~~~~~~~~~~~

The three-level stack of the plan (tail, RF pair, quad) has no room at the slow corner. With
the quad's gates at vdd, the quad's source sits one Vgs (about 0.75 V at the slow corner) under
vdd, which leaves about 0.4 V for a tail and an RF pair whose Vdsat are each near 0.2 V and
0.27 V. The tail was therefore removed and the RF pair itself became the mirrored tail. The
quad's gate bias at vdd minus 20 mV is the highest that a passive bias allows.

At 40 GHz the sg13_lv devices run near their transit frequency once overlap capacitance is
counted, so the RF current reaches the quad late. The port delay found by sweeping the I-Q
phase on one cell is 60 to 70 deg at tt (about 90 deg before the neutralising capacitors). The
sum of the two cells scales with the cosine of that delay, which is the main reason for the
low gain.

Results
~~~~~~~

Runs of ``signoff sim signoff/foyra.toml detector -j 2 --corner tt,slow,fast`` (the row's
temperatures, 0 and 85 C), with a 400 mV peak differential drive per phase from a Q = 12 tank
model and 30 fF per side.

.. list-table:: Detector, schematic
   :header-rows: 1

   * - Corner, temperature
     - gain_mv_per_deg
     - margin_mv
     - ripple_mv
     - out_cm_v
     - cin_ff
   * - tt, 0 C
     - 2.46
     - 136
     - 0.032
     - 0.76
     - 23.4
   * - tt, 85 C
     - 1.71
     - 133
     - 0.024
     - 0.77
     - 23.1
   * - slow, 0 C
     - 2.43
     - 71
     - 0.025
     - 0.76
     - 23.3
   * - slow, 85 C
     - 1.70
     - 67
     - 0.019
     - 0.78
     - 23.0
   * - fast, 0 C
     - 2.10
     - 120
     - 0.038
     - 0.77
     - 23.6
   * - fast, 85 C
     - 1.43
     - 62
     - 0.029
     - 0.78
     - 23.3

The specification's detector gain (at least 8 mV/deg) is missed at every corner. The headroom
margin (at least 50 mV), the ripple (under 0.4 mV) and the input capacitance (15 to 25 fF a
side for the tank) are met. Ten fixed-seed mismatch samples at tt (``--samples 10``) give a
detector offset of 6.1 deg sigma at exact quadrature (about 13 mV at the output), against the
0.12 to 0.15 deg of the residual error budget. The same samples move the phase at the tank
nodes by up to 0.8 deg, because the detector's input admittance differs between the I and Q
ports.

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
phase, amplitude and the input current's fundamental with ``model/phase.py``.

``benches/strongarm.sp`` clocks the comparator at 250 MHz through 50 ohm, 50 ps edges and the
kit's sg13g2_buf_2, loads q and qb with sg13g2_buf_1, and steps the input difference through
2 kohm just after each rising edge.

Open problems
-------------

The detector misses its gain row by a factor of 3.5 to 5.5 and its offset budget by a factor
near 40. The offset is dominated by the quad's pair offsets, which act on the full DC current
of the quad while the useful 40 GHz product is small. Neither can be fixed by sizing inside
the present topology, because a larger quad loads the tank beyond its 25 fF and slows the
cell further. Options that need a decision above this block are an offset cancellation of the
detector and comparator (for example, swapping the I and Q inputs on alternate comparisons),
or a different detection principle.

Failures met
------------

Each entry gives the cause and the fix, with the run that showed it.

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
