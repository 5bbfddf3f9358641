Quadrature-error detector, offset store and comparator
======================================================

The detector (``qed``) turns the phase error between I and Q into a differential DC voltage.
The offset store (``offset_store``) amplifies it, and while ``zero`` is high it holds the
detector's offset on series capacitors, which is then taken off every comparison. Three more
stages in the store, each storing its own offset, form the comparator's preamplifier, and the
latch (``strongarm``) reads the sign once a clock cycle for the successive-approximation
search. Every figure below comes from the schematic and names the run that made it.

Detector
--------

``qed`` holds two ``gilbert`` cells. Cell A takes I on its LO port and Q on its RF port, and
cell B the reverse, as in the Foyra architecture (Blocks). Their output currents are summed in
two shared rppd loads of 4.2 kohm, so the cells' port delays cancel at quadrature. A PMOS bleed
under common-mode feedback carries most of the cells' DC current, and a light RC low-pass
follows the load nodes. v(outp) - v(outn) rises when I leads Q by more than 90 deg.

.. list-table:: Ports of qed
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - ip, in, qp, qn
     - input
     - Tank nodes of the quadrature VCO, AC-coupled inside the cells
   * - outp, outn
     - output
     - Filtered detector output to the offset store, common mode 0.28 to 0.34 V under vdd
   * - vb_qed
     - input
     - Gate line of the 5 um / 0.26 um master carrying 100 uA; every current of the chain
       is derived from it
   * - zero
     - input
     - High from en low until the search starts (CMOS levels, from a kit sg13g2_buf_1)

Gilbert cell
~~~~~~~~~~~~

The RF transconductor is a tailed NMOS pair P on the RF gates, with a crossed copy X of the same
size on the same gates. Two 80 uA tails feed them: one always into P, the other through a
steering switch pair into P in normal operation and into X while zero is high. The quad's DC
current is therefore the same in both modes, and P's gate-drain overlap cancels X's in both.
A keeper of 1.5 uA on X's source holds it biased while it idles, so that X stops converting as
soon as zero falls, and a second keeper on P keeps the two pairs at equal current in zero mode.

At 40 GHz the quad's source node delays the RF current by 60 to 85 deg at the slow corner, and
the summed output keeps only the cosine of that delay. Crossed MOS varactors from each RF gate
to the opposite quad source node inject a current that leads by 90 deg and bring the
conversion back to within a few degrees of zero delay at every corner. They are switched:
while zero is high their source and drain are pulled to vdd and they turn off, because no tail
steering reaches a capacitive path. Straight copies, always off, cancel the crossed ones'
off-state capacitance. Each varactor sits behind a 100 fF MIM capacitor that separates its DC
bias from the quad node.

When zero falls, the crossed varactors' nodes drop by vdd and would push about 110 fF x 1.14 V
into each quad source node, a common-mode kick that took the load nodes 0.14 V down. A
matching MIM capacitor on each quad node, driven from zero's complement through the same
3.2 kohm, pushes the charge back.

The quad gates sit 22 mV under vdd and the RF gates on a replica bias, so that the RF pair's
common source lands near 0.25 V at the slow corner. The slow corner at 85 C sets the RF pair
and tail headroom, the fast corner at 85 C the quad and bleed headroom.

.. list-table:: Devices of one cell (sg13_lv)
   :header-rows: 1
   :widths: 25 30 45

   * - Device
     - Size
     - Reason
   * - RF pair P, crossed pair X
     - 2.5 um / 0.13 um, 2 fingers
     - RF gm against the tank load; equal so that their overlaps and zero-mode conversions
       cancel
   * - Tails
     - 32 um / 1.04 um, 80 uA each
     - Matching: a tail's mismatch unbalances P against X while zero is high and converts
       with the RF pair's own 60 to 70 deg of delay, which the store then keeps
   * - Keepers
     - 0.6 um / 1.04 um, 1.5 uA
     - Hold X's source while it idles
   * - Steering switches
     - 12 um / 0.13 um
     - 10 mV drop at 80 uA, in the tail's DC path only
   * - Quad
     - 3.5 um / 0.13 um, source in the middle
     - Speed of the source node against the gate load on the tank
   * - Crossed and straight varactors
     - 3 um / 0.4 um, about 20 fF on and 4 fF off
     - Neutralisation; their on-off ratio sets what is left while zero is high
   * - Varactor and kick capacitors
     - cap_cmim 8.2 um x 8.2 um, 100 fF
     - DC separation from the quad node
   * - Varactor bias
     - rppd 3.2 kohm
     - 0.3 ns change when zero falls, 1% loss of the neutralising current
   * - AC coupling, gate bias
     - cap_cmim 96 fF, rppd 10 kohm
     - As in the first cut

