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
differential, Q = 12 at 40 GHz) with their centre taps fed from vdd through about 1.6 ohm
each (see `Common-mode damping`_), the kit inverter
``sg13g2_inv_4`` that makes ``en_b`` from ``en``, and wire-load estimates on its outputs.
``bias`` holds the reference and the tail masters, and ``trim_dac`` the two line masters and
the steering cells.

In the schematic every HBT has self-heating switched off (``selft=0``), because the thermal
node stalls the solver while the HBTs carry no current. Each device dissipates under 1.5 mW.
The extracted core carries no instance parameters, so its HBTs take the kit's default
(``selft=1``), and every macro bench on the drawn core simulates self-heating. Its effect is
small: the calibrate deck of the CI run at tt (qvco_core extracted, first 6 ns, run by hand
with ngspice) gave the same lead of I, 90.910 deg from 4.0 to 5.9 ns, with and without
``selft=0`` added to the extracted core's HBTs, 2 MHz lower frequency, 0.07 mV less swing and
0.4% more supply current with self-heating on.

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
     - tank nodes, DC at vdd, each loaded by 30 fF and the detector chain in the macro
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
MOS devices are sg13_lv with their junction areas in the netlist. The tails and the disable
followers have fingers of 9.3 to 10 um, close to the 10 um that the kit's PCell allows,
because the extracted core carries each finger as a device of its own. The varactors keep
fingers of 2.5 um, because the kit's MOS model has no gate resistance. At 10 um a finger, the
gate resistance of a varactor would be about 30 ohm against a reactance near 60 ohm at 45 GHz,
a loss that no simulation of this netlist would show. The tails' masters (xmn2 in ``bias``,
xmu and xmd in ``trim_dac``) are one finger of 10 um each, the tails' own finger width,
because the kit's model gives a wider finger more current per um (see `Design failures`_).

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
     - 50 um / 0.5 um, 5 fingers
     - 0.5 mA from vb_tail
   * - xtia / xtqb (steered cross-coupled tail)
     - 30 um / 0.26 um, 3 fingers
     - 0.6 mA at mid code from vb_dn / vb_up, the line of the core's own long-lag pair
   * - xt34, xt56 / xt910, xt1112 (coupling tails)
     - 65.1 um / 0.26 um, 7 fingers
     - 1.3 mA at mid code; l = 0.26 um keeps the lines' capacitance low for the search
   * - xdi / xdq (disable followers)
     - 60 um / 0.13 um, 6 fingers
     - Take the whole cross-coupled tail current while en is low
   * - xd34, xd56 / xd910, xd1112 (disable followers)
     - 100 um / 0.13 um, 10 fingers
     - Take up to 1.9 mA of a coupling tail at the end codes
   * - xvip, xvin / xvqp, xvqn (varactors)
     - 20 um / 0.4 um, 8 fingers
     - Inversion mode, gate on the tank, source and drain on vtune; sized with the fixed
       capacitor for the tuning rows
   * - xcti / xctq (fixed tank capacitor)
     - cap_cmim 2.9 um x 2.9 um
     - Small, so that f_high keeps about 5% of margin for the extracted wiring

The core carries no wire-load estimates, because the drawn core is extracted and its
capacitors could not be matched by LVS. The extraction of the earlier drawn core added about
11.5 fF a tank node and lowered f_high by about 5%.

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

Each tank node carries 30 fF of output load, 4 fF of wire estimate in ``qvco`` and the
detector chain. An .ac run of ``qed``, the offset store and the comparator at
their bias (tt, 40 GHz, I and Q driven in quadrature) gives 24.3 fF and 0.13 mS a tank node.
The tanks are therefore loaded mostly by the coil's own loss and the lag networks.

Common-mode damping
~~~~~~~~~~~~~~~~~~~

The common mode of a tank (the mean of its two nodes) carries no differential current, and
without damping of its own it is loaded only by the coil's series loss and the lag networks.
The coupling pairs join the two tanks' common modes. A common-mode swing on one tank moves the
bases of the other core's coupling pairs through the lag resistors, the pairs' emitter nodes
follow, and the capacitance on those nodes (tail drains and disable followers) draws a current
through the pairs' collectors from the other tank. Behind the lag, part of that current is in
phase with the driving swing. When the two tanks' common modes move in anti-phase it acts as a
negative conductance, which the cross-coupled pairs' own emitter nodes only partly damp. The
77 GHz ripple of the cores is in anti-phase between I and Q too, so it pumps that mode.

