Integration notes
=================

Design failures met while putting the macro together, each with its cause and fix. Figures are
from the schematic at the typical corner (tt, 1.2 V, 27 C) unless a section says otherwise.

Trim DAC wired the wrong way round
----------------------------------

The first whole-macro calibrate run (signoff sim, bench calibrate, tt) ended on code 0 with
17.3 deg of residual error. Lowering the code from 16 to 8 had raised the lead of I by 7.5 deg,
so the search moved away from quadrature at every step. The plan leaves the DAC's polarity to
the first simulation, and the first guess had the master that gains current with code on the
Q core's coupling tail. More coupling current in the I core raises the lead of I, so that master
now drives vb_ci.

DAC step twice the plan
-----------------------

The same run showed about 0.93 deg a code, against the plan's 0.45 to 0.52 deg, so the full
scale was about plus and minus 15 deg and quantisation alone would have used 0.47 deg of the
budget. The unit sources of trim_dac were lengthened from 0.5 um to 1 um at the same width,
which cuts the unit current from about 2.5 uA to about 1.25 uA at the masters, and the fixed
shares were raised to keep 200 uA in each master at mid code.

Calibrate run twice as long as planned
--------------------------------------

The first calibrate run at tt took 15.7 minutes and wrote 170,895 time points for 42.7 ns, an
average step of 0.25 ps. ngspice lowers the transient truncation tolerance (trtol) from 7 to 1
whenever XSPICE devices are present, and the bridges and the co-simulated logic are such
devices. The deck sets `xtrtol=7`, which keeps the usual tolerance while the 0.5 ps maximum step
still holds, and the run then took 6.8 minutes. The enable edge was also moved from 4.7 ns to
0.7 ns after the start, since the logic's synchroniser is cleared asynchronously while en is low.

Logic delay in the co-simulation
--------------------------------

The co-simulated logic first used a clock-to-output delay of 200 ps. The routed logic takes
0.30 to 0.36 ns from the clk port to its outputs at the fast corner and 0.71 to 0.87 ns at the
slow one (flow bench, both corners). The calibrate deck now uses 0.9 ns at every corner, which
leaves the DAC, the cores and the detector about 1.1 ns of the 2 ns high phase to settle before
each comparison.

Mismatch sample that stopped the solver
---------------------------------------

With the detector cells of its third attempt and the burst capacitors still in the plain
calibrate deck, the calibrate run of mismatch sample 1 at the fast corner (signoff run,
residual_error) stopped at 25.4 ns with 'timestep too small' in a cross-coupled HBT of the Q
core, just after a trial code reached the DAC. After the burst capacitors were taken out (next
note) the same sample ran through in the next whole run, ending on code 31 with 6.2 deg. The
cause of the stop was not found, so it may come back with other samples.

Burst capacitors in the plain calibrate deck
--------------------------------------------

The calibrate deck first shared the early-enable deck's burst sources, with the burst set to
zero. The whole run gave f_ghz = 38.663 at tt against f_mid_ghz = 38.889 from the tune bench,
0.226 GHz apart against the 0.2 GHz that design review R8 allows. A clocked comparator and the
trial state made no difference in hand runs of the tune deck (38.894 and 38.892 GHz). The
cause was the four 2 fF capacitors that couple the burst into the tanks, which load them even
at zero burst. The burst and its capacitors now sit in the early-enable deck alone.

Preamplifier stuck during the search at the slow corner
-------------------------------------------------------

In the CI run of 8755543 (.ci/run on a fresh clone, extracted core, other blocks schematic),
slow sample 3 ended on code 0 with 5.42 deg. The comparator's input (``sp - sn``) crept from
+5 to +27 mV while zero was high and stayed there for the whole search, while the detector's
output moved from -15 to -43 mV, so the latch decided high at every comparison.