.. list-table:: Devices of qed outside the cells (sg13_lv)
   :header-rows: 1
   :widths: 25 30 45

   * - Device
     - Size
     - Reason
   * - Loads
     - rppd 1 um x 16 um, 4.2 kohm
     - Gain, against the settling of the load node (about 80 fF with the filter and the
       store's gates)
   * - Bleed
     - 36 um / 0.5 um, about 100 uA
     - Low saturation voltage: its headroom and the quads' add up to about 0.14 V at the
       fast corner
   * - Common-mode reference
     - follower 0.5 um / 0.13 um on the quad gate line, 20 uA, rppd divider 0.5 um x 63.5 um
       over 0.5 um x 36.5 um
     - Load nodes 0.28 to 0.34 V under vdd at every corner, independent of the
       resistors' corner (see below)
   * - Error amplifier
     - sense devices 0.5 um / 0.5 um, reference devices 1 um / 0.5 um, tail 8 um / 0.52 um,
       mirror 8 um / 0.5 um
     - Each load node drives its own sense gate, so no resistive divider loads them; small
       sense devices raise the slew rate at start-up. The wider reference devices have the
       lower saturation voltage that their drain on the bleed gates needs
   * - Compensation
     - cap_cmim 96 fF on the bleed gates
     - Phase margin above 60 deg with the bleed's own gate capacitance
   * - Tail line
     - 20 uA into 8 um / 1.04 um
     - Half the master's current per square, for the tails' headroom at the slow corner
   * - RF gate bias
     - replica 0.41 um / 0.13 um on 13.2 kohm, fed through 6.6 kohm from vdd
     - The replica sits within 0.12 V of vdd at the slow corner, which leaves no room for a
       current source
   * - Zero drivers
     - inverters, last stages 8 um / 4 um
     - The varactor nodes take about 0.7 pC a change, beyond the kit buffer
   * - RC low-pass
     - rppd 530 ohm, cap_cmim 14 fF
     - Second pole for the 80 GHz ripple

Common-mode loop
~~~~~~~~~~~~~~~~

The error amplifier compares the two load nodes with the reference and drives the bleed gates.
Its loop has one dominant pole on the bleed gates and the load nodes' own pole near 0.7 GHz,
and a unity-gain frequency of 85 to 138 MHz. The cells' DC current does not change with drive
because of the tails, so the loop only has to hold the level over corners and after the zero
transition.

The reference is taken from the quads' gate line (``lob``) through an NMOS follower, whose
source sits one gate-source voltage down, near the quads' own source node, and a divider puts
``ref`` at 0.635 of the way from vdd down to it. The load nodes' distance from vdd is then set
by a ratio of rppd and an NMOS gate-source voltage, as the quads' drain-source room is, and
not by an absolute resistance. A fixed 20 uA in a 0.5 um x 30 um rppd, the earlier reference,
put the load nodes 0.36 V under vdd with fast transistors and slow resistors and left the quads
5 mV (Failures met). The reference devices of the error amplifier are twice as wide as the sense
devices, so at balance the load nodes settle 60 to 110 mV above ``ref``, more at the slow
corner and at 85 C, where the pair's overdrive is larger, and more under drive. cm_error_mv in the cmfb bench
therefore reads this designed offset.

Offset store and preamplifier
-----------------------------

``offset_store`` holds four differential NMOS stages, each followed by MIM series capacitors
whose far side is tied to a bias while zero is high. When zero falls every capacitor holds the
offset of everything ahead of it, so each stage sees only its own input's change and the
comparator's offset is divided by the gain of the three stages that follow the first.

The first stage (150 uA, 8 um / 0.2 um pair, 7.4 kohm rppd loads) has a gain of 4 to 5.5 and
stores the detector's offset and its own on 70 fF. Its gate is the only load on the detector's
filter, so the store does not load the high-impedance node during zero (design review D1), and
its 7.4 kohm charges the capacitors with a time constant near 0.45 ns. The far side of these
capacitors, behind 1 kohm gate resistors, is the comparator input (``gp``, ``gn``): the
detector's gain row and the comparator's offset are both read there.

Stages 2 to 4 form the comparator's preamplifier. Each stores its own offset on 100 fF and has a
gain of about 3 to 3.9, so the three give 35 to 60 between the comparator input and the latch
(strongarm bench, below). Their inputs are tied to a replica of the pairs' gate-source voltage,
and the latch's inputs to 0.7 vdd. The ties and both biases are sized for a cold start: at
power-up the tied inputs can sit near ground, and they must reach their biases within the zero
phase, which takes about 0.7 pC from the replica. Each tie is a PMOS on the inverted zero with
an NMOS half on zero itself, because at the slow corner and 0 C neither device alone has
overdrive across the whole range from ground to the bias. The first stage's two ties take their
bias from a replica of their own (``cma``), a quarter-size copy of the preamplifier's on the
same PMOS gate line, and a PMOS equaliser joins ``mp`` and ``mn`` while zero is high. After a
cold start ``cmb`` keeps rising for several nanoseconds, because stages 2 to 4 turn on one after
another and their capacitors draw on it. On ``cmb`` the first stage's ties passed that ramp to
``mp`` and ``mn`` through unequal resistances, and the difference was stored (Failures met).
A large phase error clips stages 3 and 4, and a pair of diode-connected devices across stage
4's output holds its swing to about 0.3 V. Without the clamp an overload lifts a latch input
above vdd, where its tie leaks and keeps part of the overload after it has gone.

Where the gain is read
~~~~~~~~~~~~~~~~~~~~~~

The comparator is the preamplifier and the latch together, and its input is the first stage's
series capacitors (``gp``, ``gn``). The detector's gain row (at least 8 mV/deg at the
comparator input, design review D5) is read at that node, as before the preamplifier existed,
and the strongarm bench refers the comparator's offset to the same node. The comparator's offset
in degrees at a corner is therefore ``strongarm.offset_mv`` divided by ``detector.gain_mv_per_deg``
at that corner. The charge that the ties of ``gp`` and ``gn`` inject when zero falls belongs to
both figures: the zero bench sees it as part of the residual and the strongarm bench as part of
the comparator's offset.

.. list-table:: Ports of offset_store
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - Detector output
   * - outp, outn
     - output
     - Latch inputs, 0.7 vdd while zero is high
   * - zero
     - input
     - High to store
   * - vb
     - input
     - vb_qed

.. list-table:: Devices of offset_store (sg13_lv)
   :header-rows: 1
   :widths: 25 30 45

   * - Device
     - Size
     - Reason
   * - Stage 1 pair, loads
     - 8 um / 0.2 um, rppd 1 um x 28 um, 150 uA
     - Gain against the load node's settling, see the failures below
   * - Stage 1 capacitors
     - cap_cmim 6.8 um x 6.8 um, 70 fF
     - 87% of the stage's output reaches the comparator input against stage 2's gates
   * - Gate resistors
     - rppd 1 um x 3 um
     - A pole near 10 GHz with stage 2's gates takes the 80 GHz ripple off the preamplifier
   * - Stage 2 pair, loads
     - 3 um / 0.13 um, rppd 0.5 um x 19 um, 150 uA
     - Small gates, because they load the first stage's capacitors and set the gain row
   * - Stages 3 and 4 pairs, loads
     - 4 um / 0.13 um, rppd 0.5 um x 13 um, 200 uA
     - Output poles of 0.06 to 0.1 ns; narrow loads keep their own capacitance off them
   * - Stage 2 to 4 capacitors
     - cap_cmim 8.2 um x 8.2 um, 100 fF
     - Against 8 to 16 fF of gate at the next stage
   * - Clamp
     - 1 um / 0.13 um, diode-connected, one each way
     - Off below about 0.3 V of difference
   * - Preamplifier bias
     - replica 40 um / 0.26 um at the pairs' current density, 800 uA, 1.2 pF
     - Follows the pairs' threshold; a fixed 0.7 vdd put them in triode at the fast corner.
       The current charges the tied inputs from ground within the zero phase
   * - Latch bias
     - rppd 4 um x 22.6 um over 4 um x 52.8 um, 0.6 pF
     - 0.7 vdd, stiff enough to charge the latch's inputs from ground
   * - Ties
     - PMOS 4 um / 0.13 um (2 um on the first stage's capacitors) with NMOS halves
       1 um / 0.13 um, from a local 4 um / 2 um inverter
     - Neither half alone has overdrive from ground to the bias at the slow corner; the
       first stage's are smaller because their capacitance slows the detector's settling
   * - First stage's tie bias
     - replica 8 um / 0.13 um on rppd 4 um x 20 um, 200 uA from a 16 um / 0.5 um copy of the
       replica's PMOS, 0.15 pF
     - Keeps ``cmb``'s slow recovery after a cold start off ``mp`` and ``mn``
   * - Equaliser
     - PMOS 2 um / 0.13 um, one finger, on the inverted zero
     - Shorts what the two ties leave between ``mp`` and ``mn``; one finger gives both
       nodes the same junction

Latch
-----

``strongarm`` is an NMOS-input StrongARM latch with an internal clock inverter, output
inverters and a NOR SR latch (design review R4). It precharges high while clk is high and
evaluates while clk is low. Two small inverters turn the precharged-high latch outputs into set
and reset inputs that both sit low during the precharge, which the NOR latch holds. q is 1 when
v(inp) > v(inn), and q and qb hold the decision until the next falling edge of clk. Its
6 um / 0.26 um input pair (about 3 mV of threshold sigma, about 16 fF) and the regenerative
devices give about 8 mV of offset sigma at the latch's own input, which the preamplifier divides
down to 0.15 to 0.25 mV at the comparator input. The latch's bias is 0.7 vdd, for the input pair's
overdrive at the slow corner.

The decision time is set mostly by fixed delays, not by regeneration: at the slow corner and
85 C, 630 mV at the latch decide only 0.1 ns sooner than 35 mV. The clock inverter
(12 um / 6 um) and the tail (24 um) start the evaluation within 70 ps of the falling clock. The
regenerative pairs are 3 um, because the common-mode fall of the precharged outputs from vdd
takes most of the next 150 ps and their own capacitance slows it. The output inverters are
skewed (4 um PMOS, 0.5 um NMOS) so that they trip early on the winning side; the losing side
dips to about 0.7 V at the slow corner, above their threshold. In the NOR latch q can rise only
once qb has fallen, so the set and reset pull-downs are 3 um.

Zero mode and the calibration timeline
--------------------------------------

Zero is high from en low until the search starts. In zero mode the steered tail feeds X and the
varactors are off, so the wanted conversion cancels to the mismatch level while the quads carry
the same DC current, see the same LO drive and leave the offset that acts on that current
unchanged. The comparator's clock stays high until zero has fallen (design review D4), so the
store is released with the comparator in reset. At the earliest enable, zero falls about 4 ns
after en and the store then has about 2.5 ns of settled LO.

What the store cannot take out is the part of the offset that exists in one mode only. A
tail's mismatch unbalances P against X in zero mode, and that residual converts with the RF
pair's own 60 to 70 deg of delay, because the varactors are off then. In normal operation the
same mismatch unbalances the two cells, which converts with the neutralised delay near zero.
The difference stays after zero falls. A 1 mV threshold step on one tail moves the detector's
output by 0.20 mV in zero mode and by 0.06 mV in normal mode (hand runs at tt, 27 C, drive in
exact quadrature). The tails are therefore large (33 um2). A quad's threshold, the first cut's
main offset, is stored to within 1%.

Testbenches
-----------

``benches/detector.sp`` drives the chain as in the macro from two tank models (the ``coil``
cell, the rest of the tank capacitance, 30 fF a side and a 40 GHz current drive of 400 mV
peak differential). The tank capacitance, 118 fF a side, is trimmed for the detector's 29 fF so
that the tanks resonate at 40 GHz. The drive starts at 0 V, zero falls at 3 ns through a kit
sg13g2_buf_1, and Q lags I by 88 deg until 5.5 ns and by 92 deg after it. The comparator is
held in reset through a kit sg13g2_buf_2. ``detector_post.py`` reads the comparator input and
the detector output in a window before the step and one 2 ns after it, and prints:

- gain_mv_per_deg at the comparator input, the detector's own gain and offset (offset_deg,
  before the store) and the store's transfer;
