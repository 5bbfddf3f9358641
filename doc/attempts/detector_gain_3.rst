Detector gain, attempt 3: adopted cells, and the reach of the row
=================================================================

Row detector_gain of the Foyra specification: at least 8 mV/deg around quadrature, on
transistors, at every corner and at 0 and 85 C.

Changes from attempt 2: plain diode replica, 2.2 kohm loads, 390 uA of bleed at l = 0.5 um,
quad gates 5 mV under vdd.

Run: signoff sim signoff/foyra.toml detector -j 2 --corner tt,slow,fast --at temp=0,85,
schematic.

Result: 5.45 / 4.33 (tt), 6.82 / 5.53 (slow), 3.72 / 2.89 (fast) mV/deg at 0 / 85 C, margin
at least 61 mV, input capacitance at most 24.6 fF a side. These cells are in circuits/.

Analysis: the port delay is 5 to 19 deg, so cos(delta) leaves at most 5%. At 25 fF of tank load
and within the slow corner's headroom the cell's output current at quadrature stays at 90 to
120 uA. At fast, 85 C the output common mode falls about 0.1 V under drive and the quads reach
triode on the LO peaks. A lower quad gate bias or more bleed raises the fast current by 23 to
39% but takes the slow corner's margin under 50 mV, and a larger load (3.5 and 5 kohm) gives 7.4
and 8.1 mV/deg at slow, 0 C but about 3 at fast, 85 C. The row is out of reach in this topology
by a factor of 2 to 2.8 at fast, 85 C. Reaching it needs more than sizing: a common-mode
feedback on the bleed, a quad gate bias referred to the RF pair's headroom, then a larger load.