The run's operating point was found only by source stepping, and it left the store's tied
inputs, which float while zero is low, at 0.09 V (stage 2), 0.19 V (stages 3 and 4) and
0.04 V (latch). A hand rerun of the same netlist to 12 ns with the store's nodes saved shows
what followed. When zero rose, the ties drew the preamplifier's bias (``cmb``, fed by a 25 uA
replica) down from 0.87 to 0.67 V. At that level the 0.5 um PMOS ties, gate at 0 V and body at
vdd, are nearly off at the slow corner and 0 C, and the inputs crept up at about 25 mV/ns. At
zero's fall they had reached only 0.37 to 0.43 V, the tails of stages 2 to 4 sat at 0 V, and
the latch saw the fixed difference between its two floating inputs. The same fault shows in
the zero bench once the store's tied inputs start at ground (``signoff sim signoff/foyra.toml
zero --corner slow --at temp=0 --samples 0``, schematic, on the unchanged store): latch_mv is
0.0, at tt as well. The zero bench had missed it because zero was high at its operating point.

The store was mended (Quadrature-error detector, offset store and comparator, Failures met):
the replica carries 800 uA, the latch's 0.7 vdd divider four times its former current, the
PMOS ties are 4 um (2 um on the first stage's capacitors), and NMOS halves on zero pull inputs
that start low. The zero bench now holds the tied inputs at 0 V at its operating point and
gives the store the 4 ns of the earliest enable, and its figure latch_mv, the latch input after
the 4 deg step signed by the comparator input's move, has its own row (zero_preamp, at least
200 mV at every corner, 0 and 85 C).

The CI run's netlist of slow sample 3 was rerun by hand (``ngspice -b run.sp`` on a copy of its
run folder, the whole 38.7 ns) with the mended ``offset_store`` swapped into its cells.spice.
The new devices sit after the old ones in the store, so every block ahead of the store keeps its
mismatch draw, and the detector's output in the zero phase matches the CI run's to within
0.04 mV at 3, 6 and 9 ns. The latch and the blocks after it draw anew. The operating point now
converges by dynamic gmin stepping, with the tied inputs near 0.6 V. The run ends on code 17
with 0.32 deg (calibrate_post.py by hand), against code 0 and 5.42 deg.

The zero bench with the cold start on the mended store gives latch_mv of 577 to 716 mV over 20
mismatch samples at the slow corner and 0 C, and 535 to 667 mV over the first 11 of 20 at tt
(Quadrature-error detector, offset store and comparator, Results). Not run: the calibrate
bench through signoff at the slow corner with the mended store, and a rerun of slow sample 3
from the cold start of the CI run's operating point.

Comparisons that repeat the one before at the slow corner
---------------------------------------------------------

The first whole run with qvco_core extracted left slow sample 4 at 1.61 deg (code 24). At code
24 the comparator's input was +188 mV, so the search had to go down, but it set the next bit
and went up to code 28, the move that the comparison before (-281 mV at code 16) called for.
The nominal slow run (+72 mV at code 14) and sample 2 (-25 mV at code 4) showed the same, and
so did slow sample 4 of the CI run (+200 mV at code 24, 1.46 deg).

The CI run's waveforms (``saq``, ``saqb``, ``clksa``, ``cmp``) answer it. The logic samples
``cmp`` on the rising clock edge, 0.93 ns after the comparator's clock has fallen at its
buffer. In slow sample 4 the first comparison flipped the latch 0.53 ns after the clock fell,
but the one at code 24 flipped it only after 0.90 ns, and ``cmp`` rose 0.1 ns after the
logic's edge, which had read the old state. Across the CI run's slow runs the latch flipped
0.51 to 0.53 ns after the clock in some comparisons and 0.90 to 1.25 ns in others; at tt it took
0.23 to 0.29 ns and at the fast corner 0.16 to 0.20 ns. The latch decided late, it did reset,
and the logic's timing is as planned.

A hand rerun of slow sample 4 to 17 ns with the latch's nodes saved shows why. The latch's
inputs sat at 0.52 and 0.33 V at code 24, a common mode near 0.42 V, against the 0.8 V that the
0.7 vdd ties set. They had started at 0.36 V at the operating point and climbed only to 0.44 V
in the zero phase, for the reason of the previous section: the ties could not lift them, and
their bias (``cmc``) sagged from 0.80 to 0.73 V. With the input pair near its threshold the
tail took 0.6 ns to pull the latch's outputs down. The strongarm bench, whose zero is high at
its operating point, never left the latch's inputs low. The store's mend of the previous
section cures both.