- settle_pct, the share of the 4 deg step not yet reached at the comparator input 1.5 ns after
  the drive steps, which includes the tank's own response of about 0.1 ns, and settle_deg;
- margin_mv, the least time average under drive of Vds - Vdsat over qed's devices, and
  margin_peak_mv, the least single value (switches, varactors, zero drivers and the idle X
  pairs left out);
- ripple_mv (80 GHz, at the comparator input), cin_ff (tank load per node, both cells) and the
  drive amplitude.

``benches/zero.sp`` starts from still tanks at the earliest enable: the drive rises over 1.5 ns
from 0.2 ns, zero falls at 4.2 ns with I and Q driven in exact quadrature, and the comparator
is clocked at 250 MHz through sg13g2_buf_2 with 50 ps edges from 6.2 ns. After the first
sample Q lags by 94 deg, and the input before the next sample gives this run's gain. Zero is
low at the operating point and rises at 0.2 ns, with the store's tied inputs held at 0 V there
(``.ic``), as at power-up, so the store has the 4 ns of the earliest enable to bias them.
``zero_post.py`` prints zero_residual_deg, the comparator input before the first sample in
degrees at that gain, less the tanks' measured distance from quadrature, since the detector
reports that correctly. The detector's own loading mismatch moves the tanks' phase by about
0.2 deg sigma, which zero_raw_deg keeps. It also prints power_mw, the chain's supply power
over one comparator cycle, with the bench's kit buffers included, and latch_mv, the latch's
input before the second sample signed by the way the comparator input moved. A preamplifier
that passes the step gives several hundred millivolts, a stuck one its fixed level of either
sign.

``benches/cmfb.py`` is a command bench on qed and offset_store. It copies qed's schematic from
signoff with the error amplifier's sense gates moved to new ports, closes the loop through
10 H and drives it through 10 F, gives the load nodes back the sense gates' capacitance from
the operating point, and prints phase_margin_deg and unity_mhz from an .ac run. A second run
ramps supply and reference current together from zero over 1 ns, with every node at 0 V, and
prints startup_ns, the time until the load nodes' common mode stays within 5 mV of its final
value, and cm_error_mv against the reference.

``benches/strongarm.sp`` drives the store and the latch as in the macro: the inputs come through
the detector's 530 ohm and 14 fF at its output common mode, and zero falls at 3 ns through
sg13g2_buf_1. The clock (250 MHz through 50 ohm with 50 ps edges) starts at 7 ns and reaches
the cclk node through an sg13g2_buf_1 that stands in for the logic's output, then the latch
through the macro's sg13g2_buf_4 and 10 fF. q drives the macro's sg13g2_buf_4 into 5 fF, the
logic's input on cmp. Just after each rising edge the input difference at the
store's input steps to its next value: twelve held decisions of plus and minus 0.25 mV (about
1 mV at the comparator input), two of them right after 30 mV of the other sign, then a staircase
from -0.3 to +0.3 mV in 0.025 mV steps. 30 mV at the store's input is 7 to 11 deg of phase
error, more than the search's largest trial step of about 4.4 deg. ``strongarm_post.py`` prints:

- decision_ns, the longest time from the falling clock edge to the decision at about 1 mV;
- path_ns, the longest time from the falling edge at cclk to the first edge of q at about
  1 mV, the path that the logic's constraints budget;
- wrong_decisions over the held inputs, and overlap_ps of q and qb while they hold;
- offset_mv, the staircase's threshold read at the comparator input, latch_offset_mv the same
  at the latch's input and input_offset_mv at the store's input;
- small_mv, the held input at the comparator input, and preamp_gain from the comparator input
  to the latch;
- overload_mv, the largest error after 30 mV of the other sign, referred to the comparator
  input.

``benches/qed_load.inc`` is the chain as the tanks see it in the core benches: zero low and the
comparator's clock held high.

Results
-------