At the fast corner and 0 C the anti-phase common mode grew near 36.5 GHz with a time constant
of about 0.5 ns, and its beat with the oscillation at 38.5 GHz gave the lead a wobble of
1.9 GHz (`Design failures`_). The in-phase common mode near 40.5 GHz, the other sideband of
the 77 GHz ripple, showed on vtune and en_b.

Each coil's centre tap is therefore fed from vdd through an rsil resistor of 20 um by 3.3 um
(``xrti``, ``xrtq`` in ``qvco``), about 1.6 ohm at 0.2 mA/um. It adds to the common mode's
series loss of about 0.94 ohm (the coil's two halves in parallel), which should raise the
mode's damping about 2.7 times, and it drops about 6 mV at 4 mA a core. The differential
current does not pass through it.

Trim DAC and bias
-----------------

``trim_dac`` steers binary-weighted PMOS unit currents (6.1 uA a unit, l = 1 um, one device
a bit) between the line masters, on top of a fixed share of 116 uA in each line. A set bit
sends its current to vb_up. The half-size cell goes to vb_dn (lag side) while trial is high
and to vb_up after, so that the final code rounds. At code 10000 with trial high the lines
differ by half a unit, a quarter of an LSB. The line masters and the coupling tails share
l = 0.26 um and 21 uA/um. Each line carries 0.5 pF of MIM decoupling against the tails'
gate-drain coupling of the 80 GHz emitter ripple, kept small because a trial code must settle
on the lines within a comparison.

``bias`` mirrors iref (100 uA) through a 10 um / 2 um pair into a 10.6 um master, 106 uA,
long enough that the PMOS master's drain voltage, which follows vdd, moves the current by under
3% from slow to fast. The 6% over iref is for the swing on the extracted core (see `Swing and
trim on the extracted core`_); the detector's master is scaled back to keep 100 uA. All PMOS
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
     - 212 uA at mid code, 121 to 303 uA at the end codes
   * - xfu, xfd (fixed shares)
     - PMOS 43.68 um / 1 um
     - 116 uA
   * - xs4 to xs0, xsh (units)
     - PMOS 36.88, 18.44, 9.22, 4.61, 2.305, 1.155 um / 1 um
     - 98 uA to 3.1 uA
   * - steering pairs
     - PMOS 5.08 um down to 0.3 um / 0.13 um
     - under 20 mV drop
   * - xmr, xmn1 (reference pair)
     - NMOS 10 um and 10.6 um / 2 um
     - 100 uA, 106 uA
   * - xmp1, xmp2
     - PMOS 40 um / 1 um
     - 106 uA each
   * - xmp3
     - PMOS 37.7 um / 1 um
     - 100 uA
   * - xmn2 (vb_tail master)
     - NMOS 10 um / 0.5 um
     - 106 uA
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

.. list-table:: Span below and above 90 deg and LSB, previous revision (schematic)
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

Run: ``signoff sim signoff/foyra.toml trim -j 3`` on the previous revision (18 um varactors,
3.6 um MIM, the core's wire-load estimates), every corner at 0 and 85 C (the row's points).
The least span is 6.57 deg (slow, 85 C, vtune 1.2 V) and the largest LSB 0.488 deg (fast,
85 C, vtune 0 V). I leads Q by 82.6 to 97.7 deg over all points. This revision's tank was run
at slow, 85 C only (`Results`_).

Skew under mismatch
-------------------

Every source of skew acts through the balance of the two tanks or the two cores' effective
lags. The kit draws each npn13G2 instance's emitter area with a 10% sigma, and the draw scales
every junction capacitance of the device. The collector of every HBT sits on a tank node, so
each draw unbalances the tanks by its own absolute capacitance. On the long-lag devices the
draw also moves the lag of their base network. The two effects add: raising both devices of
one long-lag side by 10% moved the lead by 0.556 deg, twice the 0.270 deg of one device.

Sensitivities are one-at-a-time runs of the skew bench at tt, on copies of the core with one
device changed (nx raised by 10% for an HBT, w raised by 1% for a tail or the MIM, l by 1% for
a lag resistor, and a 1 mV source in series with one varactor's source and drain, which equals
a 1 mV threshold shift). A line master's 1% was run as 1% more width in every tail of line A.
The runs are in build/signoff/vco2-sensA (core of the previous revision: 18 um varactors,
3.6 um MIM, 2.6 mA of coupling against 1.1 mA cross-coupled) and build/signoff/vco2-B0a (line
master). The kit sigmas of the MOS currents are the kit's threshold sigma (3.9 mV um NMOS)
times the device's gm/Id at its bias (9.5 for the tails and masters). Those of rppd and MIM
come from the kit's mismatch model run on the single device over 40 seeds.

.. list-table:: Skew budget, tt, vtune 0.6 V, code 10000, previous revision (schematic)
   :header-rows: 1
   :widths: 34 17 13 8 14 14

   * - Source
     - Sensitivity
     - Kit sigma
     - Count
     - Sigma (deg)
     - Share
   * - Emitter area, cross-coupled HBT
     - -0.026 deg/%
     - 10%
     - 4
     - 0.52
     - 22%
   * - Emitter area, long-lag HBT
     - -0.027 deg/%
     - 10%
     - 8
     - 0.76
     - 47%
   * - Emitter area, short-lag HBT
     - -0.018 deg/%
     - 10%
     - 4
     - 0.35
     - 10%
   * - Line master (xmu, xmd), current
     - -0.146 deg/%
     - 2.3%
     - 2
     - 0.48
     - 18%
   * - Steered cross-coupled tail current
     - -0.060 deg/%
     - 1.3%
     - 2
     - 0.11
     - 1%
   * - Varactor threshold
     - 0.035 deg/mV
     - 1.45 mV
     - 4
     - 0.10
     - 1%
   * - Lag resistors, long and short
     - -0.030, -0.012 deg/%
     - 1.3%, 1.1%
     - 8
     - 0.08
     - 0.5%
   * - Short-lag tail current
     - 0.060 deg/%
     - 0.9%
     - 2
     - 0.08
     - 0.5%
   * - Fixed cross-coupled tail current
     - -0.054 deg/%
     - 0.75%
     - 2
     - 0.06
     - 0.3%
   * - Fixed tank MIM
     - -0.119 deg/%
     - 0.27%
     - 2
     - 0.05
     - 0.2%
   * - Long-lag tail current
     - -0.027 deg/%
     - 0.9%
     - 2
     - 0.03
     - 0.1%
   * - Sum of squares
     -
     -
     -
     - 1.11
     -

The HBT area draws make four fifths of the budget and the line masters most of the rest. The
detector chain adds its own draws through its inputs on the tanks. The skew bench with the
detector chain replaced by 29 fF and 7.7 kohm on each tank node gave a sigma of 0.97 deg over
15 samples at tt (build/signoff/vco2-noqed), against 1.22 deg with the chain, so about 0.7 deg
of the sigma may come from the detector chain. With 15 samples that estimate is coarse.

The worst samples show the mechanism. In the three samples with the largest error (tt, 3.2,
3.2 and 2.2 deg, build/signoff/vco2-skew1-tt) the I amplitude exceeds the Q amplitude by 2.2
to 4%, and in the most negative one (-1.7 deg) the Q amplitude is 3.4% the larger. At vtune
0.6 V the varactors sit near threshold over most of the swing, so an amplitude difference
becomes a capacitance difference between the tanks.

Measures taken in earlier revisions were stronger coupling against the cross-coupled current
(2.6 mA against 1.1 mA in each core), which lowered the cores' sensitivity to a tank
imbalance about fourfold from the first core's, and one minimum device for every HBT with two
for each long-lag side. A third device per side lowered the sigma by 2% and cost 11% of the
swing at slow, 85 C, so it was not taken. The instance count now stays fixed, because the
layout follows the schematic's instances.

.. list-table:: Skew attempts, 30 fixed-seed samples, code 10000, vtune 0.6 V (schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Design and run
     - tt
     - slow
     - fast
   * - previous revision, with the core's wire-load estimates (build/signoff/vco-skew5)
     - -3.49 / +4.52
     - -3.50 / +4.61, missed
     - -3.02 / +3.87
   * - 1: this revision's tank, no wire-load estimates, 2.4 ns bench
       (build/signoff/vco2-skew1-tt)
     - -3.08 / +4.22, 29 samples
     - not run
     - not run
   * - 2: 2.8 mA of coupling against 0.9 mA cross-coupled, line masters of twice the area
       (build/signoff/vco2-skewC)
     - -2.99 / +4.23, 29 samples
     - stopped
     - stopped
   * - design of attempt 1 with the masters' fix, 3 ns bench and 1 ns windows
       (build/signoff/vco2-fix-skew-slow)
     - not run
     - -3.73 / +4.89, missed
     - not run

Figures are the mean less and plus three sigma, in deg, against the specification's 4.5 deg.
Runs: ``signoff sim signoff/foyra.toml skew -j 3`` with ``--corner tt`` where only tt was run.
The mean of the fixed-seed samples (0.4 to 0.7 deg) is far from the nominal lead error of
0.04 deg, because the sample set is small and the few samples with the largest amplitude
difference lie on the positive side.

The skew row stays missed at slow after these attempts, and the work on it stopped there. The
remaining levers change the instance count (one long-lag device per side, whose lag and tank
shares could not be separated in the time) or lie in the detector chain's inputs on the tanks.

Attempt 1 changed nothing for skew; the smaller MIM and the missing wire loads raised the
varactors' share of the tank. In attempt 2 the coupling ratio rose from 2.4 to 3.1 at the same
core current, which lowered the sensitivities of a cross-coupled and a long-lag device only to
-0.245 and -0.264 deg per 10% (build/signoff/vco2-A), and the line masters' doubled area (0.5 mW
more) should have lowered their share by the square root of two. The tt figure did not move,
the two worst samples stayed at 3.1 and 3.3 deg, and the amplitude fell by about 15% with
the smaller cross-coupled current, which would have cost the swing row at the slow corner.
Attempt 2 was therefore not taken and its slow and fast runs were stopped. A sample in both
attempts (tt, sample 22) kept a wobble of about 0.035 deg with a period near 1 ns after its
amplitudes had settled, which the bench's 0.6 ns windows read as an unsettled lead (see
`Design failures`_).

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
     - code 10000, en at 0.1 ns, one run of 7.5 ns with vtune held at 0 V to 3.5 ns, then
       0.6 V and 1.2 V for 2 ns each; frequency over the last 0.5 ns of each hold once the
       amplitude is within 1% of its final value
     - f_low_ghz, f_mid_ghz, f_high_ghz
   * - swing
     - one run of 11.1 ns from en at 0.1 ns: code 0 at vtune 0 and 1.2 V, then code 31 at
       vtune 1.2 and 0 V, the code stepped at 5.7 ns; amplitude over the last 0.5 ns of each
       hold
     - swing_mv (least of the eight amplitudes), swing_max_mv
   * - startup
     - the contents of ``qvco`` with each coil's centre tap fed through a 0 V source, vtune
       0.6 V, en at 2 ns, 10 ns. A 40 GHz burst through 2 fF into each tank node with Q
       leading I runs from 1 ns to the enable edge and leaves about 1 mV in the Q-leading
       mode. Bias and DAC take their supply through a source of their own.
     - t90_ns, i_lead_deg, pretrim_error_deg, quadrature_ns, idle_mv, mode_wanted_mv,
       mode_unwanted_mv, tap_ma_0p5, tap_ma_1p0, tap_ma_1p5 (I core's centre-tap current
       0.5, 1 and 1.5 ns after the edge), core_mw, bias_dac_mw
   * - startup_split
     - the startup circuit with no burst, the I tank stepped by 1 mV at the edge, which
       splits equally between the two modes (``make startup-split``, outside CI, recorded in
       doc/records/startup_split.md)
     - t90_split_ns, i_lead_split_deg
   * - trim
     - one run of 18 ns from en at 0.1 ns, trial low: code 0 at vtune 0, 0.6 and 1.2 V, then
       code 31 at 1.2, 0.6 and 0 V, the code stepped at 8.1 ns
     - trim_span_deg, lsb_deg, lead_min_deg, lead_max_deg
   * - skew
     - the startup circuit at code 10000 with trial high, vtune 0.6 V, en at 0.1 ns, no
       burst but the 1 mV step, 3.2 ns
     - pretrim_error_deg, lead_drift_deg
   * - noise
     - ``.noise`` at bias with both tanks shorted by noiseless 1 ohm resistors, AC of the
       loaded tank with the HBTs off, and a transient for swing and frequency
     - pn_1mhz_dbc, a Leeson estimate, with tank_q, tank_rp_ohm and noise_factor