Slow sample 4 of the CI run, rerun by hand in the same way with the mended store (the
detector's output in the zero phase within 0.04 mV of the CI run's), ends on code 20 with
0.16 deg, against code 24 and 1.46 deg. Every comparison moved the search the way its input
called for, and the latch flipped 0.28 to 0.31 ns after its clock fell, in slow sample 3's
rerun as well. The macro's power at the slow corner rose from 8.9 to 10.9 mW.

Operating point that stopped fast sample 2
------------------------------------------

In the same CI run fast sample 2 stopped before its first time point. Dynamic gmin stepping,
true gmin stepping and source stepping failed, and the transient operating point ended with
'timestep too small', last reported at an HBT of the Q core (``xq4``). The cause is not in the
core. An operating point alone (``op`` on the run's netlist) fails the same way, and it
converges at once by dynamic gmin stepping when the store's eight tied inputs are given a DC
path, either a 1 Gohm resistor each to their bias (a test, not a fix) or ``.ic`` at 0 V.
``.nodeset`` at their bias did not help. With zero low at the operating point those nodes
hang on capacitors and off transistors only, and slow sample 3's source-stepped solution,
which put them near ground, is the same weakness.

The cure is an ``.ic`` at 0 V on the store's tied inputs (``xm.xst.mp``, ``mn``, ``np``,
``nn``, ``tp``, ``tn`` and ``xm.sp``, ``xm.sn``) in benches/calibrate_macro.inc, which the
calibrate decks include, as the zero bench has. It is also the start of a real power-up. A tolerance was not
touched. A hand rerun of fast sample 2 with that ``.ic`` and the mended store passed its
operating point by dynamic gmin stepping, but it was stopped before the end of its transient
to free the processor for the zero runs, so its calibration result is not known.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow (``make crossed``, configuration benches/crossed_corners.toml,
records in doc/records/crossed_*.md). The locked corners stay as they are. Slow and cold, and
fast and hot at 1.26 V, are the locked slow corner at 0 C and fast corner at 85 C, so they
bring nothing new to the VCO's benches. In every run qvco_core is extracted from its layout
and the other cells are schematics, although the records' status column says "on the
schematic".

.. list-table::
   :header-rows: 1
   :widths: 22 32 28 18

   * - Crossing
     - Detector chain (detector, strongarm, cmfb)
     - VCO (startup)
     - Trim span (trim)
   * - slow_hot: ss, 1.14 V, 85 C, passives wcs
     - every row met
     - the locked slow corner at 85 C
     - 6.27 deg
   * - fast_hot_low: ff, 1.14 V, 85 C, passives bcs
     - detector headroom 47.6 mV against 50 with the rppd reference, 50.4 mV with the follower
       reference (row qed_margin_fast_low); gain 7.94 mV/deg against 8 with the store's
       equaliser (pending, crossed_fast_hot_low); the rest met
     - met: t90 0.77 ns, lead 89.98 deg, quadrature in 0.88 ns
     - 7.25 deg
   * - fast_cold: ff, 1.26 V, 0 C, passives bcs
     - every row met
     - the locked fast corner at 0 C
     - 7.24 deg
   * - slow_fast_passives: ss, 1.14 V, 0 C, passives bcs
     - every row met
     - met: t90 0.67 ns, lead 89.99 deg, quadrature in 0.89 ns
     - 7.33 deg
   * - fast_slow_passives: ff, 1.26 V, 85 C, passives wcs
     - detector headroom 4.8 mV against 50 with the rppd reference, 58.0 mV with the follower
       reference; gain 7.95 mV/deg against 8, and in 3 of 10 strongarm samples the offset lies
       beyond the bench's staircase (pending, crossed_fast_slow_passives); the rest met
     - met: t90 1.01 ns, lead 90.04 deg, quadrature in 0.69 ns
     - 5.999 deg against 6, 6.12 deg with the trim units 2% larger