Detector, schematic: ``signoff sim signoff/foyra.toml detector -j 1 --out
build/signoff/headroom-all``, the rows' own corners (tt, slow and fast at 0 and 85 C, and fast
at 1.14 V and 85 C for the row qed_margin_fast_low), no mismatch, with the follower reference.
The last line of the table is the crossed corner with fast transistors and slow passives at
1.26 V, from ``signoff sim benches/crossed_corners.toml detector --corner fast_slow_passives
--at temp=85 -j 1 --out build/signoff/headroom-fsp2``. Gain at the comparator input, detector
gain before the store, transfer, settling at 1.5 ns, headroom under drive, ripple, tank load
per node.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - gain (mV/deg)
     - detector (mV/deg)
     - transfer
     - settle (%)
     - margin (mV)
     - ripple (mV)
     - cin (fF)
   * - tt, 0 C
     - 14.06
     - 3.76
     - 3.74
     - 0.60
     - 74.7
     - 0.160
     - 29.5
   * - tt, 85 C
     - 9.96
     - 3.17
     - 3.14
     - 0.39
     - 63.1
     - 0.140
     - 29.2
   * - slow, 0 C
     - 16.17
     - 4.06
     - 3.98
     - 1.45
     - 62.6
     - 0.121
     - 29.4
   * - slow, 85 C
     - 11.77
     - 3.46
     - 3.40
     - 1.03
     - 50.1
     - 0.107
     - 29.0
   * - fast, 0 C
     - 12.15
     - 3.45
     - 3.52
     - 0.36
     - 86.8
     - 0.214
     - 29.6
   * - fast, 85 C
     - 8.28
     - 2.88
     - 2.88
     - 0.21
     - 52.5
     - 0.184
     - 29.2
   * - fast, 85 C, 1.14 V
     - 8.10
     - 2.84
     - 2.86
     - 0.21
     - 50.4
     - 0.174
     - 29.2
   * - fast_slow_passives, 85 C
     - 8.07
     - 3.09
     - 2.61
     - 0.81
     - 58.1
     - 0.129
     - 30.4

Every detector row is met at every corner of this run, and the specification's detector gain
(at least 8 mV/deg at the comparator input) with 3.5% to spare at the fast corner and 85 C.
The aim of 10 mV/deg is missed there. The least margin is in the RF pair (ap2) at tt and at the
slow corner, where it has 0.1 mV to spare at 85 C, and in the bleed at the fast corner and
85 C, at both supplies. The least single value of Vds - Vdsat is -44 to -75 mV at every point:
the RF pair leaves saturation on the peaks of its own drive. The same run with the rppd
reference (``chain-detector``) gave 8.24 mV/deg at the fast corner and 85 C and 1.996% of
settling at the slow corner and 0 C, against 8.28 mV/deg and 1.45% here. The crossed corner
fast_slow_passives run at 1.14 V in the same command gave 49.9 mV in the RF pair (3.7 mV
before); that combination of corner and supply is not a row.

Common-mode loop, schematic: ``signoff sim signoff/foyra.toml cmfb -j 1 --out
build/signoff/headroom-cmfb`` (tt, slow and fast at 0 and 85 C), with the follower reference.
Phase margin 64.5 to 68.2 deg, least at the fast corner and 0 C, at a unity-gain frequency of
85 to 138 MHz and 32 to 35 dB of DC loop gain. Start-up from zero current 25.0 to 36.0 ns,
longest at the slow corner and 0 C, against the row's 40 ns. The final common mode sits 57 to
76 mV above the reference without drive, the designed offset of the wider reference devices.
With the rppd reference the same bench gave 67.9 to 70.6 deg and 24.0 to 34.6 ns.

Zero residual, schematic: ``signoff sim signoff/foyra.toml zero --corner tt --samples 20 -j 2
--out build/signoff/det3-zero20``, 20 fixed-seed mismatch samples at tt, 27 C, with the
preamplifier in place. zero_residual_deg spreads from -0.30 to +0.12 deg with a sigma of
0.103 deg, against the specification's 0.12 deg of the row. zero_raw_deg has a sigma of
0.238 deg, of which the tanks' lead accounts for 0.21 deg. The gain in these runs is 11.2 to
13.9 mV/deg. The power of detector, store, preamplifier and latch is 1.38 to 1.56 mW, against
0.80 to 0.96 mW without the preamplifier. The preamplifier's stages store their offsets within
the same zero phase: the first comparison, 2 ns after zero falls at the earliest enable, is the
one this bench reads.

Zero phase from a cold start, schematic, with the store mended and the tied inputs at 0 V when
zero rises: ``signoff sim signoff/foyra.toml zero --corner slow --samples 20 -j 2 --out
build/signoff/chain-zero-slow`` (20 fixed-seed samples at the slow corner, 0 C, and the nominal
run at 0 and 85 C) and ``signoff sim signoff/foyra.toml zero --corner tt --samples 20 -j 1
--out build/signoff/chain-zero-tt``, stopped after 11 of its 20 samples at the time box. At the
slow corner latch_mv is 577 to 716 mV over the samples, 646 and 612 mV in the nominal runs at 0
and 85 C, and zero_residual_deg spreads from -0.43 to +0.24 deg with a sigma of 0.166 deg (no
row holds the slow corner). At tt, 27 C, the 11 samples give latch_mv of 535 to 667 mV and
zero_residual_deg from -0.25 to +0.09 deg with a sigma of 0.104 deg, where the same 11 samples
of the store before the mend (warm start) gave 0.086 deg. The row zero_residual (at most
0.12 deg over 20 samples at tt) is therefore not shown met for the mended store. The larger
ties on the first stage's capacitors inject more charge when zero falls, which was taken for
the likely share; hand runs later put most of the store's part in ``cmb``'s ramp after the
cold start instead (Failures met, zero residual after the cold-start mend), and the injection
at under 0.02 deg. The gain at the comparator input is 12.2 to 13.5 mV/deg at tt and the
chain's power 3.29 to 3.58 mW.