The trim and skew benches take the lead over the last 0.6 ns of a hold (about 23 cycles), and
each fails when the lead differs by more than 0.05 deg from the window before, so a run that
has not settled gives no figure. The stepped benches write their stepped sources beside the
tank voltages, and their post scripts find the holds in that record (Integration notes, Time
of the whole run, for the settling of each kind of step). Both put the same 2 fF that carries
the start step onto the Q tank too, because 1 fF of imbalance moves the lead by about 1 deg. The startup bench reads the core current at
the coils' centre taps, outside the core, so the same deck reads an extracted core. The noise
post script fails when SIGNOFF_DIR or SIGNOFF_TEMP is not set.

The planted fault ``coupling_swap`` (tests/faults/coupling_swap.patch) drives the I core's
coupling bases from -Q in place of +Q, in the schematic and in the drawing, so that the
extracted core carries it. Both couplings then have one sign and the cores lock in phase, which
the i_leads_q row catches (design review D7). The same slip in the Q core locks them in
anti-phase, where the lead reads -180 and +180 deg on alternate cycles; the quadrature time
compares leads modulo 360 deg, so that such a run still gives its figures.

Results
-------

All figures come from the schematic of this revision, with no wire-load estimates in the core
and the macro's loads on the tanks. The design as committed, with the masters of one 10 um
finger, was run at the points below, each with ``signoff sim signoff/foyra.toml BENCH
--corner CORNER --at temp=T -j 1`` (skew with ``-j 2`` over its 30 samples).