The chain's figures are from ``make crossed CROSSED_SET=chain CROSSED_BENCHES="detector
strongarm cmfb" CROSSED_JOBS=3`` on the circuits of da7638b (the follower reference and the
store's own first-stage tie bias), and the first headroom figure of each crossing from the
run before those changes; the VCO's are of the drawn core with the matched lag lines, the widened trim and the 6% higher bias
(``make crossed CROSSED_SET=vco CROSSED_BENCHES=startup``, one corner a run). The trim spans
are from ``make crossed CROSSED_SET=trim CROSSED_BENCHES=trim CROSSED_JOBS=1`` on 13a92af, with
the trim bench of six separate runs (doc/records/crossed_trim_*.md). The one miss, at
fast_slow_passives, was mended by 2% larger trim units (VCO notes, Swing and trim on the
extracted core), and only that crossing was run again, on the stepped trim bench.

Calibration at the tuning ends
------------------------------

The trim is found at the vtune that is applied before en rises, and is kept until the next
enable edge (design review S4). ``make calibrate-vtune-ends`` ran the calibrate bench at the fast
corner at vtune 0 and 1.2 V on 13a92af, with the drawn core extracted and the other blocks on
their schematics: the nominal run and four fixed-seed mismatch samples at each end
(doc/records/calibrate_vtune_ends.md). Every run met the specification's 1.5 deg. The
residual error was 0.25 to 0.33 deg at vtune 0 and 0.006 to 0.33 deg at 1.2 V, with final codes
12 to 16, and the macro drew 15.9 to 16.0 mW.

Time of the whole run
---------------------

The whole check of f58da02 (``.ci/run`` on a fresh clone, 8 cores, an empty HOME, 2026-12-24)
took 99 minutes (5947 s), its spec check 5420 s and its two faults 470 s. Each of its 15
calibrate runs took 17.2 to 20.6 minutes, each calibrate_early run 20.6 and 22.4 and each
calibrate_ramp run 34.4 and 36.2, and qvco_core's own spec check took 258 s against 56 s in
the check of c485615, with the same devices, so the machine ran about four times slower than
three days before. The whole check of d08cbcb (``.ci/run`` on a fresh clone, 8 cores, an empty
HOME) took 22 minutes (1318 s) on the machine of that run, its spec check 1203 s and its two
faults 106 s.
Each of the 15 calibrate runs took 4.0 to 4.7 minutes, each calibrate_early run 4.6 and each
calibrate_ramp run 7.4, so the spec check used about 150 processor-minutes. The check of f2e96f8
took 97 minutes (5807 s) in CI. The figures below are from the da7638b run, on a machine on
which each calibrate run took 17 to 21 minutes.

The whole check (``.ci/run`` on a fresh clone of da7638b, 8 cores, qvco_core extracted) took 79
minutes (4768 s), against the aim of 30 minutes and the limit of 120. Its spec check ran 4366 s
and its two faults 347 s; the core's own configuration ran beside it. The check before
(bc31aac) took 116 minutes. The table gives the processor time of each bench from the times of
its run folders' files.

.. list-table:: Processor time of the spec check (minutes), da7638b against bc31aac
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Bench
     - Runs
     - Processor time, da7638b
     - Longest run, da7638b
     - Processor time, bc31aac
   * - calibrate
     - 15
     - 282
     - 21
     - 395
   * - calibrate_early
     - 2
     - 34
     - 17
     - 46
   * - skew
     - 60
     - 74
     - 1.4
     - 107
   * - tune, swing, trim
     - 19
     - 84
     - 7.0
     - 158
   * - startup
     - 9
     - 36
     - 4.5
     - 42
   * - detector, zero, strongarm, noise
     - 52
     - 64
     - 1.9
     - 85
   * - all of the spec check
     - 191
     - 573
     - 21
     - 833

Part of the fall in the calibrate runs' time comes from the shorter transient (7.6%), and the
rest from the machine's load: with fewer long runs of the other benches beside them, each
calibrate run took 17 to 21 minutes against 25 to 28 before. The early-enable runs started
48 minutes into the check and were done by 65.

