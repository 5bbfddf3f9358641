Quadrature VCO
==============

The quadrature VCO holds two npn13G2 LC cores, I and Q. The I core is driven by +Q and the Q
core by -I, each through two coupling pairs. The short-lag pair's current lags the driving tank
by about 33 deg and the long-lag pair's by about 67 deg. Two gate lines from the trim DAC feed
the coupling tails: line A (``vb_dn``) feeds the I core's long-lag pair and the Q core's
short-lag pair, line B (``vb_up``) the other two. Moving current from line A to line B shortens
the I core's effective lag and lengthens the Q core's, and the lead of I is 90 deg plus half
the difference of the Q and I cores' effective lags. Part of each cross-coupled tail is fed
from the line of its own core's long-lag pair, which keeps the span of the trim nearly the
same at every vtune (see `Steered cross-coupled current`_). All figures in these notes come
from the schematic.

Circuit
-------

``qvco`` contains the drawn core ``qvco_core``, two lumped tank coils (``coil``, 180 pH
differential, Q = 12 at 40 GHz) with their centre taps at vdd, the kit inverter
``sg13g2_inv_4`` that makes ``en_b`` from ``en``, and wire-load estimates on its outputs.
``bias`` holds the reference and the tail masters, and ``trim_dac`` the two line masters and
the steering cells.

Every HBT has self-heating switched off (``selft=0``), because the thermal node stalls the
solver while the HBTs carry no current. Each device dissipates under 1.5 mW.

.. list-table:: Ports
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Ports
   * - ``qvco_core``
     - vdd vss ip in qp qn vtune en_b vb_tail vb_up vb_dn
   * - ``qvco``
     - vdd vss ip in qp qn vtune en vb_tail vb_up vb_dn
   * - ``trim_dac``
     - vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn
   * - ``bias``
     - vdd vss iref vb_tail vb_qed vb_p

.. list-table:: Signals
   :header-rows: 1
   :widths: 22 78

   * - Signal
     - Use
   * - ip, in, qp, qn
     - tank nodes, DC at vdd, each loaded by 30 fF and the detector in the macro
   * - vtune
     - varactor control, 0 to 1.2 V
   * - en, en_b
     - en high (en_b low) lets the cores oscillate
   * - vb_tail
     - gate line of the fixed cross-coupled tails, 100 uA into a 10 um / 0.5 um master
   * - vb_up, vb_dn
     - lag-steering lines (B and A), 200 uA each into 10 um / 0.26 um masters at mid code.
       More current in vb_up raises the lead of I.
   * - vb_qed
     - gate line of the detector's tails, 100 uA into a 5 um / 0.26 um master
   * - vb_p
     - PMOS gate line of the DAC and of the NMOS masters' feeds, 2.5 uA/um at l = 1 um

Devices of ``qvco_core``
~~~~~~~~~~~~~~~~~~~~~~~~

The I and Q cores are mirror images. Instance names of the Q core are given after a slash.
MOS devices are sg13_lv with their junction areas in the netlist.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Instances
     - Size
     - Reason
   * - xq1, xq2 / xq7, xq8 (cross-coupled)
     - npn13G2, nx = 1, one instance each
     - Smallest emitter. The kit draws each instance's area with 10% sigma whatever its nx,
       and the draw acts through the device's own base-collector capacitance across the tank,
       so a second instance would add randomly drawn capacitance.
   * - xq3, xq4 / xq9, xq10 (short-lag pair)
     - npn13G2, nx = 1, one instance each
     - As the cross-coupled devices; 1.3 mA at mid code, 1.9 mA at the end codes
   * - xr3, xr4 / xr9, xr10
     - rppd 2 um x 1 um, about 165 ohm
     - With the base capacitance and the HBT's own delay (about 15 deg), the current lags
       the drive by about 33 deg
   * - xq5a, xq5b, xq6a, xq6b / xq11a, xq11b, xq12a, xq12b (long-lag pair)
     - npn13G2, nx = 1, two instances per side on one base
     - The long lag follows the ratio of the devices' own capacitance to the network, so two
       draws average
   * - xr5, xr6 / xr11, xr12
     - rppd 1 um x 1.4 um, about 430 ohm
     - Current lag about 67 deg into the two devices' base capacitance, 34 deg more than the
       short pair at every corner
   * - xti / xtq (fixed cross-coupled tail)
     - 50 um / 0.5 um, 10 fingers
     - 0.5 mA from vb_tail
   * - xtia / xtqb (steered cross-coupled tail)
     - 30 um / 0.26 um, 6 fingers
     - 0.6 mA at mid code from vb_dn / vb_up, the line of the core's own long-lag pair
   * - xt34, xt56 / xt910, xt1112 (coupling tails)
     - 65 um / 0.26 um, 13 fingers
     - 1.3 mA at mid code; l = 0.26 um keeps the lines' capacitance low for the search
   * - xdi / xdq, xd34, xd56 / xd910, xd1112 (disable followers)
     - 60 um and 100 um / 0.13 um
     - Take the whole tail current, up to 1.9 mA on a coupling tail, while en is low
   * - xvip, xvin / xvqp, xvqn (varactors)
     - 18 um / 0.4 um, 8 fingers
     - Inversion mode, gate on the tank, source and drain on vtune; sized with the fixed
       capacitor for the tuning rows
   * - xcti / xctq (fixed tank capacitor)
     - cap_cmim 3.6 um x 3.6 um
     - Sets f_low and f_high together with the varactor
   * - cw_* (wire loads)
     - 5 fF a tank node, 0.5 fF a base, 2 fF an emitter node
     - Each tank node also runs to two lag resistors at the other core