Zero residual with the first stage's own tie bias and the equaliser, schematic: ``signoff sim
signoff/foyra.toml zero --corner tt --samples 20 -j 3 --out build/signoff/zero2-g``, 20
fixed-seed samples at tt, 27 C, cold start, follower reference in the detector.
zero_residual_deg spreads from -0.240 to +0.124 deg with a sigma of 0.112 deg, so the row
zero_residual (at most 0.12 deg) is met, and the aim of 0.10 deg is not. The same command on the
store before this change (``--out build/signoff/zero2-base``) gave -0.258 to +0.147 deg and
0.127 deg. zero_raw_deg has a sigma of 0.245 deg, the gain at the comparator input is 9.5 to
13.2 mV/deg (9.7 to 13.4 before, the equaliser's junctions take about 2%), latch_mv is 540 to
665 mV and the chain's power 3.50 to 3.81 mW, of which the first stage's tie bias takes about
0.24 mW. Hand runs of the worst samples (Failures met) put most of what is left in the
detector's own move between zero mode and the first sample, and not in the ties' injection.

Preamplifier after a cold start, schematic: ``signoff sim signoff/foyra.toml zero --corner
tt,slow,fast --at temp=85 --samples 0 -j 3 --out build/signoff/zero2-preamp`` and the same at
``--at temp=0`` (``--out build/signoff/zero2-preamp0``), no mismatch, tied inputs at 0 V when
zero rises. The row zero_preamp (at least 200 mV) is met at all six points.

.. list-table:: Zero bench, no mismatch, the store with its own first-stage tie bias
   :header-rows: 1

   * - Corner, temperature
     - latch (mV)
     - gain (mV/deg)
     - power (mW)
   * - tt, 0 C
     - 611.8
     - 13.68
     - 3.65
   * - tt, 85 C
     - 564.3
     - 9.76
     - 3.71
   * - slow, 0 C
     - 645.5
     - 16.01
     - 3.06
   * - slow, 85 C
     - 602.6
     - 11.66
     - 3.11
   * - fast, 0 C
     - 572.1
     - 11.78
     - 4.26
   * - fast, 85 C
     - 516.2
     - 8.09
     - 4.32

Detector with the same store, schematic: ``signoff sim signoff/foyra.toml detector -j 3 --out
build/signoff/zero2-det``, the rows' own corners, no mismatch. Every detector row is met.

.. list-table:: Detector bench with the store's own first-stage tie bias and equaliser
   :header-rows: 1

   * - Corner, temperature
     - gain (mV/deg)
     - transfer
     - settle (%)
     - margin (mV)
     - ripple (mV)
   * - tt, 0 C
     - 13.81
     - 3.67
     - 0.63
     - 74.7
     - 0.142
   * - tt, 85 C
     - 9.78
     - 3.08
     - 0.41
     - 63.1
     - 0.125
   * - slow, 0 C
     - 15.88
     - 3.91
     - 1.51
     - 62.6
     - 0.107
   * - slow, 85 C
     - 11.56
     - 3.34
     - 1.08
     - 50.1
     - 0.094
   * - fast, 0 C
     - 11.92
     - 3.45
     - 0.37
     - 86.9
     - 0.191
   * - fast, 85 C
     - 8.12
     - 2.82
     - 0.21
     - 52.5
     - 0.164
   * - fast, 85 C, 1.14 V
     - 7.94
     - 2.80
     - 0.20
     - 50.4
     - 0.155

The specification's detector gain (at least 8 mV/deg, fast at 1.26 V and 85 C) keeps 1.5%, where
it kept 3.5% before. The line at 1.14 V is a row for the margin only.

Comparator with the same store, schematic: ``signoff sim signoff/foyra.toml strongarm --corner
tt,slow,fast --at temp=0,85 --samples 0 -j 1 --out build/signoff/zero2-sa``, no mismatch. No
wrong decision and no overlap of q and qb at any of the six points (rows latch_decisions and
latch_hold), decisions within 0.305, 0.320, 0.432, 0.453, 0.222 and 0.238 ns (tt, slow and fast
at 0 and 85 C), a preamplifier gain of 29.1 to 52.9 and overload_mv at most 0.086 mV, all
within about 3 ps and 2% of the run before the change (``chain-strongarm``).

Calibration in the macro with the same store: ``signoff sim signoff/foyra.toml calibrate
--corner slow --samples 4 -j 3 --out build/signoff/zero2-cal-slow``, the slow corner at 0 C,
the nominal run and 4 fixed-seed mismatch samples, qvco_core extracted by Magic and every
other block schematic, the store's tied inputs at 0 V from the start. Every comparison moved
the code by its bit, and the rows residual_error and quadrature are met.

.. list-table:: Calibrate bench at the slow corner, 0 C
   :header-rows: 1

   * - Run
     - codes of the five comparisons
     - final code
     - residual error (deg)
   * - nominal
     - 16, 8, 12, 14, 15
     - 15
     - 0.055
   * - sample 1
     - 16, 8, 12, 14, 13
     - 12
     - 0.090
   * - sample 2
     - 16, 8, 12, 10, 11
     - 11
     - 0.152
   * - sample 3
     - 16, 8, 12, 14, 15
     - 14
     - 0.112
   * - sample 4
     - 16, 24, 20, 18, 17
     - 16
     - 0.178

Samples 3 and 4 are the cases that the cold-start mend cured (5.42 deg on code 0 and 1.61 deg on
code 24 before it, Integration notes). The calibration ended 28.7 ns after en in every run.
The same command at ``--corner fast --samples 2`` (``--out build/signoff/zero2-cal-fast``, fast
at 85 C) gave 0.294 deg in the nominal run (codes 16, 24, 20, 18, 17, final 16), and 0.321 and
0.223 deg in samples 1 and 2 (codes 16, 8, 12, 14, 13, final 13 in both). Fast samples 3 and 4
and tt were not run with this store.

Comparator offset with the same store, schematic: ``signoff sim signoff/foyra.toml strongarm
--corner tt --samples 10 -j 1 --out build/signoff/zero2-sa10``, 10 fixed-seed samples at tt,
27 C. offset_mv spreads from -0.04 to +0.46 mV with a sigma of 0.147 mV, so the row
comparator_offset (at most 1 mV) is met, with no wrong decision, no overlap, decisions within
0.327 ns and a preamplifier gain of 38.7 to 41.0. The store's new devices come before the latch
in the netlist, so these samples draw the latch's mismatch differently from the earlier runs.

Detector offset before the store, schematic: ``signoff sim signoff/foyra.toml detector --corner
tt --samples 10 -j 3``, 10 fixed-seed samples at tt, 27 C, run before the preamplifier was added
(the detector and the store's first stage are unchanged). offset_deg spreads from -4.09 to
+4.99 deg with a sigma of 2.58 deg, about what the first cut had; the store leaves 0.105 deg of
it. The same samples give 12.8 to 13.6 mV/deg at the comparator input and margins of 45.6 to
83.9 mV.

Comparator, schematic: ``signoff sim signoff/foyra.toml strongarm --corner tt,slow,fast --at
temp=0,85 --samples 0 -j 1 --out build/signoff/chain-strongarm``, with the store mended for a
cold start. No wrong decision and no overlap of q and qb at any point, also after 30 mV of the
other sign at the store's input (overload_mv at most 0.085 mV at the comparator input, at the
slow corner and 0 C). The ties' capacitance on the preamplifier's inputs took its gain down by
about 8% against the store before the mend.

.. list-table:: Latch and preamplifier, no mismatch
   :header-rows: 1

   * - Corner, temperature
     - decision (ns)
     - preamplifier gain
     - held input at the comparator input (mV)
   * - tt, 0 C
     - 0.304
     - 45.4
     - 0.92
   * - tt, 85 C
     - 0.319
     - 32.0
     - 0.77
   * - slow, 0 C
     - 0.430
     - 53.6
     - 1.00
   * - slow, 85 C
     - 0.450
     - 36.2
     - 0.84
   * - fast, 0 C
     - 0.222
     - 40.1
     - 0.86
   * - fast, 85 C
     - 0.237
     - 29.3
     - 0.70

The 0.5 ns of the stretch row latch_time is met at every corner.

Comparator path, schematic: ``signoff sim signoff/foyra.toml strongarm --corner tt,slow,fast
--at temp=0,85 --samples 0 -j 3 --out build/signoff/cmp-path``, no mismatch, with the macro's
clock and output buffers. The logic's constraints budget 0.2 to 0.65 ns from the cclk pin to
q (Calibration logic through the OpenROAD flow, Constraints), and row comparator_path is met
with 97 ps to spare at the slow corner and 85 C.

.. list-table:: Comparator path at about 1 mV, no mismatch
   :header-rows: 1

   * - Corner, temperature
     - latch clock to decision (ns)
     - cclk pin to q (ns)
   * - tt, 0 C
     - 0.296
     - 0.379
   * - tt, 85 C
     - 0.312
     - 0.397
   * - slow, 0 C
     - 0.416
     - 0.529
   * - slow, 85 C
     - 0.439
     - 0.553
   * - fast, 0 C
     - 0.216
     - 0.278
   * - fast, 85 C
     - 0.233
     - 0.297

With 10 fixed-seed samples at the slow corner (``--corner slow --at temp=85 --samples 10``,
and the same at 0 C) the path spread from 0.544 to 0.649 ns at 85 C and from 0.520 to
0.587 ns at 0 C. An offset of up to 0.78 mV leaves one sign of the held 1 mV only about
0.2 mV of overdrive, and that sample is the slowest.

Comparator offset, schematic: the same run, 10 fixed-seed samples at tt at each of 0 and 85 C.
offset_mv, at the comparator input, spreads from -0.22 to +0.30 mV with a sample sigma of
0.153 mV at 0 C, and from -0.44 to +0.42 mV with 0.246 mV at 85 C. Every sample decided the
held 1 mV inputs correctly, within 0.34 ns. The latch's own threshold, read at its input, has a
sigma of 7.6 and 8.4 mV, so the preamplifier divides it by its gain of 35 to 50.

Comparator offset over 50 samples (design review R2), schematic: ``make comparator-offset``,
that is ``signoff sim signoff/foyra.toml strongarm --corner tt --at temp=27 --samples 50 -j 2``,
50 fixed-seed samples at tt, 27 C, recorded as Comparator offset, 50 mismatch samples at tt.
offset_mv spreads from -0.39 to +0.32 mV with a sigma of 0.166 mV, the row comparator_offset
(at most 1 mV) is met, and no sample decided a held input wrongly or overlapped q and qb. The
longest decision was 0.335 ns and the preamplifier's gain 41.7 to 47.0. At the zero bench's
gain at tt, 27 C (11.2 to 13.9 mV/deg) the offset is 0.015 deg sigma or less.

The comparator's offset in degrees is offset_mv over the gain at the comparator input at the
same corner. The fast corner at 85 C has both the least gain (8.45 mV/deg) and the least
preamplifier gain (31.8). Its offset comes from ``signoff sim signoff/foyra.toml strongarm
--corner fast --at temp=85 --samples 10 -j 2 --out build/signoff/det3-sa-fast85``, 10
fixed-seed samples: -0.49 to +0.61 mV with a sigma of 0.292 mV, no wrong decision, no overlap,
decisions within 0.27 ns.

.. list-table:: Comparator offset in degrees
   :header-rows: 1

   * - Corner, temperature
     - offset sigma (mV)
     - gain (mV/deg)
     - offset sigma (deg)
   * - tt, 0 C
     - 0.153, 10 samples
     - 14.72
     - 0.010
   * - tt, 85 C
     - 0.246, 10 samples
     - 10.21
     - 0.024
   * - fast, 85 C
     - 0.292, 10 samples
     - 8.45
     - 0.035

The Foyra architecture (Residual error budget) allows the comparator 0.1 deg sigma at
10 mV/deg, that is 1 mV at the comparator input. At the worst corner the offset is about a
third of that in degrees.

Open points
-----------

- The store's mend for a cold start (Failures met) cost settling (1.996% at the slow corner
  and 0 C against the row's 2%, 1.51% now with the follower reference and the equaliser). The
  row zero_residual is met at 0.112 deg sigma, short of the aim of 0.10 deg that would leave the
  whole run some margin, and it stands on its 20 fixed seeds.
- What is left of the zero residual in the worst samples is mostly the detector's own move
  between zero mode and the first sample (about -0.15 deg in samples 1 and 17 and -0.24 deg in
  sample 10, hand runs under Failures met). In the hand runs of samples 1 and 17 with ``cma``
  and a 4 um equaliser the store's part was -0.045 and -0.063 deg, nearly all of it from the
  first stage's gain. The detector's load nodes' common mode rises about 16 mV in the 2 ns after
  zero falls, following a kick of about 150 mV on the edge, and the first stage's gain follows
  its tail's and pair's drain-source voltages, so about 1% of the 84 to 101 mV held at its
  output changes before the first sample. ``cma`` was also still rising about 15 mV/ns when zero
  fell. A first-stage tail with a higher output resistance at the same current, and a faster
  ``cma``, were not run to the end (a 15 um / 0.52 um tail on ``vb`` carried far more than its
  150 uA).
- The chain's power at tt in the zero bench is 3.50 to 3.81 mW against 4 mW, most of the rise
  from the preamplifier's 800 uA replica and 0.24 mW from the first stage's tie bias.
- The comparator's offset was rerun with the first stage's own tie bias at tt, 27 C only
  (10 samples, Results). The samples at 0 and 85 C and the 50-sample run date from before the
  cold-start mend, which took the preamplifier's gain down by about 8%.
- The follower reference and the first stage's own tie bias were run together on the detector,
  zero, strongarm and calibrate benches (calibrate at the slow corner with its four samples and
  at the fast corner with samples 1 and 2, Results), and the reference alone on the cmfb bench.
  The noise and core benches, which also hold qed, ran with both in the CI run of da7638b.
- The headroom row is met by 0.1 mV in the RF pair at the slow corner and 85 C and by 0.4 mV in
  the bleed at the fast corner, 1.14 V and 85 C. The bleed and the quads at the fast corner
  and the RF pair at the slow corner share what is left, so a sample with mismatch can miss
  it; the detector's ten samples at tt (Results) were not rerun.
- The gain at the fast corner and 85 C is 8.12 mV/deg with the equaliser, 1.5% over the
  specification and short of the aim of 10. Before the equaliser it was 8.28 mV/deg, and
  8.07 mV/deg with fast transistors and slow passives, where it is now 7.95 mV/deg (make
  crossed, chain set, on da7638b; listed in signoff/pending). At the fast
  corner, 1.14 V and 85 C, a crossed corner where only the headroom row is held, the gain is
  7.94 mV/deg against the specification's 8 (8.10 before the equaliser); it is listed in
  signoff/pending (crossed_fast_hot_low).
- The comparator's offset was sampled at tt (0, 27 and 85 C) and at the fast corner and 85 C,
  not at the slow corner, where both gains are higher.
- The preamplifier costs about 0.6 mW and three stored stages. Two preamplifier stages would
  divide the latch's 8 mV by about 13, to near 0.6 mV sigma or 0.07 deg at the fast corner and
  85 C, but the only run of a shorter chain had the latch at 0.85 vdd (see the failures) and
  none was repeated at 0.7 vdd with the present latch.
- The tank load is 29 fF per node for both cells together, about 15 fF per cell, against
  24.5 fF for the first cut; the core benches see it through ``qed_load.inc``.
- The common-mode loop starts up within 36 ns; the macro's supply is up long before en.
- The zero residual is read at the first comparison, 2 ns after zero falls, when the load
  nodes' common mode is still recovering; in a hand run of one mismatch sample the stored
  difference settles a further 15% by 10 ns.

Earlier design
--------------

The first design had tail-less pseudo-differential RF pairs, fixed neutralising capacitors and
a fixed bleed into 2.2 kohm loads. Its gain was 2.9 to 6.8 mV/deg in three recorded attempts,
its offset about 3 deg sigma, and the comparator's preamplifier put about 0.5 pF on the filter
(design review C1, C4). Its failures stay listed below.

Failures met
------------

Each entry gives the cause and the fix, with the run that showed it. The first thirteen belong
to the first design.

#. First stack with a tail (detector, tt, 0 C): margin_mv = -178 and gain_mv_per_deg = -1.3.
   The tail and RF pair had no room under quad gates biased from a divider. The tail was
   removed and the RF pair mirrored through a replica.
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
   one instance through both leads.
#. PMOS-input StrongARM at a 0.8 V common mode (strongarm, tt): q never moved, because the
   input pair had only 0.4 V of Vsg. The latch became NMOS-input with an internal clock
   inverter.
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
#. Tailed RF pair with its crossed copy and no neutralisation (hand runs of one cell into
   held outputs, slow, 0 C): port delay 66 to 85 deg and an output of 5 to 33 uA per cell at
   quadrature. The quad's source node at the densities that fit the slow corner's headroom is
   too slow. Fixed by the switched varactors.