.. list-table:: Design as committed
   :header-rows: 1
   :widths: 22 18 20 40

   * - Figure
     - Limit or aim
     - Value
     - Point and run
   * - tune.f_high_ghz
     - at least 41 (aim 44.5)
     - 45.00 GHz
     - slow, 85 C (build/signoff/vco2-fix-tune-s85)
   * - tune.f_low_ghz
     - at most 39 (aim 38)
     - 37.75 GHz
     - fast, 0 C (build/signoff/vco2-fix-tune-f0)
   * - trim.trim_span_deg
     - at least 6
     - 6.51 deg
     - slow, 85 C, vtune 1.2 V (build/signoff/vco2-fix-trim-s85)
   * - trim.lsb_deg
     - at most 0.55
     - 0.461 deg
     - slow, 85 C, vtune 0.6 V, same run
   * - skew.pretrim_error_deg
     - -4.5 to 4.5
     - -3.73 / +4.89 deg, missed
     - slow, 30 samples (build/signoff/vco2-fix-skew-slow)
   * - startup
     - t90 at most 2 ns, lead 45 to 135 deg
     - no figure without the centre-tap feeds
     - fast, 0 C (build/signoff/vco2-fix-startup-f0), see `Design failures`_

The startup figures with the centre-tap feeds come from a copy of the startup bench whose two
centre-tap sources feed the taps through the same rsil resistors as ``qvco``
(build/vco3/startup_tap.sp, bench startup_tap), run with ``signoff sim
build/vco3/startup_tap.toml startup_tap --corner CORNER -j 1 --schematic``. The project's
startup and skew benches, which copy the contents of ``qvco``, still feed the taps straight
from vdd.