Every calibrate run is bound by device evaluation. The calibrate deck of bc31aac holds 295 MOS,
51 of the kit's resistors (r3_cmc, also compiled models) and 16 HBTs. A 4 ns run of it at tt with
ngspice's ``rusage``, five runs at once on the machine, took 3.4 Newton iterations on each
0.5 ps time point and 16.5 ms a point, 86% of it in loading the devices. The same 4 ns with
KLU, with the trapezoidal method, with reltol 1e-3 in place of 1e-4, or with vntol 1e-5 and
abstol 1e-10 kept the iterations a point within 5% and the time within 7%, so none was taken
further. With the HBTs' self-heating off the run was slower, at 2 ns when the others had
finished their 4 ns, and it was stopped there. The seventeen calibrate runs of the locked rows and
of early_enable therefore take 17 to 21 minutes each with the machine full, and they put a floor
of about 40 minutes under the whole check on 8 cores, above the aim of 30 minutes, before any
other bench runs (doc/attempts/ci_time_1.rst to ci_time_3.rst). The 15 calibrate runs are those of the locked rows quadrature (every corner) and
residual_error (four samples at each of three corners), and no sample count was cut.

What was shortened: the calibrate bench reads the calibrated lead over 1 ns from 2 ns after
the final code reaches the DAC and ends 0.2 ns later, 32.7 ns in place of 35.4 ns (36.4 in
place of 39.1 ns for calibrate_early). On the 15 calibrate runs of the bc31aac run the shorter
window moved residual_error_deg by at most 0.004 deg. The post script fails when the run ends
before that window, so a later search time cannot pass unread. The skew bench ends at 3.2 ns
in place of 3.6 ns: cut to 3.2 ns, the 60 samples of the bc31aac run read the same lead within
0.01 deg, and the lead moved at most 0.026 deg between the last two windows against the
bench's 0.05.

The tune, swing and trim benches start the cores once and then step their conditions within
one transient. The deck steps vtune through its 100 ohm and all five trim bits together through
their 1 kohm, each with a 50 ps edge, and writes the stepped sources (``tune``, ``code``,
``en``) beside the tank voltages. The post scripts find every held level in that record, so
the step times are typed in the deck alone. Frequency and amplitude are read over the last
0.5 ns of each hold and the lead over its last 0.6 ns. The tune and swing post scripts give no
figure when the amplitude has not stayed within 1% of its final value from the start of that
window, the trim post script none when the lead moves by more than 0.05 deg from the 0.6 ns
before, and each none when a level is missing or held twice. The core bench keeps its single run and writes the same columns, and its frequency is
now read over 3.8 to 4.3 ns.

The holds were set from a scratch deck of the trim circuit, not kept, that holds each level for
3 ns: code 0 at vtune 0, 0.6 and 1.2 V, code 31 at 1.2 V, then vtune down to 0 and back up to
1.2 V (build/signoff/bench-settle-tt and bench-settle-s0, tt at 27 C and slow at 0 C, from the
schematic with qvco_core extracted). The lead of I settles with a time constant of about 0.4 ns
after every kind of step, so a step costs nearly as much as the kicked start-up. The table gives
the time from the step to the start of the first 0.6 ns window that reads within 0.01 deg of the
hold's last one.

.. list-table:: Settling of the lead and the holds in the decks
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - tt, 27 C
     - slow, 0 C
     - Hold
   * - start-up with the kick, code 0, vtune 0
     - 2.15 ns
     - 2.6 ns
     - 3.4 ns (trim)
   * - code 0 to 31, vtune 1.2 V
     - 2.55 ns
     - 2.55 ns
     - 3.5 ns (trim), 2.7 ns (swing)
   * - vtune 0.6 V up
     - 1.35 ns
     - 1.35 ns
     - 2.3 ns (trim), 2 ns (tune)
   * - vtune 0.6 V down at code 31, in the trim runs
     - 2.0 ns
     - 2.05 ns
     - 3.2 ns (trim)
   * - vtune 1.2 V down at code 31
     - still moving 0.01 deg each 0.2 ns at 3 ns
     - the same
     - not used by trim, 2.7 ns (swing)