#. Passive (current-commutating) quad behind AC coupling (hand runs, slow): 0.2 mV/deg into
   resistive loads, because the switches' overlap and the switched capacitance of their
   source nodes shunt the outputs with a few hundred ohms. A passive quad needs a
   transimpedance stage at DC with several GHz of bandwidth. Dropped.
#. Fixed neutralising capacitors with tail steering for zero (hand estimate from single-cell
   runs): the capacitive path keeps converting while zero is high, about 70% of the normal
   gain, so the store would hold a share of the cores' skew at the time zero falls. The
   neutralisation became switched varactors.
#. Varactor as drain to the RF gate (hand run, slow): the first netlist swapped the gate and
   drain pins, so the varactor stayed off in both modes and the delay rose to 83 deg. Fixed in
   the netlist.
#. PMOS current source feeding the RF gate replica (detector, tt, 85 C): margin 22 mV; the
   replica's gate is within 0.12 V of vdd at the slow corner. It is fed through a resistor
   from vdd.
#. Resistive common-mode sense into the error amplifier (detector, slow): the 16 kohm divider
   with the amplifier's gates made a pole near 0.2 GHz, and the load nodes' common mode rang
   between 0.73 and 0.92 V for 4 ns after zero fell. Each load node now drives a sense gate.
#. Varactor kick (detector, slow): the load nodes' common mode dropped 0.14 V when zero fell.
   Fixed by the kick capacitors driven from zero's complement.