The lag networks have no cap_cmim of their own. A capacitor at the base raises the tank's loss
for the same lag, and the base capacitance of the HBTs, most of it diffusion capacitance that
the area draw does not move, already sets the lag. The difference of the two lags, which sets
the trim, stays within 33 to 35 deg from slow to fast because both networks sit on the flat
part of the arctangent.

Disable
~~~~~~~

The tails stay biased at all times. While en is low, ``en_b`` is at vdd and an NMOS follower
from vdd to each of the six emitter nodes takes the whole tail current, so no HBT conducts and
both tanks are still (idle_mv in `Results`_). When en rises the followers turn off within the
inverter's edge and the HBTs take the tail currents. The followers load only the emitter nodes.

Steered cross-coupled current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the lines feeding only the coupling tails, the trim spanned 16.8 deg at vtune 0.6 V but
11.9 deg at vtune 1.2 V (tt, 0 C), a ratio of 1.55 over the corners and vtune, which the span
and LSB rows cannot both take (they allow about 1.4). Steering between the pairs changes the
two cores' amplitudes in opposite directions, and at mid vtune the varactors turn that into
extra phase. With 0.6 mA of each cross-coupled tail fed from the line of the core's own
long-lag pair, the core whose long pair gains current also gains cross-coupled current. The
amplitude difference at the end codes fell from about 12% to about 2%, and the cross-coupled
current ratio adds a term of its own through the coupled tanks. The span now varies by 1.14
over the corners, temperatures and vtune.

Loading
~~~~~~~

Each tank node carries 30 fF of output load, 4 fF of wire estimate in ``qvco``, 5 fF in the
core, and the detector chain. An .ac run of ``qed``, the offset store and the comparator at
their bias (tt, 40 GHz, I and Q driven in quadrature) gives 24.3 fF and 0.13 mS a tank node.
The tanks are therefore loaded mostly by the coil's own loss and the lag networks.

Trim DAC and bias
-----------------

``trim_dac`` steers binary-weighted PMOS unit currents (4.45 uA a unit, l = 1 um, one device
a bit) between the line masters, on top of a fixed share of 130 uA in each line. A set bit
sends its current to vb_up. The half-size cell goes to vb_dn (lag side) while trial is high
and to vb_up after, so that the final code rounds. At code 10000 with trial high the lines
differ by half a unit, a quarter of an LSB. The line masters and the coupling tails share
l = 0.26 um and 20 uA/um. Each line carries 0.5 pF of MIM decoupling against the tails'
gate-drain coupling of the 80 GHz emitter ripple, kept small because a trial code must settle
on the lines within a comparison.

``bias`` mirrors iref (100 uA) through a 10 um / 2 um pair, long enough that the PMOS master's
drain voltage, which follows vdd, moves the current by under 3% from slow to fast. All PMOS
mirrors of vb_p have l = 1 um. Each gate line carries a cw_* estimate for its run across the
macro (10 to 20 fF) and each unit source's drain one of 1 to 2 fF.

.. list-table:: Devices of ``trim_dac`` and ``bias``
   :header-rows: 1
   :widths: 30 30 40

   * - Instances
     - Size
     - Current
   * - xmu, xmd (line masters)
     - NMOS 10 um / 0.26 um
     - 200 uA at mid code, 143 to 257 uA at the end codes
   * - xfu, xfd (fixed shares)
     - PMOS 52 um / 1 um
     - 130 uA
   * - xs4 to xs0, xsh (units)
     - PMOS 28.48, 14.24, 7.12, 3.56, 1.78, 0.89 um / 1 um
     - 71.2 uA to 2.2 uA
   * - steering pairs
     - PMOS 4 um down to 0.3 um / 0.13 um
     - under 20 mV drop
   * - xmr, xmn1 (reference pair)
     - NMOS 10 um / 2 um
     - 100 uA
   * - xmp1 to xmp3
     - PMOS 40 um / 1 um
     - 100 uA each
   * - xmn2 (vb_tail master)
     - NMOS 10 um / 0.5 um
     - 100 uA
   * - xmn3 (vb_qed master)
     - NMOS 5 um / 0.26 um
     - 100 uA

