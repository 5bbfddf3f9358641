Time of the whole check, attempt 2: simulator options
=====================================================

Aim of the Foyra specification: CI aims at 30 minutes. The whole check is ``.ci/run`` on a
fresh clone, on 8 cores.

Changes: the calibrate deck of the bc31aac run at tt, cut to its first 4 ns, was run with
ngspice's ``rusage`` five times at once, with the project's options (method gear, reltol
1e-4), with reltol 1e-3, with the trapezoidal method, with KLU, and with vntol 1e-5 and abstol
1e-10. A sixth run had the HBTs' self-heating off.

Result: 8029 time points in each run, 3.3 to 3.4 Newton iterations a point in every run, and
124 to 133 s of transient analysis (the project's options 133 s, reltol 1e-3 124 s, KLU 127 s,
trapezoidal 130 s, vntol and abstol 126 s). No option cut the time by more than 7%, and the
looser tolerances would have cost accuracy in the hundredths of a degree that the calibrated
lead is read to, so none was taken. The run with self-heating off was slower and was stopped
at 2 ns. Of the deck's 362 devices, 295 are MOS and 51 the kit's compiled resistors, and
loading them took 86% of the time.
