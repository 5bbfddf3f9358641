Detector gain, attempt 1: first cut
===================================

Row detector_gain of the Foyra specification: at least 8 mV/deg around quadrature, on
transistors, at every corner and at 0 and 85 C.

Design: two tail-less sg13_lv Gilbert cells (RF pair 5 um at 400 uA a side, quad 4 um, 2 fF
neutralising capacitors), 1.5 kohm rppd loads with 540 uA of PMOS bleed at l = 0.7 um, two
poles.

Run: signoff sim signoff/foyra.toml detector at tt, slow and fast, 0 and 85 C, schematic.

Result: 2.46 / 1.71 (tt), 2.43 / 1.70 (slow), 2.10 / 1.43 (fast) mV/deg at 0 / 85 C. The
port delay of each cell was 60 to 70 deg at 40 GHz, so the sum of the two swapped cells kept
only cos(delta) of 0.35 to 0.5 of the conversion.