Trim
----

A higher code raises the lead of I. The trim bench runs codes 0 and 31 with trial low (half
cell on the lead side) at vtune 0, 0.6 and 1.2 V. Its span of each sign is counted from
90 deg, the lead of the symmetric schematic at balanced lines, so trim_span_deg is the least
of lead(31) - 90 and 90 - lead(0) over the three vtune points, and lsb_deg is the largest
(lead(31) - lead(0)) / 31. With trial low, code 31 sits 15.75 units and code 0 15.25 units
from balance, so the negative side is the weaker one.

.. list-table:: Span below and above 90 deg and LSB, from the trim run (schematic)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - vtune 0 V
     - vtune 0.6 V
     - vtune 1.2 V
   * - tt, 0 C
     - -7.12 / +7.39, 0.468
     - -6.74 / +7.00, 0.443
     - -7.20 / +7.48, 0.474
   * - tt, 85 C
     - -7.24 / +7.52, 0.476
     - -7.18 / +7.45, 0.472
     - -6.97 / +7.24, 0.459
   * - slow, 0 C
     - -6.96 / +7.22, 0.457
     - -6.65 / +6.91, 0.438
     - -6.60 / +6.85, 0.434
   * - slow, 85 C
     - -6.82 / +7.08, 0.448
     - -6.84 / +7.10, 0.450
     - -6.57 / +6.82, 0.432
   * - fast, 0 C
     - -7.12 / +7.40, 0.469
     - -7.02 / +7.29, 0.462
     - -7.13 / +7.41, 0.469
   * - fast, 85 C
     - -7.43 / +7.71, 0.488
     - -7.38 / +7.66, 0.485
     - -6.96 / +7.23, 0.458

Run: ``signoff sim signoff/foyra.toml trim -j 3``, every corner at 0 and 85 C (the row's
points). The least span is 6.57 deg (slow, 85 C, vtune 1.2 V) and the largest LSB 0.488 deg
(fast, 85 C, vtune 0 V). I leads Q by 82.6 to 97.7 deg over all points.

Skew under mismatch
-------------------

Every source of skew acts through the balance of the two tanks or the two cores' effective
lags. The kit draws each npn13G2 instance's emitter area with a 10% sigma, and the draw scales
every junction capacitance of the device. On the cross-coupled devices it is the
base-collector capacitance, which sits across the tank, that matters (a 1% draw of the
base-collector capacitance alone moved the lead by 0.038 deg, of the base-emitter by 0.013 deg
and of the collector-substrate by 0.005 deg, tt). On the long-lag devices the same capacitance
feeds the device's own tank into its high-impedance base, so it moves that pair's lag.

The first measure was stronger coupling against the cross-coupled current (2.6 mA of
coupling against 1.1 mA cross-coupled in each core), which lowered the cores' sensitivity to a
tank imbalance about fourfold from the first core's. The second was one minimum device for
every HBT whose draw acts through its absolute capacitance, and two devices for each long-lag
side, whose draw acts through a ratio. A third device per side lowered the sigma by a further
2% and cost 11% of the swing at slow, 85 C, so it was not taken. The varactor share could not
be lowered, because f_high at slow, 85 C sits 0.5 GHz above its aim.

.. list-table:: Skew budget, tt, vtune 0.6 V, code 10000 (schematic)
   :header-rows: 1
   :widths: 30 17 17 10 13 13

   * - Source
     - Sensitivity
     - Kit sigma
     - Count
     - Sigma (deg)
     - Share
   * - Emitter area, cross-coupled HBT
     - SENS_X
     - 10%
     - 4
     - SIG_X
     -
   * - Emitter area, long-lag HBT
     - SENS_L
     - 10%
     - 8
     - SIG_L
     -
   * - Emitter area, short-lag HBT
     - SENS_S
     - 10%
     - 4
     - SIG_S
     -
   * - Line master (xmu, xmd), current
     - SENS_LINE
     - 2.3%
     - 2
     - SIG_LINE
     -
   * - Short-lag tail current
     - SENS_TS
     - 0.9%
     - 2
     - SIG_TS
     -
   * - Long-lag tail current
     - SENS_TL
     - 0.9%
     - 2
     - SIG_TL
     -
   * - Steered cross-coupled tail current
     - SENS_TA
     - 1.3%
     - 2
     - SIG_TA
     -
   * - Fixed cross-coupled tail current
     - SENS_TI
     - 0.75%
     - 2
     - SIG_TI
     -
   * - Varactor threshold
     - SENS_V
     - 1.45 mV
     - 4
     - SIG_V
     -
   * - Fixed tank MIM
     - SENS_C
     - 0.27%
     - 2
     - SIG_C
     -
   * - Lag resistors, short and long
     - SENS_R
     - 1.1%, 1.3%
     - 8
     - SIG_R
     -
   * - Sum of squares
     -
     -
     -
     - SIG_ALL
     -

