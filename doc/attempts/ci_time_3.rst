Time of the whole check, attempt 3: shorter calibrate, skew and VCO benches
============================================================================

Aim of the Foyra specification: CI aims at 30 minutes. The whole check is ``.ci/run`` on a
fresh clone, on 8 cores.

Changes: the calibrate bench reads the calibrated lead over 1 ns from 2 ns after the final
code and ends 0.2 ns after that window, 32.7 ns in place of 35.4 ns (calibrate_early 36.4 ns
in place of 39.1 ns); the skew bench ends at 3.2 ns in place of 3.6 ns; the tune, swing and
trim benches start the cores once and step vtune and the code within one transient (29% fewer
time points for the three). No sample count was cut and no row was moved out of CI.

Run: ``.ci/run`` on a fresh clone of da7638b, 8 cores, an empty HOME.

Result: 79 minutes (4768 s), 573 processor-minutes in the spec check, of which the 15
calibrate runs took 282 at 17 to 21 minutes each and the two calibrate_early runs 34. Missed.

Reach: the locked rows need 15 calibrate runs (quadrature at every corner and residual_error
with four samples at each corner), and the own row early_enable two more. Each is a 33 to 36 ns
transient of the whole macro at 0.5 ps steps, about 65,000 points at 3.4 Newton iterations and
about 14 us a device and iteration (attempt 2). That is 17 to 21 minutes a run with the
machine full, so these 17 runs alone need about 40 minutes on 8 cores, above the aim of 30
minutes, whatever the other benches take. The aim is out of reach with the locked
rows on this deck unless the device count of the whole macro falls by about half.
