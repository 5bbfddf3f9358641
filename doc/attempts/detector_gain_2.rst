Detector gain, attempt 2: port delay cancelled, larger load
============================================================

Row detector_gain of the Foyra specification: at least 8 mV/deg around quadrature, on
transistors, at every corner and at 0 and 85 C.

Changes: cross-coupled neutralising capacitors raised to about 16 fF (port delay 5 to 19 deg),
RF pair 4 um at 285 uA and quad 3 um to keep the tank load near 25 fF, 3.5 kohm loads with
520 uA of bleed at l = 0.5 um, and a cascode replica device over the RF replica.

Run: the detector bench on copies of gilbert and qed, tt, slow and fast, 0 and 85 C, schematic,
no mismatch.

Result: 6.40 / 5.19 (tt), 7.73 / 6.20 (slow), 4.81 / 3.93 (fast) mV/deg at 0 / 85 C, and
margin -36 / -100 mV at fast, where the new replica device is in triode. It needs a threshold
above 0.55 V there, which no sizing gives. Not adopted.
