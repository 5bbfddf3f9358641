import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from model import comparator  # noqa: E402
from model.phase import read_wrdata, report  # noqa: E402

PERIOD = 4e-9
# inputs at the store's input in mV, in the deck's order: decisions 1 to 12, then the staircase
SMALL = 0.25
LARGE = 30.0
HELD = [SMALL, -SMALL, SMALL, -SMALL, -SMALL, SMALL, SMALL, -SMALL, LARGE, -SMALL, -LARGE, SMALL]
STAIR = [0.025 * k for k in range(-12, 13)]

wave = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "strongarm.txt")
time, clk, q, qb = wave["time"], wave["v(clk)"], wave["v(q)"], wave["v(qb)"]
half = 0.5 * float(np.max(clk))

# decision 0 warms the latch up and is not judged
falls = comparator.clock_falls(time, clk, len(HELD) + len(STAIR) + 1)
pin_falls = comparator.clock_falls(time, wave["v(cclk)"], len(HELD) + len(STAIR) + 1)
held = slice(1, 1 + len(HELD))
stair = slice(1 + len(HELD), None)
edges = comparator.output_edges(time, q, qb, half)
decided = comparator.decisions(time, q, falls, PERIOD, half)

# levels in mV at the comparator's input (the preamplifier's) and at the latch
pre = comparator.levels(time, wave["vpre"], falls) * 1e3
latch = comparator.levels(time, wave["vlatch"], falls) * 1e3
gain = comparator.small_gain(latch[held], HELD) / comparator.small_gain(pre[held], HELD)

report("decision_ns", comparator.decision_time(edges, falls[held], PERIOD, HELD, SMALL) * 1e9)
# the macro's comparator path as the logic's constraints see it, from the cclk pin to q alone
report("path_ns", comparator.decision_time(edges[:1], pin_falls[held], PERIOD, HELD, SMALL) * 1e9)
report("wrong_decisions", comparator.wrong_decisions(decided[held], HELD))
# a staircase step can land on the threshold, where the latch may stay undecided for a while, so
# the hold is judged on the held decisions only
report("overlap_ps", comparator.overlap(time, q, qb, half, edges, falls[1:2 + len(HELD)]) * 1e12)
report("small_mv", comparator.small_gain(pre[held], HELD) * SMALL)
report("offset_mv", comparator.threshold(STAIR, decided[stair], pre[stair]))
report("latch_offset_mv", comparator.threshold(STAIR, decided[stair], latch[stair]))
report("input_offset_mv", comparator.threshold(STAIR, decided[stair]))
report("preamp_gain", gain)
report("overload_mv", comparator.overload(latch[held], HELD) / gain)
