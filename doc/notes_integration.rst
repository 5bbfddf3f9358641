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

Comparisons that repeat the one before at the slow corner
---------------------------------------------------------

The first whole run with qvco_core extracted (``signoff run signoff/foyra.toml`` on the merged
revised core, detector chain and layout, stopped after its calibrate runs) left 14 of the 15
calibrate runs between 0.10 and 0.86 deg, and slow sample 4 at 1.61 deg (code 24), against
1.5. Its post script prints the comparator's input (the store's output, ``sp - sn``) at each
comparison. At code 24 the input was +188 mV, so the search had to go down, but it set the
next bit and went up to code 28, the move that the comparison before (-281 mV at code 16)
called for. The three later comparisons went the right way, and the search ended one code from
where a right second decision would have put it.

The same pattern shows in two more runs at slow: the nominal run (+72 mV at code 14, the search
went up) and sample 2 (-25 mV at code 4, it went down), each time the move of the comparison
before. None of the runs at tt and fast shows it. Each wrong move is the one that the latch
would give if the logic read its output before the new decision reached it, while the strongarm
bench at slow, 0 C (every sample right, decision within 0.45 ns) shows no such fault. The cause
is not found yet. The calibrate deck now saves the latch's outputs (``saq``, ``saqb``), its
clock (``clksa``) and the logic's input (``cmp``).

The CI run of the same design with the centre-tap resistors in qvco (.ci/run on a fresh clone,
extracted core) shows it again in slow sample 4 (+200 mV at code 24, the search went up, 1.46
deg at code 24). The samples' codes differ from the first run's, so the two runs did not draw
the same mismatch.

Preamplifier stuck during the search at the slow corner
-------------------------------------------------------

In the same CI run slow sample 3 ended on code 0 with 5.42 deg. The comparator's input
(``sp - sn``) crept from +5 to +27 mV while zero was high, when the ties should hold it at
zero, and stayed near +27 mV for the whole search, while the detector's output moved from -15
to -43 mV. The latch decided high at every comparison, so the search went down five times.
This reads as if the preamplifier's stages had not stored their offsets in the zero phase and
then sat in saturation. The PMOS ties (0.5 um / 0.13 um, gate at 0 V, source near 0.7 vdd)
have little overdrive at slow, 0 C, which would explain it, and the zero bench runs at tt
only. Neither is checked yet, and the fault is not mended.