#. Zero driven straight from the kit buffer (detector, slow): with 3.2 kohm to each varactor
   node, zero took 4 ns to fall and the steered tail sat on a half-open switch (its Vds minus
   Vdsat -152 mV). Local drivers were added in qed.
#. Bleed at 0.26 um for less gate capacitance (detector, fast, 85 C): the detector's gain fell
   from 3.27 to 2.52 mV/deg with the bleed's output resistance. Back to 0.5 um.
#. RC low-pass capacitor and a 16 um store pair on the load node (detector, slow, 0 C): the
   filter's 24 fF and the store's 42 fF sit on the load node through 0.5 to 1 kohm, and the
   step reached only 94.6% in 1.5 ns. The filter capacitor went to 14 fF, the store pair back to
   8 um, and the gain moved into the store's loads.
#. Common-mode start-up with weak-inversion sense devices (cmfb, tt and slow, 0 C): the
   amplifier slewed the bleed gates at about 50 V/us and the load nodes undershot to 0.45 V for
   10 ns. The sense devices went to 0.5 um / 0.5 um and the amplifier's current to 40 uA.
#. Start-up test from zero bias current with the supply present (cmfb, tt): the operating
   point left the bleed gates floating at 0 V, a state the macro cannot reach. The test ramps
   supply and reference from zero with every node at 0 V.
#. Comparator at a 0.55 vdd input common mode (strongarm, slow, 0 C): decision_ns = 0.81. The
   store's bias went to 0.7 vdd with PMOS ties, and the clock inverter, tail and regenerative
   pairs were enlarged.
#. Error amplifier tail headroom (detector, slow, 85 C): margin 38 to 42 mV with the tail at
   the master's density or at 0.52 um against a 1.04 um tail line, and 27 mV at fast, 85 C with
   a 0.26 um tail whose current ran high. The tail is 8 um / 0.52 um on the tail line and the
   reference 10 mV lower.
#. Zero residual with 8 um2 tails (zero, tt, 20 samples): 0.30 deg sigma. Hand runs showed
   that a tail's mismatch converts in zero mode with the RF pair's unneutralised delay
   (0.20 mV per mV at the detector's output). Tails and keepers went to 1.04 um for about four
   times the area, and the residual to 0.105 deg sigma.
#. Zero residual read against the drive's 90 deg (zero, tt, 20 samples): 0.245 deg sigma, of
   which the tanks' own lead, moved by the detector's loading mismatch, made 0.21 deg. The
   residual is now read against the measured lead.
#. Comparator staircase of plus and minus 4 mV (strongarm, tt, 10 samples): five samples never
   crossed it, so the bench could not read their offset. The staircase now climbs from -12 to
   +12 mV in 0.75 mV steps.
#. Preamplifier gates straight on the first stage's series capacitors (``signoff sim
   signoff/foyra.toml detector --corner tt,slow,fast --at temp=0,85``, fast, 0 C):
   ripple_mv = 0.46 against 0.4. With about 4 fF of gate behind the 70 fF capacitors in place
   of the latch's 16 fF, the first stage's output pole moved up and passed more of the 80 GHz
   ripple. Gate resistors of 1 kohm were added, and the ripple fell to 0.25 mV.
#. The same preamplifier in the strongarm bench (``--corner tt,slow,fast --at temp=0,85``,
   fast, 0 C): overlap_ps = 195. With the gate resistors of the previous entry the overlap was
   0 at every corner; its cause was not isolated.
#. Three gain stages and the latch biased at 0.85 vdd (strongarm, tt, 10 samples): offset_mv
   sigma 1.32 mV at the comparator input at a preamplifier gain of 12.1 to 13.2, and five of the
   ten samples decided the held 1 mV inputs wrongly. The latch's threshold read at its own input
   spread from -25.9 to +19.9 mV, four times its spread at 0.7 vdd. The latch's bias went back
   to 0.7 vdd and a third preamplifier stage was added: 0.137 mV sigma (Results).
#. Decision time with the preamplifier and the first latch (``signoff sim signoff/foyra.toml
   strongarm --corner tt,slow,fast --at temp=0,85``, slow, 85 C): decision_ns = 0.51 against
   0.5, and 0.495 at 0 C. Hand runs of the first twelve decisions with the latch's inner nodes
   saved (slow, 0 and 85 C) split it into 70 ps of clock inverter, 160 ps to the winning
   output's half-way fall, 110 ps of output inverter and 140 ps of NOR latch. 630 mV at the
   latch decided in 0.37 ns, so more preamplifier gain could not help. In the same hand runs
   the NOR latch at twice the width gained nothing, and with the output inverters also doubled
   8 ps. An input pair at 0.13 um, or 8 um at 0.13 um, was 17 to 21 ps slower, and a 12 um tail
   1 ps slower. Halving the regenerative pairs gained 16 ps, skewing the output inverters 26 ps,
   both 40 ps, and wider set and reset pull-downs in the NOR latch a further 19 ps. These three
   were kept: 0.433 and 0.453 ns at the slow corner (Results).
