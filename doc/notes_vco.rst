Quadrature VCO
==============

Circuit
-------

The quadrature VCO (``qvco``) contains the drawn core ``qvco_core``, two lumped tank coils
(``coil``) with their centre taps at vdd, a kit inverter (``sg13g2_inv_4``) that makes
``en_b`` from ``en``, and wire-load estimates. Each of the two cores is a cross-coupled
npn13G2 pair on an LC tank, and a second npn13G2 pair couples it to the other core. The I core
is driven by +Q and the Q core by -I. Each coupling base is fed from the other tank through a
series rppd resistor into its own base capacitance and a small MIM capacitor, so the coupling
current lags the driving tank. This lag selects the mode in which I leads Q.

.. list-table:: Ports of qvco
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - ip, in, qp, qn
     - output
     - Tank nodes, DC at vdd
   * - vtune
     - input
     - Varactor control, 0 to 1.2 V
   * - en
     - input
     - High to oscillate
   * - vb_tail
     - input
     - Gate line of the cross-coupled tails, 200 uA per 10 um
   * - vb_ci, vb_cq
     - input
     - Gate lines of the I and Q coupling tails, 200 uA per 10 um at code 10000

.. list-table:: Devices of one core
   :header-rows: 1
   :widths: 30 25 45

   * - Device
     - Size
     - Reason
   * - Cross-coupled pair
     - npn13G2, nx = 2
     - Peak collector current stays well below the knee at 1.9 mA tail (fast corner)
   * - Coupling pair
     - npn13G2, nx = 1
     - Smallest device, so the least capacitance on the driving tank
   * - Lag resistors
     - rppd 1 um x 0.9 um, about 300 ohm
     - Lag of 30 deg at tt, 35 deg at slow and 26 deg at fast
   * - Base capacitors
     - cap_cmim 1.2 um x 1.2 um
     - Smallest legal MIM, sets the lag together with the base capacitance
   * - Cross-coupled tail
     - sg13_lv_nmos 70 um / 0.26 um
     - 1.4 mA nominal, 1.65 mA in operation at tt
   * - Coupling tail
     - sg13_lv_nmos 30 um / 0.26 um
     - 0.6 mA nominal
   * - Varactors
     - sg13_lv_nmos 16 um / 0.4 um, 8 fingers, one per tank node
     - Inversion mode, gate on the tank, source and drain on vtune
   * - Fixed tank capacitor
     - cap_cmim 3.2 um x 3.2 um across each tank
     - Narrows the tuning ratio to what the corners need
   * - Disable followers
     - sg13_lv_nmos 100 um / 0.13 um (cross-coupled emitters), 40 um / 0.13 um (coupling
       emitters)
     - Hold every HBT at about 1 uA or less while en is low

The coil is 180 pH differential, two halves of 90 pH with 1.885 ohm each, so its Q is 12 at
40 GHz. Its series loss makes the tank's parallel resistance rise with the square of the
frequency, which is the main reason for the spread of swing over the tuning range.

HBT self-heating is switched off (``selft=0``) in every instance, because the thermal node
stalls the solver when the HBTs carry no current. Each HBT dissipates about 1 mW, a rise of a
few kelvin.

Disable
~~~~~~~

The tails stay biased at all times. While en is low, ``en_b`` is at vdd and an NMOS follower
from vdd to each emitter node takes the whole tail current. The emitters rise from about 0.35 V
to 0.48 V (slow, 0 C), 0.58 V (tt) and 0.70 V (fast, 85 C), so no HBT carries more than about
1 uA and both tanks are still. When en rises, ``en_b`` falls, the followers turn off and the HBTs take
the tail current within the inverter's edge. The followers load only the emitter nodes, not
the tanks. A PMOS switch across each tank was rejected because one of a tenth of the tank's
parallel resistance (about 18 mS) is weaker than the cross-coupled pair's negative conductance
(about 34 mS), so the disabled tanks would still oscillate.

Loading
~~~~~~~

Each tank node carries 30 fF of output load, 4 fF of wire estimate in ``qvco`` and the
detector. An AC run of ``qed`` at its bias (tt, 40 GHz) gives 44 fF and 0.59 mS on each tank
node, so the detector takes about 16% of the tank's loss budget. With these loads the loaded
tank Q with the HBTs off is 7.3 to 7.7 and its differential parallel resistance 322 to 334 ohm.

Trim direction and slope
~~~~~~~~~~~~~~~~~~~~~~~~

More current in the I core's coupling tail (``vb_ci``) raises the lead of I. A higher trim code
must therefore steer current into ``vb_ci``, which is the ``vb_up`` port of ``trim_dac``. The
slope was measured with extra current sources of plus and minus 10 uA on the two coupling
masters (200 uA each), at code 10000, with the macro's loads.

.. list-table:: Lead of I per 10 uA of master-current difference (deg)
   :header-rows: 1

   * - vtune
     - tt, 27 C
     - slow, 0 C
     - fast, 85 C
   * - 0 V
     - 0.65
     - 0.67
     - 0.39
   * - 0.6 V
     - 2.39
     - 2.08
     - 0.45
   * - 1.2 V
     - 0.19
     - 0.60
     - 0.10

