Design review
=============

The plan of the macro was reviewed before design work by reviewers who had only the Foyra
specification and the plan (findings R1 to R15). A second review of the revised plan added cases
S1 to S4. The changes made during the first design work (the disable scheme, the tail-less
Gilbert cell, the NMOS-input comparator with preamplifier, the DAC scaling and the logic delay)
were then reviewed in the same way, which added findings C1 to C4 and the minor findings below
them. The first whole macro, read sample by sample, showed M1. A review of the plan's second
revision found D1 to D7, a later run of the comparator path showed M2, a start from zero
supply M3, and a reading of the latch-up rule on each part of the drawn core M4. Each finding
is listed with its failing case, its severity, the fix and the test or run that covers it.
Numbers in the failing cases are the reviewers' hand estimates from the plan, the schematics
and the kit's model files, except where a run is named. Where the fix or the covering part is
not built yet, the row says so and the item stands in signoff/pending.
Benches named as covering a finding run in ``signoff run signoff/foyra.toml``, with the macro's
qvco_core extracted from its layout and every other cell on its schematic, and the README's
results table lists their figures.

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
     - Comparator offset 0.166 mV sigma at its input over 50 samples at tt, schematic (make
       comparator-offset, recorded); own row comparator_offset (bench strongarm, 10 samples at
       tt). Row residual_error.
   * - R3
     - At 12 mV/deg the detector's output common mode falls below the stack's headroom at the slow
       corner.
     - serious
     - Gain target about 10 mV/deg at tt, stack sized at slow and 0 C first. The three-level stack
       had no room, and the tail-less RF pair that replaced it drew a DC current that followed the
       drive (D2). The cells now have a tailed RF pair, 4.2 kohm loads and a bleed under
       common-mode feedback that carries part of each load's current.
     - Bench detector prints margin_mv, the least time average of vds - vdsat under drive, at
       every corner and at 0 and 85 C; own row qed_margin. Rows detector_gain, cmfb_phase and
       cmfb_startup.
   * - R4
     - A NAND SR latch after a PMOS StrongARM drives both outputs high at reset and loses the
       decision.
     - serious
     - NOR latch after the StrongARM. At the detector's output common mode a PMOS input pair had
       no Vsg, so the latch is NMOS-input with an internal clock inverter and two inverters
       between it and the NOR latch. Its preamplifier is three stages in the offset store, each
       storing its own offset (C1, C7).
     - Bench strongarm prints overlap_ps (q and qb not complementary between decision and the next
       falling edge) at every corner and at 0 and 85 C; own row latch_hold.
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
       edge. The planted fault swaps one core's coupling bases (D7).
     - Bench startup prints the modal amplitudes at the edge and i_lead_deg at every corner and at
       0 and 85 C. The equal-split start is bench startup_split, run by make startup-split and
       recorded: with the circuits of da7638b every corner at 0 and 85 C reached 90% within 0.99 ns with
       I leading by 89.97 to 90.05 deg (doc/records/startup_split.md). Fault coupling_swap must fail row i_leads_q on the extracted core (D7).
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
     - signoff/qvco_core.toml runs DRC, LVS, C-only extraction and the core bench on the extracted
       core (row core_tune_high); fault varactor_off_axis must fail lvs.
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
     - Own row detector_settle (a 4 deg step at the comparator input, at most 2% left 1.5 ns
       later, every corner and at 0 and 85 C). The calibrate post script prints the comparator
       input at each comparison against its settled value.
   * - R15
     - The early-enable case was never simulated.
     - minor
     - Bench startup prints quadrature_ns, and a calibrate run starts from the wrong mode with en
       0.1 ns before a clock edge.
     - Bench startup, quadrature_ns at every corner and at 0 and 85 C; own row quadrature_time.
       Bench calibrate_early at slow and fast; own row early_enable.
   * - S1
     - From 1 mV in the Q-leading mode and en 0.1 ns before a clock edge, the wrong mode might not
       have decayed by the first comparison 6 ns later, and no row limited that time.
     - serious
     - Own row quadrature_time holds startup's quadrature_ns to 6 ns. An early-enable calibrate
       run with the wrong-mode burst is held to 1.5 deg (own row early_enable).
     - Bench startup at every corner and at 0 and 85 C; bench calibrate_early at slow and fast.
   * - S2
     - The residual budget counted only the detector's load mismatch; the switching pairs' offset
       adds about 0.3 deg sigma, and the total reaches 1.7 deg.
     - serious
     - Offset cancellation. Ten mismatch samples of the first cells at exact quadrature gave 6.1
       deg sigma and the next cells 3.0 deg sigma, dominated by the quads' pair offsets. The
       detector now stores its offset in a zero phase after en (D1, D2, D4).
     - Bench zero prints zero_residual_deg; own row zero_residual (20 samples at tt, sigma at most
       0.12 deg). It was missed after the store's cold-start mend (0.1249 deg in the CI run of
       bc31aac) and is met again with the first stage's ties on a bias of their own, 0.1120 deg
       in the CI run of da7638b. Row residual_error.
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
     - make calibrate-vtune-ends runs the calibrate mismatch samples at vtune 0 and 1.2 V at the
       fast corner and records the result, outside CI. Its run of 13a92af (extracted core, four
       samples and the nominal run at each end) met residual_error everywhere, at most
       0.33 deg. Row trim_span holds the span at vtune 0, 0.6 and 1.2 V.
   * - C1
     - The comparator's preamplifier puts about 0.5 pF on each filter output, so the filter's
       dominant time constant is 1.4 to 1.7 ns against the 1.1 ns left between a code change and
       the comparison. With the balance 8 units below mid-scale at tt, bit 3 is decided on a
       filter output that shows half of its step, and the search ends 2.5 deg from quadrature.
     - serious
     - The preamplifier was taken off the filter. The offset store's gain stage drives the series
       capacitors from a low impedance, and the comparator is clocked one clock-to-output after
       each falling edge (D3).
     - Own row detector_settle; the calibrate post script prints the comparator input at each
       comparison against its settled value (step{n}_input_mv, step{n}_settled_mv). Row
       residual_error.
   * - C2
     - A coupling-current imbalance trims the phase only through amplitude-to-phase conversion, so
       the slope falls from 2.4 deg per 10 uA at tt to 0.45 at fast and to 0.1 to 0.65 at the
       vtune ends. The DAC spans plus and minus 2.2 deg at fast, and no scaling of a 5-bit DAC
       gives plus and minus 6 deg there with a fine enough step at tt.
     - serious
     - First-order trim. Each core has a short-lag and a long-lag coupling pair, and the DAC
       steers current between the two lag-steering lines.
     - Bench trim prints trim_span_deg and lsb_deg; own row trim_span (at least 6 deg, every
       corner, 0 and 85 C, vtune 0, 0.6 and 1.2 V), met on the extracted core in the CI run of
       da7638b: least 6.41 deg (slow, 85 C), largest LSB 0.531 deg (fast, 85 C). The crossed
       corners are recorded in doc/records/crossed_trim_*.md. Row residual_error.
   * - C3
     - A model that scales the DAC's slope with the coupling lag from an .ac run predicts 8 to 9.5
       deg at code 31 at fast, where the transistors give about 2 deg, and would pass the range
       row falsely.
     - serious
     - The trim is first order now (C2). The model must still take its slope from transients at
       each corner.
     - The model bench is not built yet (signoff/pending, model).
   * - C4
     - The quad's threshold offset acts on the RF pair's full DC current, which gives 4.4 to 8.9
       deg sigma at the first cut's gain (6.1 deg sigma simulated). Even with hard switching and
       no port delay the floor is 0.47 deg sigma, and a mismatch of the two cells' port delays
       adds about 0.3 deg sigma whatever the gain.
     - serious
     - Offset cancellation in a zero phase. A crossed copy of each RF pair takes the drive while
       zero is high, so the cells' wanted output vanishes while their DC currents and LO drive
       stay (D2), and the offset store keeps the offset (D1).
     - Own row zero_residual (bench zero, 20 samples at tt). Row residual_error.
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
     - The RF pairs have tails again (D2). margin_mv is the least time average of vds - vdsat
       while driven, at every corner, the slow one at 1.14 V.
     - Bench detector (margin_mv, margin_peak_mv); own rows qed_margin and qed_margin_fast_low
       (fast at 1.14 V and 85 C, met with the follower reference for the load nodes' common
       mode). The least single value at the drive peaks is negative in the RF pairs (README,
       results).
   * - C7
     - The preamplifier's current falls to about 64% at slow, 0 C, and its gain to about 6.4.
     - minor
     - The preamplifier was moved off the filter into the offset store (C1), where each stage
       stores its own offset. Offset and decision time are quoted at every corner.
     - Bench strongarm at every corner and at 0 and 85 C (decision_ns, offset_mv).
   * - C8
     - HBT self-heating is switched off in simulation, and the disabled HBTs carry about 1 uA.
     - minor
     - Recheck with self-heating on the extracted core.
     - Every macro bench on the extracted core: its HBTs carry the kit's default, self-heating on.
       The calibrate deck at tt, first 6 ns, with and without it: same lead to 0.001 deg, 2 MHz
       lower frequency (Quadrature VCO).
   * - M1
     - The error before trim at code 10000 spread from -28 to +30 deg over 16 mismatch samples of
       the first core at tt, several times the trim span, mostly from the 10% emitter-area draw of
       each cross-coupled npn13G2.
     - serious
     - Every HBT is a minimum device of its own, the long-lag devices two per side, the coupling
       strengthened against the cross-coupled current, and the sources sized one at a time against
       a skew budget of 4.5 deg at 3 sigma (Quadrature VCO, Skew under mismatch).
     - Bench skew prints pretrim_error_deg; own row skew (3 sigma of 20 samples at every corner,
       at most 4.5 deg), met on the extracted core in the CI run of da7638b: mean plus 3 sigma
       3.43 deg at slow, 3.03 at tt, 2.37 at fast. Row residual_error.
   * - D1
     - A store tied to bias on the comparator side loads the detector's 6 kohm node for 1.4 ns, so
       about 12% of the offset stays wrongly stored at the earliest enable.
     - serious
     - A gain stage of 4 to 5.5 drives the series capacitors from a low impedance. Its own offset
       is stored with the detector's.
     - Bench zero starts from a still LO at the earliest enable's timing; own rows zero_residual
       and store_transfer.
   * - D2
     - A zero mode that removes the RF drive changes a tail-less RF pair's DC current, so the
       store holds about half of the offset.
     - serious
     - Tailed RF pairs, and zero moves the drive to a crossed copy of each pair, so only the
       differential output vanishes.
     - Own row zero_residual (20 samples at tt).
   * - D3
     - The comparison window was counted to the decision, not to the sampling edge, and 26% of a
       bit-3 step was left at the sample at slow.
     - serious
     - The logic clocks the comparator from cmp_clk, one clock-to-output after each falling edge,
       which the flow times at slow and fast (Calibration logic through the OpenROAD flow).
     - The calibrate post script prints step{n}_input_mv against step{n}_settled_mv at each
       comparison; own row detector_settle; flow timing rows; row residual_error.
   * - D4
     - Releasing the store while the comparator is latched stores its kickback.
     - serious
     - cmp_clk is held high, the comparator in reset, while zero is high, and runs only once the
       search starts.
     - Bench zero clocks the comparator as the macro does (zero_residual); the logic bench checks
       zero and cmp_clk; row residual_error.
   * - D5
     - The gain was sized at the load node, but the row is read at the comparator input.
     - serious
     - Loads and the store's gain sized for at least 8 mV/deg at the comparator input, aiming at
       10.
     - Row detector_gain, read at the comparator input (bench detector, gain_mv_per_deg).
   * - D6
     - Noise was missing from the residual budget.
     - minor
     - A noise line from the model; gain aimed at 10 mV/deg.
     - The model is not built yet (signoff/pending, model).
   * - D7
     - The planted core fault was described wrongly: swapping one core's coupling bases gives both
       couplings one sign, so the cores lock in phase or in anti-phase.
     - minor
     - The fault's description says so. i_leads_q (45 to 135 deg) still catches it.
     - Fault coupling_swap (the I core's bases driven by -Q, in the schematic and the drawing,
       so that LVS matches and the extracted core carries it) must fail row i_leads_q in the
       whole run. A lock near 180 deg gave the startup post script no figure until its
       quadrature time compared leads modulo 360 deg.
   * - M2
     - The cmp path's constraints omitted the macro's clock buffer: 0.59 ns from the cclk pin
       (strongarm, slow, 85 C), 0.5 ns budgeted.
     - minor
     - Faster clock buffer, single-gate cmp path, budget from the cclk pin.
     - Own row comparator_path; flow rows.
   * - M3
     - An enable soon after a supply ramp from zero stores a still-settling bias and can end far
       from quadrature.
     - serious
     - The README gives the least time from vdd and iref to en.
     - Own row enable_after_power_up (bench calibrate_ramp).
   * - M4
     - The far ends of the drawn core's 20 um and 25 um follower fingers lay up to 24.78 um from
       a substrate tie, against LU.b's 20 um. The kit's deck, as signoff runs it, flags a shape
       only when no part of it is within reach, so the drc check passed.
     - serious
     - A substrate tie along the tail rows' far edge, in every half of both cores; the widest
       distance is 14.27 um.
     - tests/test_layout.py (each part of N+ Activ, and the planted fault far_tie_missing);
       README, Known issues.