#. Staircase of 0.05 mV steps at the store's input (strongarm, tt, 10 samples): with the
   preamplifier the comparator's offset is about 0.15 mV sigma, and a step was 0.18 mV at the
   comparator input, so the nominal run read -0.09 mV from the step alone. The staircase now
   climbs from -0.3 to +0.3 mV in 0.025 mV steps, which still spans about eight sigma.
#. Store's tied inputs from a cold start (calibrate, slow sample 3 of the CI run of 8755543,
   and ``signoff sim signoff/foyra.toml zero --corner slow --at temp=0 --samples 0`` with the
   tied inputs at 0 V when zero rises): latch_mv = 0.0 at slow, 0 C and at tt, and 5.42 deg in
   the macro. Stages 2 to 4 stayed off through the zero phase and the search. The 25 uA
   replica let ``cmb`` sag from 0.87 to 0.67 V under the ties' load, where the 0.5 um PMOS
   ties (gate at 0 V, body at vdd) are nearly off at the slow corner and 0 C. Four attempts,
   each a zero run at slow, 0 C: NMOS halves on zero and a 200 uA replica gave
   latch_mv = 15.8 with the inputs at 0.44 to 0.58 V when zero fell; 4 um PMOS ties 549 mV,
   but ``cmb`` still sagged to 0.68 V and the first stage's 4 um ties took the gain at the fast
   corner and 85 C to 8.16 mV/deg, so they went back to 2 um; a 400 uA replica 643 mV, with the
   latch's inputs at 0.55 V when zero fell, which slows the latch; an 800 uA replica, a 1.2 pF
   reservoir and the latch's divider at four times its current 646 mV, with every preamplifier
   input within 25 mV of ``cmb`` and the latch's inputs within 65 mV of ``cmc`` when zero
   fell. The last was kept. It costs about 0.9 mW.
#. Late decisions in the macro (calibrate, slow samples 2 and 4 and the nominal slow run of the
   CI run and of the run before): the latch flipped 0.90 to 1.25 ns after its clock fell,
   after the logic had read its output, so one comparison repeated the one before. Its inputs'
   common mode sat near 0.42 V instead of 0.8 V, because the ties of the previous entry could
   not lift them from the operating point's 0.36 V. The strongarm bench starts with zero high
   and never saw it. The previous entry's mend covers it.
#. Headroom at two crossed corners (``signoff sim benches/crossed_corners.toml detector
   --corner fast_slow_passives --at temp=85 -j 1 --out build/signoff/headroom-fsp``, and the
   corner fast_hot_low of the same configuration, which is the row qed_margin_fast_low's fast
   transistors at 1.14 V and 85 C with fast passives): margin_mv = 5.1 in bq1 with slow
   resistors at 1.26 V (3.7 at 1.14 V), and 47.4 in ma2 at 1.14 V. The reference's fixed 20 uA
   in rppd put the load nodes 0.36 V under vdd with slow resistors against 0.30 V with fast
   ones, and that 57 mV came off the quads. At 1.14 V the error amplifier's reference device,
   whose drain is the bleed gate, had the least room, with the quads, the RF pair and the bleed
   all within 15 mV of the row, so no shift of the load nodes' level could serve both. The
   runs that follow used a scratch copy of the detector bench that also saves the bias nodes,
   at fast_hot_low, fast_slow_passives and slow, all at 85 C. Two attempts:

   - Reference devices at 1 um / 0.5 um with the rppd reference lengthened to 37 um, which
     keeps the load nodes' level while the wider devices' lower saturation voltage frees the
     reference side (ma2 at 80.9 mV): fast_hot_low 49.3 mV (bleed), fast_slow_passives 5.3 mV
     (bq1), because the reference still followed the resistors' corner. At 30 um the load
     nodes rose by 75 mV and the bleed left saturation (-25.7 mV).
   - The same devices with the reference from a follower on ``lob`` through an rppd divider,
     which removes the resistors' corner from the load nodes' level. A 78 um over 22 um divider
     put the load nodes 78 mV under their aim (quads at -13 mV, fast_hot_low). With 64 um over
     36 um: fast_hot_low 51.7 mV (RF pair), fast_slow_passives 56.1 mV (bq1), slow at 85 C
     49.8 mV (RF pair, 51.3 mV before). The follower's larger gate-source voltage at the slow
     corner put the load nodes 17 mV lower there, and the quads' smaller drain-source voltage
     took 1.5 mV from the RF pair below them. The divider went to 63.5 um over 36.5 um, 3 mV
     higher at every corner (Results).
#. Zero residual after the cold-start mend (``signoff sim signoff/foyra.toml zero --corner tt
   --samples 20 -j 3 --out build/signoff/zero2-base``, tt, 27 C, 20 samples, follower
   reference): 0.127 deg sigma against 0.12. Hand runs of samples 1, 10 and 17 (ngspice on
   copies of that run's decks with the store's inner nodes saved, tt, 27 C) split the three
   worst residuals (-0.255, -0.258 and -0.237 deg) into the detector's own move between zero mode
   and the first sample (-0.146, -0.244 and -0.151 deg) and the store's part (-0.109, -0.014
   and -0.086 deg). The ties' injection was at most 0.017 deg of it. The rest came from the
   cold start. ``cmb`` was still rising about 20 mV/ns when zero fell, because stages 2 to 4
   turn on from ground one after another and their capacitors draw on it, and through the first
   stage's two ties, whose resistances differ, the ramp left ``mp`` and ``mn`` 0.53 mV apart in
   sample 1. The same ramp, carried through the 70 fF capacitors, held the first stage's output
   common mode about 13 mV high, and its gain moved as that relaxed. In sample 1 without the
   ``.ic`` (a warm start) the residual was -0.174 deg, with -0.027 deg from the store. Four
   attempts, each a hand run of sample 1 (and of sample 17 where given):

   - The first stage's ties at 0.5 um, as the open points proposed: -1.036 deg. The tied inputs
     were still 40 mV under ``cmb`` and 8.8 mV apart when zero fell.
   - The first stage's ties at 4 um: -0.193 deg, with 0.18 mV left between ``mp`` and ``mn``
     and twice the injection (0.34 mV).
   - A 4 um equaliser between ``mp`` and ``mn`` on the inverted zero: -0.202 deg (-0.224 in
     sample 17), 0.10 mV left between them, but the gain 2.8% lower. With the first stage's ties
     also on their own replica (``cma``): -0.189 and -0.213 deg.
   - The first stage's tail at 15 um / 0.52 um, for more output resistance: the tail carried far
     more than 150 uA on ``vb``, the stage's outputs fell to 0.31 V and the gain to
     3.6 mV/deg. Not kept.

   The store kept ``cma`` and a 2 um equaliser of one finger, so that ``mp`` and ``mn`` see the
   same junction: 0.112 deg sigma over the 20 samples (Results).
