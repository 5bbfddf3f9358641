import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from model import comparator  # noqa: E402
from model.phase import read_wrdata, report  # noqa: E402

PERIOD = 4e-9
# decisions 1 to 12 of the deck's input sequence, in mV, then the staircase
HELD = [1, -1, 1, -1, -1, 1, 1, -1, 20, -20, -1, 1]
STAIR = [-12 + 0.75 * k for k in range(33)]

wave = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "strongarm.txt")
time, clk, q, qb = wave["time"], wave["v(clk)"], wave["v(q)"], wave["v(qb)"]
half = 0.5 * float(np.max(clk))

# decision 0 warms the latch up and is not judged
falls = comparator.clock_falls(time, clk, len(HELD) + len(STAIR) + 1)
held = slice(1, 1 + len(HELD))
stair = slice(1 + len(HELD), None)
edges = comparator.output_edges(time, q, qb, half)
decided = comparator.decisions(time, q, falls, PERIOD, half)

report("decision_ns", comparator.decision_time(edges, falls[held], PERIOD, HELD) * 1e9)
report("wrong_decisions", comparator.wrong_decisions(decided[held], HELD))
report("overlap_ps", comparator.overlap(time, q, qb, half, edges, falls[1:]) * 1e12)
report("offset_mv", comparator.threshold(STAIR, decided[stair]))
