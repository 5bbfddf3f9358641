import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from model.phase import crossings, read_wrdata, report

PERIOD = 4e-9
FIRST_FALL = 3e-9
# decisions 1 to 12 of the deck's input sequence, in mV
HELD = [1, -1, 1, -1, -1, 1, 1, -1, 20, -20, -1, 1]
STAIR = [-4 + 0.25 * k for k in range(33)]

wave = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "strongarm.txt")
time, clk, q, qb = wave["time"], wave["v(clk)"], wave["v(q)"], wave["v(qb)"]
vdd = float(np.max(clk))
half = 0.5 * vdd

falls = crossings(time, clk - half, "falling")
expected_falls = len(HELD) + len(STAIR) + 1
if falls.size < expected_falls:
    raise ValueError(f"{falls.size} falling clock edges, expected {expected_falls}")
falls = falls[:expected_falls]
edges = [crossings(time, wave[name] - half, edge) for name in ("v(q)", "v(qb)") for edge in ("rising", "falling")]
output_edges = np.sort(np.concatenate(edges))


def level(signal, at):
    return np.interp(at, time, signal) > half


# decision k is read just before the next falling edge
decisions = [level(q, falls[k] + PERIOD - 50e-12) for k in range(expected_falls - 1)]
decisions.append(level(q, time[-1]))

wrong = sum(decisions[k + 1] != (mv > 0) for k, mv in enumerate(HELD))

# clk falling edge to the later of the q and qb edges, for 1 mV decisions that flip the latch
delays = []
for k, mv in enumerate(HELD, start=1):
    inside = output_edges[(output_edges > falls[k]) & (output_edges < falls[k] + PERIOD)]
    if abs(mv) == 1 and inside.size:
        delays.append(inside.max() - falls[k])
if not delays:
    raise ValueError("no 1 mV decision flipped the latch")

# hold windows: from the decision (or the falling edge where nothing flips) to the next falling edge
overlap = 0.0
for k in range(1, expected_falls - 1):
    inside = output_edges[(output_edges > falls[k]) & (output_edges < falls[k + 1])]
    start = inside.max() if inside.size else falls[k]
    window = (time > start) & (time < falls[k + 1])
    same = (q[window] > half) == (qb[window] > half)
    steps = np.diff(time[window], append=time[window][-1])
    overlap += float(np.sum(steps[same]))

# offset: where the staircase turns the decision from 0 to 1
stair = np.array(decisions[len(HELD) + 1:])
ones = np.nonzero(stair)[0]
if ones.size == 0 or stair[-1] == 0 or stair[0] == 1:
    raise ValueError("the staircase never crossed the comparator's threshold")
first = int(ones[0])
offset = STAIR[first] - 0.125

report("decision_ns", max(delays) * 1e9)
report("wrong_decisions", wrong)
report("overlap_ps", overlap * 1e12)
report("offset_mv", offset)