.. list-table:: Start-up with the centre-tap feeds (schematic)
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Figure
     - fast, 0 C
     - tt, 0 C
     - tt, 27 C
     - tt, 85 C
     - Limit
   * - t90_ns
     - 0.497
     - 0.608
     - 0.635
     - 0.702
     - at most 2
   * - i_lead_deg
     - 90.019
     - 90.032
     - 90.034
     - 90.037
     - 45 to 135
   * - quadrature_ns
     - 0.259
     - 0.302
     - 0.302
     - 0.316
     -
   * - mode_unwanted_mv
     - 0.983
     - 1.033
     - 1.041
     - 1.048
     -
   * - t90_split_ns
     - 0.438
     - 0.531
     - 0.552
     - 0.602
     -
   * - i_lead_split_deg
     - 90.019
     - 90.032
     - 90.034
     - 90.037
     -
   * - core_mw
     - 9.91
     - 8.51
     - 8.64
     - 8.89
     -
   * - bias_dac_mw
     - 0.92
     - 0.85
     - 0.84
     - 0.84
     -

Runs: build/signoff/vco3-fix-startup-f0 (``--at temp=0``), build/signoff/vco3-fix-startup-tt2
(``--at temp=0,85``) and build/signoff/vco3-fix-startup-tt (the kit's default 27 C). In every
run the lead of single cycles stays within 0.003 deg peak to peak from 4 to 12 ns, and the
amplitude is 606 mV at fast, 0 C, 566 to 567 mV at tt, 0 and 27 C, and 552 mV at tt, 85 C.

The span below and above 90 deg at slow, 85 C was -6.95 / +7.22 deg at vtune 0 V,
-7.01 / +7.27 deg at 0.6 V and -6.51 / +6.76 deg at 1.2 V. Not run on the committed design:
swing, startup at slow, trim and tune at the other points, and skew at tt and fast. Every
other figure in these notes was taken without the centre-tap feeds, and none was rerun with
them. The power at tt is 9.36 to 9.73 mW from 0 to 85 C (core_mw and bias_dac_mw above).

The first whole run of this revision (``signoff sim signoff/foyra.toml skew tune swing trim
startup -j 3``, build/signoff/vco2-final) had the tails' masters at 5 um fingers, so every tail
carried about 17% more current than the design. Its figures show the band and the margins
with that current, and are given for that reason only.

.. list-table:: Before the masters' fix, 17% more tail current
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Figure
     - Limit or aim
     - Worst
     - Where
     - Range
   * - tune.f_low_ghz
     - at most 39 (aim 38)
     - 37.69 GHz
     - fast, 0 C
     - 37.01 to 37.69
   * - tune.f_high_ghz
     - at least 41 (aim 44.5)
     - 44.91 GHz
     - slow, 85 C
     - 44.91 to 46.30
   * - swing.swing_mv
     - at least 400
     - 508.6 mV
     - slow, 85 C
     - 508.6 to 643.9
   * - swing.swing_max_mv
     - aim 700
     - 832.8 mV
     - fast, 0 C
     - 643.8 to 832.8
   * - startup.t90_ns
     - at most 2
     - 0.80 ns
     - slow, 85 C
     - 0.50 to 0.80, no figure at fast, 0 C
   * - startup.i_lead_deg
     - 45 to 135
     - 90.04 deg
     - slow, 85 C
     - 90.03 to 90.04
   * - core_mw + bias_dac_mw
     - about 10 at tt
     - 10.98 mW
     - tt, 0 C
     - 9.5 (slow, 0 C) to 12.5 (fast, 85 C)

The trim and skew benches of that run were stopped when the extra current was found.

Swing and trim on the extracted core
------------------------------------

The whole run with the drawn core (.ci/run of commit 8755543, qvco_core extracted) gave a swing
of 398.6 mV at slow, 85 C, against 400, and no trim figure, because the lead still moved by
0.07 to 0.16 deg between the trim bench's last two windows. The extracted wiring lengthens
both lags (`Drawn quadrature VCO core` in the layout notes), which moves them up the
arctangent where a unit of steered current gives less lead.

With the trim bench run to 3.6 ns every lead settled to within 0.02 deg. The runs below are
``signoff sim signoff/foyra.toml BENCH --corner CORNER --at temp=T`` on the extracted core as
drawn at commit f492c74, with its Q lag lines longer than the I core's.

.. list-table:: Trim and swing on the extracted core
   :header-rows: 1
   :widths: 34 22 22 22

   * - Design
     - trim, slow, 85 C
     - trim, fast
     - swing, slow, 85 C
   * - 4.45 uA units, 130 uA fixed share, 100 uA bias (build/signoff/lead-trim-slow,
       lead-trim-fast at 0 C)
     - 85.48 to 96.60 deg, least side 3.87, LSB 0.359
     - 0 C: 85.11 to 97.32 deg, least side 4.32, LSB 0.394
     - 398.6 mV (CI run)
   * - 5.65 uA units, 111 uA fixed share (lead-trim2-slow, lead-trim2-fast at 85 C,
       lead-swing-slow)
     - 83.97 to 98.17 deg, least side 5.21, LSB 0.458
     - 85 C: 83.25 to 99.20 deg, least side 5.71, LSB 0.514
     - 392.7 mV
   * - the same units with vb_p at 106 uA (lead-swing2-slow, lead-swing2-fast at 0 C)
     - not rerun, the ratios are unchanged
     - not rerun
     - 424.4 mV; at fast, 0 C 577.5 mV, largest 764.0 mV

The total span at its weakest point (slow, 85 C, vtune 1.2 V) grew from 9.97 to 12.72 deg,
27% as the unit, with its centre at 91.15 deg, because the Q core's lag lines carry more
capacitance than the I core's. Centred, it gives 6.36 deg each side. The largest LSB is
0.514 deg (fast, 85 C) against 0.55. The wider steering leaves one pair of each core with less
current at the end codes, which cost 6 mV of swing at slow, 85 C, vtune 0. The swing there is
current-limited, so vb_p was raised by 6% for every tail, with the detector's master scaled
back to keep its 100 uA. The largest swing at fast, 0 C, 764 mV, misses the stretch aim of 700
(739 mV before).

At fast transistors with slow passives, 85 C (a crossed corner, ``make crossed
CROSSED_SET=trim CROSSED_BENCHES=trim`` on 13a92af) the span of the weaker sign was 5.999 deg
against 6. The units and the half cell went up by a further 2%, to 30% over the schematic's
need, and the fixed shares down by 1.9 uA, so that the lines keep 212 uA at mid code. The
stepped trim bench then gave 6.12 deg there (``signoff sim benches/crossed_corners.toml trim
--corner fast_slow_passives --at temp=85``), and at the locked corners (``signoff sim
signoff/foyra.toml trim --corner fast,slow``) 6.41 to 7.38 deg with the largest LSB
0.531 deg at fast, 85 C, against 0.55.

Design failures
---------------

The entries name the run that showed each failure. Every run is on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Run and failure
     - Cause
     - Fix
   * - ``signoff sim signoff/foyra.toml tune --corner slow --at temp=85``
       (build/signoff/vco2-tune-s85): f_high 43.07 GHz against the aim of 44.5 GHz, which
       leaves 41 GHz after the extracted wiring
     - The fixed MIM and the wiring that extraction adds (about 11.5 fF a tank node, 5% of
       the frequency) leave the varactors too small a share of the tank
     - Varactors 18 to 20 um and MIM 3.6 to 2.9 um. The band was set from f_low at fast, 0 C
       with a 3 um MIM (37.54 GHz, build/signoff/vco2-tune2-f0) and f_high at slow, 85 C with
       a 2.8 um MIM (45.21 GHz, build/signoff/vco2-tune3-s85)
   * - ``signoff sim signoff/foyra.toml skew -j 3`` (build/signoff/vco-skew5, previous
       revision): +4.61 deg at slow against 4.5
     - The HBTs' area draws unbalance the tanks through their own capacitance, and the
       varactors turn the resulting amplitude difference into phase (`Skew under mismatch`_)
     - Open after the attempts in `Skew under mismatch`_. The committed design gives
       +4.89 deg at slow (build/signoff/vco2-fix-skew-slow).
   * - ``signoff sim signoff/foyra.toml skew --corner tt -j 2`` (build/signoff/vco2-skew1-tt)
       and the same at 3 ns (build/signoff/vco2-skewC): sample 22 gave no figure, its lead
       moving by 0.076 and 0.062 deg between the last two 0.6 ns windows
     - The sample keeps a wobble of about 0.035 deg with a period near 1 ns after both
       amplitudes have settled. Its source was not isolated.
     - The skew bench runs 3 ns and compares two 1 ns windows, which span a whole period of
       the wobble. The tolerance stays 0.05 deg.
   * - ``signoff sim build/vco2/A.toml`` and ``signoff sim signoff/foyra.toml skew --corner
       tt`` with attempt 2 (build/signoff/vco2-A, build/signoff/vco2-skewC): tank amplitude
       about 15% lower at tt, no gain in skew
     - 0.9 mA of cross-coupled current against 1.1 mA
     - Attempt 2 not taken
   * - ``signoff sim signoff/foyra.toml startup`` (build/signoff/vco2-final, tt, 0 C): no
       figure from the post script, ``end`` undefined where the power is read
     - The power lines used a name that only the start-up helper defines
     - The post script takes the end of the run itself. The tt, 0 C figures come from the
       same script rerun on that run's waveforms.
   * - Same run, figures of the post script: core_mw 10.13 and bias_dac_mw 0.85 at tt, 0 C,
       against about 10 mW in all; the core draws 4.25 mA a core where 3.7 mA was meant
     - The tails now have fingers of 9.3 to 10 um, but their masters (xmn2 in ``bias``, xmu
       and xmd in ``trim_dac``) keep 5 um. The kit's model gives a wider finger more current
       per um: an .op run at tt with the drains at 0.45 V (build/signoff/vco2-mirror) gave
       0.603 mA from 50 um in 5 fingers against 0.511 mA in 10, and 1.232 mA from 65.1 um in
       7 fingers against 1.054 mA in 13.
     - xmn2, xmu and xmd are one finger of 10 um each. The same .op with those masters
       (build/signoff/vco2-mirror2, about 194 uA into a line master) gave 0.515 mA from xti,
       0.582 mA from xtia and 1.240 mA from a coupling tail, 2% under the width ratio for the
       coupling tails' 9.3 um fingers.
   * - ``signoff sim signoff/foyra.toml startup`` (build/signoff/vco2-final, fast, 0 C,
       before the masters' fix, and build/signoff/vco2-fix-startup-f0 after it): no figure,
       quadrature_time finds the lead outside its band at the end of the run. In the run
       after the masters' fix the lead of single cycles starts to wobble about 3 ns after
       the enable edge, with a period of 0.52 ns, and reaches 1.9 deg peak to peak, while
       the amplitude steps from 607 to 649 mV.
     - The two tanks' common modes oscillate in anti-phase near 36.5 GHz, fed through the
       coupling pairs' emitter nodes and pumped by the 77 GHz ripple (`Common-mode
       damping`_). The runs that isolated it are listed below.
     - About 1.6 ohm of rsil in each coil's centre-tap feed in ``qvco``. No size in
       ``qvco_core``, ``bias`` or ``trim_dac`` changed.

The runs that isolated the start-up failure at the fast corner are copies of the startup
bench's burst run in build/vco3, each with one change and with the tank common modes, the
emitter nodes and the bias lines saved. Each was run with ``signoff sim build/vco3/NAME.toml
NAME --corner fast --at temp=0 -j 1 --schematic --out build/signoff/vco3-NAME``. The lead's
peak-to-peak value is over single cycles from 11.5 to 12 ns, where the startup post script
allows 0.5 deg about the final lead.

.. list-table:: Start-up at fast, 0 C, one change a run (schematic)
   :header-rows: 1
   :widths: 14 46 40

   * - Run
     - Change
     - Lead at 11.5 to 12 ns and common mode
   * - vco3-probe
     - none (design as committed)
     - 1.96 deg peak to peak, growing from 6 ns. 150 mV at 36.5 GHz in each tank's common
       mode (sum of the two nodes), I in anti-phase with Q, 35 to 50 mV on every emitter
       node, 2.3 mV on vb_up and vb_dn.
   * - vco3-fingers5
     - tails and followers on the previous revision's 5 um fingers, masters of two fingers
     - 2.43 deg, growing from 5 ns. The fingers are not the cause.
   * - vco3-wire5
     - 5 fF more on each tank node, as in the previous revision's core
     - 2.43 deg. The missing wire loads are not the cause.
   * - vco3-tapr
     - a plain 5 ohm resistor in each centre-tap feed, as a probe
     - 0.001 deg, no common-mode component
   * - vco3-fcpl60
     - coupling pairs' followers 60 um in 6 fingers instead of 100 um in 10
     - 0.18 deg and still growing, time constant about 0.9 ns against 0.5 ns
   * - vco3-fxc100
     - cross-coupled pairs' followers 100 um in 10 fingers instead of 60 um in 6
     - 0.005 deg and still growing, time constant roughly 1.6 ns
   * - vco3-tapsil
     - rsil 10 um by 1 um (about 1.6 ohm) in each centre-tap feed
     - 0.001 deg, no common-mode component

The gate lines carry a fifteenth of the emitter nodes' common-mode swing, and the centre-tap
resistors remove the wobble without touching the lines, so the shared lines are not the path.
The two follower runs show the mechanism: less capacitance on the coupling pairs' emitter
nodes or more on the cross-coupled pairs' slows the growth, but neither stops it. The
previous revision passed this point (build/signoff/vco-final-startup). Neither its fingers nor
its tank wire loads alone restore that, and which of its differences kept the mode below its
threshold was not isolated. The extracted core was not run at this point.
