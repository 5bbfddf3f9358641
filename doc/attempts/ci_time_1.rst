Time of the whole check, attempt 1: shorter benches
====================================================

Aim of the Foyra specification: CI aims at 30 minutes. The whole check is ``.ci/run`` on a
fresh clone, on 8 cores.

Changes: the tune, swing and core benches enabled at 0.5 ns and ran 4.3 ns with their window
at 3.3 to 4.3 ns; the startup bench ran one 10 ns transient with the burst only, and the
equal-split start moved to ``make startup-split``; trim and skew ran 3.6 ns; the calibrate
bench ran 35.4 ns and calibrate_early 39.1 ns; the comparator was left out of the VCO benches'
load (benches/qed_load.inc).

Run: ``.ci/run`` on a fresh clone of bc31aac, 8 cores, an empty HOME.

Result: 116 minutes (6959 s). The spec check used 833 processor-minutes, of which the 15
calibrate runs took 395 at 25 to 28 minutes each, and the two calibrate_early runs 46. Missed.