Sensitivities are one-at-a-time runs of the core with its bias, DAC and the detector chain at
tt (one device changed by 1%, or its varactor's source and drain moved by 1 mV, which equals a
1 mV threshold shift), on the same circuit as the benches. The kit sigmas of the MOS currents
are the threshold sigma of the kit's mismatch model (3.9 mV um NMOS, 2.2 mV um PMOS) times the
device's gm/Id at its bias (9.5 for the tails and masters), those of rppd and MIM come from
the kit's mismatch model run on the single device over 40 seeds.

MISMATCH_RUNS

Testbenches
-----------

Every bench loads the VCO as the macro does: 30 fF and the detector chain (``qed``, offset
store and comparator, benches/qed_load.inc) on each tank node, ``bias`` fed with 100 uA into
``iref``, and ``trim_dac``. The trim bits and trial are driven through 1 kohm, enable through
100 ohm with a 50 ps edge. Decks set one thread and a 0.5 ps maximum step. Phase, frequency
and amplitude come from model/phase.py, start-up measures from model/startup.py.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Bench
     - Stimulus
     - Figures
   * - tune
     - code 10000, vtune 0, 0.6 and 1.2 V, en at 1 ns, frequency over 4 to 5 ns once the
       amplitude is within 1% of its final value
     - f_low_ghz, f_mid_ghz, f_high_ghz
   * - swing
     - codes 0 and 31 at vtune 0 and 1.2 V
     - swing_mv (least of the eight amplitudes), swing_max_mv
   * - startup
     - the contents of ``qvco`` with each coil's centre tap fed through a 0 V source, vtune
       0.6 V, en at 3 ns. A 40 GHz burst through 2 fF into each tank node with Q leading I
       runs from 1.5 ns to the enable edge and leaves about 1 mV in the Q-leading mode. A
       second run has no burst and steps the I tank by 1 mV at the edge. Bias and DAC take
       their supply through a source of their own.
     - t90_ns, i_lead_deg, pretrim_error_deg, quadrature_ns, idle_mv, mode_wanted_mv,
       mode_unwanted_mv, tap_ma_0p5, tap_ma_1p0, tap_ma_1p5 (I core's centre-tap current
       0.5, 1 and 1.5 ns after the edge), core_mw, bias_dac_mw, t90_split_ns,
       i_lead_split_deg
   * - trim
     - codes 0 and 31 with trial low at vtune 0, 0.6 and 1.2 V, static code, en at 0.1 ns,
       2.4 ns each
     - trim_span_deg, lsb_deg, lead_min_deg, lead_max_deg
   * - skew
     - the startup circuit at code 10000 with trial high, vtune 0.6 V, en at 0.1 ns, no
       burst but the 1 mV step, 2.4 ns
     - pretrim_error_deg, lead_drift_deg
   * - noise
     - ``.noise`` at bias with both tanks shorted by noiseless 1 ohm resistors, AC of the
       loaded tank with the HBTs off, and a transient for swing and frequency
     - pn_1mhz_dbc, a Leeson estimate, with tank_q, tank_rp_ohm and noise_factor

The trim and skew benches take the lead over the last 0.6 ns (about 23 cycles) and fail when
it differs by more than 0.05 deg from the 0.6 ns before, so a run that has not settled gives
no figure. Both put the same 2 fF that carries the start step onto the Q tank too, because
1 fF of imbalance moves the lead by about 1 deg. The startup bench reads the core current at
the coils' centre taps, outside the core, so the same deck reads an extracted core. The noise
post script fails when SIGNOFF_DIR or SIGNOFF_TEMP is not set.

The planted fault ``coupling_swap`` (tests/faults/coupling_swap.patch) swaps the Q core's
coupling bases, so that the Q core is driven by +I. Both couplings then have one sign and the
cores lock in phase or in anti-phase, which the i_leads_q row catches (design review D7).

Results
-------

RESULTS

Design failures
---------------

FAILURES