The frequency settles with the lead. After the 0.6 V step to 1.2 V the tune bench at tt reads
43.131 GHz, and an 11 ns run from enable at vtune 1.2 V settles at 43.133 GHz. The amplitude
after a 1.2 V step or the code step comes within 0.5% in 1.4 to 1.7 ns at both corners.

Old and new decks were run at the same corners with ``signoff sim signoff/foyra.toml BENCH
--corner C --at temp=T`` (the old decks through a scratch configuration), one run each and no
mismatch samples, at tt and 27 C and at the extreme where each row is tightest.

.. list-table:: Figures of the old and the stepped benches (schematic, qvco_core extracted)
   :header-rows: 1
   :widths: 28 12 12 24 12 12

   * - Figure
     - tt, 27 C, before
     - after
     - Other corner
     - before
     - after
   * - tune.f_low_ghz
     - 36.172
     - 36.172
     - fast, 85 C
     - 36.377
     - 36.378
   * - tune.f_mid_ghz
     - 37.547
     - 37.546
     - fast, 85 C
     - 37.137
     - 37.127
   * - tune.f_high_ghz
     - 43.151
     - 43.131
     - fast, 85 C
     - 43.296
     - 43.269
   * - swing.swing_mv
     - 522.14
     - 521.83
     - slow, 0 C
     - 442.42
     - 442.09
   * - swing.swing_max_mv
     - 674.36
     - 676.62
     - fast, 85 C (slow, 0 C)
     - 712.41 (569.35)
     - 713.90 (573.14)
   * - trim.trim_span_deg
     - 7.0148
     - 7.0256
     - slow, 0 C
     - 6.2803
     - 6.3007
   * - trim.lsb_deg
     - 0.49088
     - 0.49125
     - slow, 0 C
     - 0.46608
     - 0.46599
   * - trim.lead_min_deg
     - 82.517
     - 82.517
     - slow, 0 C
     - 82.914
     - 82.913
   * - trim.lead_max_deg
     - 97.734
     - 97.746
     - slow, 0 C
     - 97.363
     - 97.358

The figures move where the old benches read a level that was still moving. For several ns after
enable the frequency drifts, down by about 0.01 GHz/ns at fast, 85 C, and up and then down by
0.02 GHz at tt, and the stepped tune bench reads vtune 1.2 V about 4 ns later. In the old swing
bench the amplitude at vtune 1.2 V was still rising by about 3 mV/ns in its window at slow, 0 C.
The trim span at slow, 0 C is set by the lead at code 0 and vtune 1.2 V, which reads 0.02 deg
lower after the step than in a run that starts at that vtune. The source of these slow drifts
was not isolated, and the HBTs' self-heating (about 5 ns in the kit's model) is a candidate. The
first hold of every bench still holds the start-up, where the amplitude creeps up by about 1%
over the 2 ns after the 1% guard is met, so swing_mv, which comes from that hold at each corner
run, reads about 0.5% low, as it did before. A settled first hold would take about 5 ns.

.. list-table:: Run time of one corner, ngspice alone, on the shared machine (minutes)
   :header-rows: 1
   :widths: 16 22 22 13 13 14

   * - Bench
     - Simulated time
     - Time points
     - tt, 27 C
     - slow, 0 C
     - fast, 85 C
   * - tune
     - 12.9 to 7.5 ns
     - 25,873 to 15,042
     - 5.6 to 4.5
     - 3.4, stepped only
     - 6.4 to 3.8
   * - swing
     - 17.2 to 11.1 ns
     - 34,492 to 22,264
     - 7.5 to 6.1
     - 9.1 to 5.5
     - 9.0 to 6.5
   * - trim
     - 21.6 to 18.0 ns
     - 43,304 to 36,066
     - 10.0 to 9.7
     - 12.2 to 9.4
     - 8.8, stepped only

The stepped tune bench at slow, 0 C gave 35.895, 38.294 and 42.593 GHz, and the stepped trim
bench at fast, 85 C a span of 7.011 deg with an LSB of 0.521 deg, and neither old deck was run
there. The three benches together simulate 29% fewer time points a corner. The minutes scatter by
about 20% with the load of the other runs on the machine, because each point costs 13 to 18 ms
there.