The slope depends on amplitude-to-phase conversion in the varactors and in the HBTs' junction
capacitances, not only on the coupling lag. A coupling change alters the two tanks'
amplitudes, and the amplitude moves each tank's mean capacitance. With fixed capacitors in
place of the varactors the slope at vtune 0.6 V falls to about a quarter at tt, and the fast
corner stays about three times lower than tt. Temperature and process each halve the slope
from tt to fast, and it also falls as the swing rises beyond about 550 mV. A smaller lag raises
the slope at tt far more than at the fast corner. With the present ``trim_dac`` at vtune 0.6 V,
codes 0 and 31 give a lead of 79.8 and 99.8 deg at tt, 81.4 and 98.3 deg at slow and 87.7 and
92.2 deg at fast.

Testbenches
-----------

Every bench instantiates ``qvco`` with the macro's loads (30 fF and ``qed`` on each output),
``bias`` fed with 100 uA sunk into ``iref``, and ``trim_dac``. The trim bits and trial are
driven through 1 kohm with 50 ps edges, code 10000 with trial high unless stated. The enable is
driven through 100 ohm with 50 ps edges. Waveforms are written with ``wrdata`` and measured by
``model/phase.py`` in the post scripts, with a maximum step of 0.5 ps.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Stimulus
     - Figures
   * - tune
     - vtune 0, 0.6 and 1.2 V, en at 1 ns, frequency over 4 to 5 ns (about 38 cycles) once the
       amplitude is within 1% of its final value
     - f_low_ghz, f_mid_ghz, f_high_ghz
   * - swing
     - codes 0 and 31 at vtune 0 and 1.2 V
     - swing_mv (least of the eight amplitudes), swing_max_mv
   * - startup
     - vtune 0.6 V, en at 3 ns. A 40 GHz burst through 2 fF into each tank node with Q leading
       I runs from 1.5 ns to the enable edge. A second run has no burst and instead steps the
       I tank by 1 mV at the edge.
     - t90_ns, i_lead_deg, pretrim_error_deg, quadrature_ns, idle_mv, mode_wanted_mv,
       mode_unwanted_mv, tail_ma_0p5, tail_ma_1p0, tail_ma_1p5, t90_split_ns, i_lead_split_deg
   * - noise
     - ``.noise`` at bias with both tanks shorted by noiseless 1 ohm resistors, AC of the
       loaded tank with the HBTs off, and a transient for swing and frequency
     - pn_1mhz_dbc, a Leeson estimate, with tank_q, tank_rp_ohm and noise_factor

The startup bench takes the enable edge where ``en`` crosses mid-rail. The modal amplitudes
are the least-squares phasors of the two differential outputs at 40 GHz over the last two
cycles before the edge. quadrature_ns is the time from the edge after which the lead of every
cycle (mean of its rising and falling edges) stays within 0.5 deg of the final lead, which is
averaged over the last 2 ns of a 12 ns run. The tail current is averaged over 50 ps and is
read from the schematic device, so it has to be probed differently once the core is
extracted.

The noise figure of the Leeson estimate is the short-circuit noise current of the biased core
into its tank, taken against the thermal noise of the tank's parallel resistance. Both are
small-signal quantities at the balanced operating point, so the estimate ignores the switching
of the pair and is pessimistic. The rppd resistors make noise in ``.noise``, which was checked
on a lone resistor.

Results
-------

All figures are from the schematic, run with ``signoff sim signoff/foyra.toml BENCH --corner
CORNER``. The rows with a temperature list run at 0 and 85 C at each corner. These runs loaded
the core with the detector's first cells; the detector's third attempt and the comparator as
its load came later and moved the frequency by about 0.1 to 0.2 GHz. The README's results table
holds the figures of the last whole run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt (0 C, 85 C)
     - slow (0 C, 85 C)
     - fast (0 C, 85 C)
   * - f_low_ghz
     - 37.62, 37.46
     - 37.21, 37.05
     - 38.00, 37.81
   * - f_mid_ghz
     - 39.16, 38.64
     - 39.65, 38.93
     - 38.89, 38.57
   * - f_high_ghz
     - 44.56, 44.19
     - 43.88, 43.52
     - 44.97, 44.45
   * - swing_mv
     - 511, 516
     - 432, 432
     - 589, 591
   * - swing_max_mv
     - 726, 687
     - 621, 591
     - 798, 750
   * - t90_ns
     - 0.46, 0.51
     - 0.54, 0.63
     - 0.39, 0.43
   * - quadrature_ns
     - 0.80, 0.55
     - 0.58, 0.60
     - 0.46, 0.45
   * - i_lead_deg
     - 89.87, 89.97
     - 89.98, 89.99
     - 89.92, 89.97
   * - mode_unwanted_mv
     - 1.09, 1.10
     - 1.19, 1.14
     - 1.08, 1.11
   * - idle_mv
     - below 1e-9
     - below 1e-9
     - below 1e-9
   * - t90_split_ns
     - 0.38, 0.42
     - 0.44, 0.51
     - 0.33, 0.35
   * - tail_ma_0p5, 1p0, 1p5
     - 1.66, 1.65, 1.64 (0 C)
     - 1.37, 1.50, 1.49 (85 C)
     - 1.93, 1.91, 1.89 (85 C)
   * - pn_1mhz_dbc (corner temperature)
     - -88.3
     - -87.6
     - -89.1

The i_lead_split_deg figures equal i_lead_deg to 0.01 deg at every point. The idle figures
come from a symmetric schematic and only become meaningful with mismatch.

The swing at the fast corner reaches 798 mV at vtune 1.2 V, above the 0.7 V at which
base-collector forward bias sets in. A lower tail current would cut the least swing at the
slow corner below a useful margin over the specification's 400 mV, because the tail current
itself rises by a third from slow to fast (master current and channel-length modulation at the
higher emitter voltage).
