"""StrongARM comparator: decisions, decision time, output overlap and offset.

A decision is made on each falling clock edge and read from q just before
the next one. Inputs are given in the order of the falling edges that
decide them.
"""

import numpy as np

from model import phase, waveform

READ_GUARD = 50e-12


def clock_falls(time, clk, count):
    """The first count falling edges of clk through half its highest value."""
    time, clk = waveform.series(time, clk)
    falls = phase.crossings(time, clk - 0.5 * float(np.max(clk)), "falling")
    if falls.size < count:
        raise ValueError(f"{falls.size} falling clock edges, expected {count}")
    return falls[:count]


def output_edges(time, q, qb, level):
    """Edges of q and of qb through level, each in order."""
    return tuple(np.sort(np.concatenate([waveform.level_crossings(time, signal, level, edge)
                                         for edge in phase.EDGES]))
                 for signal in (q, qb))


def _decision(edges, start, stop):
    """The later of the first q edge and the first qb edge between start and
    stop, or None where neither moves.

    Later edges in the same window are glitches, not part of the decision.
    """
    firsts = []
    for marks in edges:
        marks = np.asarray(marks, dtype=float)
        inside = marks[(marks > start) & (marks < stop)]
        if inside.size:
            firsts.append(inside.min())
    return max(firsts) if firsts else None


def decisions(time, q, falls, period, level):
    """The level of q just before each next falling edge, and for the last
    edge at the end of the record."""
    time, q = waveform.series(time, q)
    falls = np.asarray(falls, dtype=float)
    if falls.size == 0:
        raise ValueError("no falling edges")
    reads = np.append(falls[:-1] + period - READ_GUARD, time[-1])
    if reads[0] < time[0] or reads[-2:].max() > time[-1]:
        raise ValueError("a decision is read outside the data")
    return np.interp(reads, time, q) > level


def _inputs(inputs, count):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or inputs.size != count:
        raise ValueError(f"{inputs.size} inputs for {count} decisions")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("non-finite input")
    return inputs


def wrong_decisions(decided, inputs):
    """Decisions that differ from the sign of their inputs."""
    decided = np.asarray(decided, dtype=bool)
    inputs = _inputs(inputs, decided.size)
    if np.any(inputs == 0):
        raise ValueError("an input of zero has no right decision")
    return int(np.count_nonzero(decided != (inputs > 0)))


def decision_time(edges, falls, period, inputs, size=1.0):
    """Longest time from a falling edge to the decision, over the decisions
    of the given input size that flip the latch."""
    falls = np.asarray(falls, dtype=float)
    inputs = _inputs(inputs, falls.size)
    delays = []
    for fall, value in zip(falls, inputs):
        decided = _decision(edges, fall, fall + period)
        if abs(value) == size and decided is not None:
            delays.append(decided - fall)
    if not delays:
        raise ValueError(f"no {size} decision flipped the latch")
    return float(max(delays))


def overlap(time, q, qb, level, edges, falls):
    """Total time in the hold windows in which q and qb are not complementary.

    A hold window runs from the decision (or from the falling edge where
    nothing flips) to the next falling edge.
    """
    time, q, qb = waveform.series(time, q, qb)
    falls = np.asarray(falls, dtype=float)
    if falls.size < 2:
        raise ValueError("no hold window")
    total = 0.0
    for fall, following in zip(falls[:-1], falls[1:]):
        decided = _decision(edges, fall, following)
        start = fall if decided is None else decided
        window = (time > start) & (time < following)
        if not window.any():
            continue
        same = (q[window] > level) == (qb[window] > level)
        steps = np.diff(time[window], append=time[window][-1])
        total += float(np.sum(steps[same]))
    return total


def levels(time, signal, falls):
    """signal just before each falling edge, the level that the latch then
    compares."""
    time, signal = waveform.series(time, signal)
    falls = np.asarray(falls, dtype=float)
    if falls.size == 0:
        raise ValueError("no falling edges")
    reads = falls - READ_GUARD
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise ValueError("a level is read outside the data")
    return np.interp(reads, time, signal)


def threshold(inputs, decided, seen=None):
    """Input at which a rising staircase first turns the decision to 1,
    taken halfway between the two steps.

    Where seen gives the level at the latch for each step, the threshold is
    read on those levels instead, halfway between the same two steps.
    """
    decided = np.asarray(decided, dtype=bool)
    inputs = _inputs(inputs, decided.size)
    if inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise ValueError("the staircase must rise")
    ones = np.nonzero(decided)[0]
    if ones.size == 0 or not decided[-1] or decided[0]:
        raise ValueError("the staircase never crossed the comparator's threshold")
    first = int(ones[0])
    if seen is not None:
        inputs = _inputs(seen, decided.size)
    return float(0.5 * (inputs[first - 1] + inputs[first]))


def _after_small(seen, inputs):
    """Levels of each input of the smallest size that follows another input
    of that size, by input, and the decisions of that size that follow a
    larger input of the other sign."""
    inputs = _inputs(inputs, len(seen))
    seen = _inputs(seen, inputs.size)
    small = float(np.min(np.abs(inputs)))
    settled, recovering = {}, []
    for k in range(1, inputs.size):
        if abs(inputs[k]) != small:
            continue
        before = inputs[k - 1]
        if abs(before) == small:
            settled.setdefault(float(inputs[k]), []).append(seen[k])
        elif np.sign(before) != np.sign(inputs[k]):
            recovering.append(k)
    return settled, recovering, seen, inputs, small


def small_gain(seen, inputs):
    """Slope of the level at the latch over the input, from the mean levels
    of the two signs of the smallest input, each after an input of that
    size."""
    settled, _, _, _, small = _after_small(seen, inputs)
    if set(settled) != {small, -small}:
        raise ValueError("both signs of the smallest input must follow one of that size")
    return float((np.mean(settled[small]) - np.mean(settled[-small])) / (2 * small))


def overload(seen, inputs):
    """Largest distance of the level read for a small input after a larger
    one of the other sign from the mean level of that input after small
    ones."""
    settled, recovering, seen, inputs, _ = _after_small(seen, inputs)
    if not recovering:
        raise ValueError("no small input follows a larger one of the other sign")
    errors = []
    for k in recovering:
        if float(inputs[k]) not in settled:
            raise ValueError(f"input {inputs[k]} never follows one of its own size")
        errors.append(abs(seen[k] - np.mean(settled[float(inputs[k])])))
    return float(max(errors))
