Design review
=============

The plan of the macro was reviewed before design work by reviewers who had only the Foyra
specification and the plan (findings R1 to R15). A second review of the revised plan added cases
S1 to S4. The changes made during the first design work (the disable scheme, the tail-less
Gilbert cell, the NMOS-input comparator with preamplifier, the DAC scaling and the logic delay)
were then reviewed in the same way, which added findings C1 to C4 and the minor findings below
them. Each finding is listed with its failing case, its severity, the fix and the test or run
that covers it. Numbers in the failing cases are the reviewers' hand estimates from
the plan, the schematics and the kit's model files, except where a run is named. Where the fix or the covering part is not built yet, the row says so and the
item stands in signoff/pending. Benches named as covering a finding run in
`signoff run signoff/foyra.toml` on the schematic, whose figures the README's results table
lists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search ends on the highest code at or below quadrature, so the residual lies anywhere
       in one LSB and the budget reaches 1.65 deg.
     - serious
     - Half-size DAC cell on the lag side while trial is high and on the lead side after, so the
       final code rounds.
     - Half cell in trim_dac. Logic bench cases at 0.1, 0.5 and 0.9 LSB
       above a code (bench logic). The calibrate post script prints the final code and the phase
       error at each trial code. The model's 0.01 deg skew sweep is not built yet.
   * - R2
     - A comparator offset budgeted at 1.6 sigma fails one of twelve mismatch samples with about
       75% probability.
     - serious
     - Random terms at 3 sigma as a root sum of squares; comparator offset sigma at most 1 mV,
       load mismatch sigma at most 0.25%.
     - Row residual_error (calibrate, 4 samples at each corner). The 50-sample offset target of
       the comparator is not built yet.
   * - R3
     - At 12 mV/deg the detector's output common mode falls below the stack's headroom at the
       slow corner.
     - serious
     - Gain target about 10 mV/deg at tt; stack sized at slow and 0 C first. The three-level
       stack still had no room (margin -178 mV at tt), so the tail was removed: the RF pair's
       sources are at vss and a replica sets its current, and a PMOS bleed carries about two
       thirds of each load's DC current.
     - Bench detector prints margin_mv at every corner and at 0 and 85 C; own row qed_margin.
       The gain row detector_gain is not met (pending).
   * - R4
     - A NAND SR latch after a PMOS StrongARM drives both outputs high at reset and loses the
       decision.
     - serious
     - NOR latch after the StrongARM. At the detector's 0.78 V output common mode a PMOS input
       pair had no Vsg, so the latch became NMOS-input with an internal clock inverter, a
       preamplifier for offset, and two inverters between it and the NOR latch.
     - Bench strongarm prints overlap_ps (q and qb not complementary between decision and the
       next falling edge) at every corner; own row latch_hold.
   * - R5
     - Switching the tails on at en is limited by the gate charge of the mirrors (up to 2.9 ns at
       slow).
     - serious
     - Tails stay biased. While en is low, NMOS devices from vdd take the tail currents and lift
       the emitters, which holds the tanks still.
     - Bench startup prints the tail current at 0.5, 1 and 1.5 ns after en, and t90_ns, at every
       corner and at 0 and 85 C.
   * - R6
     - A static .ic start splits equally between the two modes, so a planted fault escapes.
     - serious
     - A 40 GHz burst from bench sources builds 1 mV of the Q-leading mode, ending at the enable
       edge. The planted fault swaps one core's coupling bases.
     - Bench startup prints the modal amplitudes at the edge and i_lead_deg at every corner and
       at 0 and 85 C, and reports the equal-split start. The planted fault is not built yet.
   * - R7
     - A model with the typical DAC slope misses codes 0 and 31 by 0.6 to 1 deg at the extremes.
     - serious
     - The model bench takes the coupling lag and gain from an .ac run at each corner; DAC full
       scale about 7.5 deg at tt.
     - The model bench is not built yet.
   * - R8
     - Tune and swing benches with a lighter tank than the macro read the frequency 4 to 11% high.
     - serious
     - Every core bench loads the core with the qed and 30 fF a side.
     - Benches tune, swing and startup carry the qed and 30 fF a side; calibrate prints f_ghz
       and tune prints f_mid_ghz (README, results).
   * - R9
     - A models configuration runs no DRC, LVS or extraction, so the layout fault names a check
       that does not run.
     - serious
     - The drawn core gets its own configuration of kind analog.
     - The core layout is not built yet.
   * - R10
     - A single 400 MHz pole leaves 2.5 mV of 80 GHz ripple at the comparator.
     - minor
     - Two poles (load node and RC low-pass).
     - Bench detector prints ripple_mv.
   * - R11
     - 4.5 mA a core drives the HBTs into base-collector forward bias.
     - minor
     - Sized for about 550 mV at tt and under 0.7 V at fast.
     - Bench swing prints swing_mv and swing_max_mv.
   * - R12
     - A half-size MSB still spans about 5.2 deg, so skew_covered_deg may pass.
     - minor
     - The planted DAC fault wires the MSB pair to one master.
     - The planted fault and the model bench are not built yet.
   * - R13
     - The DAC current and the masters' fixed currents were in no power line.
     - minor
     - The bias line counts them.
     - Row power (calibrate). The DC run that prints the tail currents at codes 0, 16 and 31
       belongs to the model bench, which is not built yet.
   * - R14
     - Settling was budgeted at the last bit, not the largest step.
     - minor
     - Budget settling at bit 3.
     - The calibrate post script prints the filter output at each comparison.
   * - R15
     - The early-enable case was never simulated.
     - minor
     - Bench startup prints quadrature_ns.
     - Bench startup, quadrature_ns at every corner and at 0 and 85 C; own row quadrature_time.
       The early-enable calibrate run is not built yet.
   * - S1
     - From 1 mV in the Q-leading mode and en 0.1 ns before a clock edge, the wrong mode might
       not have decayed by the first comparison 6 ns later, and no row limited that time.
     - serious
     - Own row quadrature_time holds startup's quadrature_ns to 6 ns. An early-enable calibrate
       run with the wrong-mode burst is held to 1.5 deg (own row early_enable).
     - Bench startup at every corner and at 0 and 85 C; bench calibrate_early at slow.
   * - S2
     - The residual budget counted only the detector's load mismatch; the switching pairs' offset
       adds about 0.3 deg sigma, and the total reaches 1.7 deg.
     - serious
     - Still open. Ten mismatch samples of the detector at exact quadrature give 6.1 deg sigma
       with the first cut and 3.0 deg sigma with the adopted cells (detector, tt, 10 samples),
       about 14 mV in both, dominated by the quads' pair offsets.
     - Listed in signoff/pending (detector_offset). Row residual_error shows the effect.
   * - S3
     - A PMOS switch of a tenth of the tank's parallel resistance is weaker than the pair's
       negative conductance, so the disabled tanks would oscillate.
     - serious
     - No tank switch. While en is low, NMOS followers from vdd take the tail currents and lift
       the emitters, so every HBT carries about 1 uA or less.
     - Bench startup prints idle_mv at every corner and at 0 and 85 C; own row idle_amplitude
       holds it under 1 mV.
   * - S4
     - The trim is found at one vtune and kept when the LO is retuned, where the skew that it
       cancels has changed.
     - serious
     - vtune must be settled before en rises, and retuning needs a new enable edge (README,
       ports).
     - The calibrate mismatch samples at vtune 0 and 1.2 V are not built yet
       (signoff/pending, vtune_ends_calibration).
   * - C1
     - The comparator's preamplifier puts about 0.5 pF on each filter output, so the filter's
       dominant time constant is 1.4 to 1.7 ns against the 1.1 ns left between a code change and
       the comparison. With the balance 8 units below mid-scale at tt, bit 3 is decided on a
       filter output that shows half of its step, and the search ends 2.5 deg from quadrature.
     - serious
     - Open. Take the preamplifier's capacitance off the filter and move the 80 GHz rejection to
       a low impedance, for an overall time constant of about 0.3 ns.
     - The calibrate post script prints the filter output at each comparison. Listed in
       signoff/pending (filter_settling).
   * - C2
     - A coupling-current imbalance trims the phase only through amplitude-to-phase conversion,
       so the slope falls from 2.4 deg per 10 uA at tt to 0.45 at fast and to 0.1 to 0.65 at the
       vtune ends. The DAC spans plus and minus 2.2 deg at fast, and no scaling of a 5-bit DAC
       gives plus and minus 6 deg there with a fine enough step at tt.
     - serious
     - Open. Make the trim act in first order, for example by steering coupling current between
       two coupling pairs behind different lags.
     - Row residual_error (calibrate samples at every corner). Listed in signoff/pending
       (trim_range).
   * - C3
     - A model that scales the DAC's slope with the coupling lag from an .ac run predicts 8 to
       9.5 deg at code 31 at fast, where the transistors give about 2 deg, and would pass the
       range row falsely.
     - serious
     - Open, with the model. The model takes its slope from transients at each corner, or the
       trim is made first-order (C2).
     - The model bench is not built yet.
   * - C4
     - The quad's threshold offset acts on the RF pair's full DC current, which gives 4.4 to 8.9
       deg sigma at the first cut's gain (6.1 deg sigma simulated). Even with hard switching and
       no port delay the floor is 0.47 deg sigma, and a mismatch of the two cells' port delays
       adds about 0.3 deg sigma whatever the gain.
     - serious
     - Open. Cut the port delay and add offset cancellation, for example chopping the LO
       polarity with the output un-chopped ahead of the filter, and rework the budget.
     - Row residual_error. Listed in signoff/pending (detector_offset).
   * - C5
     - At slow, 85 C and 1.14 V the disabled emitters may sit near 0.5 V, so each HBT carries
       about 10 uA; the pair's gm/2 of about 0.2 mS stays far below the tank's 1.84 mS.
     - minor
     - None needed.
     - Bench startup prints idle_mv at slow, 85 C.
   * - C6
     - The tail-less RF pair's DC current rises with the drive, and the fixed bleed passes the
       whole rise to the loads, so the headroom must be read while driven.
     - minor
     - margin_mv is read at the operating point before the drive; reading it while driven at
       the lowest supply is open.
     - Bench detector (margin_mv).
   * - C7
     - The preamplifier's current falls to about 64% at slow, 0 C, and its gain to about 6.4.
     - minor
     - Quote offset and decision time at slow.
     - Bench strongarm at every corner and at 0 and 85 C (decision_ns, offset_mv).
   * - C8
     - HBT self-heating is switched off in simulation, and the disabled HBTs carry about 1 uA.
     - minor
     - Recheck with self-heating on the extracted core.
     - Not run yet; part of the extracted core in signoff/pending.
