import math

import numpy as np
import pytest

from model import comparator
from bad_inputs import BAD_SERIES

STEP = 1e-12
PERIOD = 4e-9
FIRST = 3e-9
VDD = 1.2
EDGE = 20e-12


def bench(inputs, delays, overlaps=(), lag=0.0):
    """Clock, q and qb of a comparator deciding inputs on successive
    falling edges after the given delays, qb following q by lag. Each
    overlap (start, length) holds qb high beside a high q."""
    count = len(inputs)
    falls = FIRST + PERIOD * np.arange(count)
    time = np.arange(0.0, falls[-1] + 1.5e-9, STEP)

    points, levels = [0.0], [VDD]
    for fall in falls:
        points += [fall, fall + EDGE, fall + 0.5 * PERIOD, fall + 0.5 * PERIOD + EDGE]
        levels += [VDD, 0.0, 0.0, VDD]
    clk = np.interp(time, points, levels)

    state, points, levels = False, [0.0], [0.0]
    for fall, value, delay in zip(falls, inputs, delays):
        if (value > 0) != state:
            state = value > 0
            points += [fall + delay - EDGE, fall + delay]
            levels += [VDD * (not state), VDD * state]
    q = np.interp(time, points, levels)
    qb = VDD - np.interp(time - lag, points, levels)
    for start, length in overlaps:
        qb = np.where((time >= start) & (time < start + length), VDD, qb)
    return time, clk, q, qb, falls


INPUTS = [-20, 1, -1, 1, 20, -20]
DELAYS = [0.3e-9, 0.35e-9, 0.25e-9, 0.2e-9, 0.45e-9, 0.3e-9]


# clock and decisions

def test_clock_falls():
    time, clk, _, _, falls = bench(INPUTS, DELAYS)
    # the crossing lies halfway down the 20 ps edge
    found = comparator.clock_falls(time, clk, len(INPUTS))
    assert found == pytest.approx(falls + EDGE / 2, abs=0.1e-12)


def test_clock_falls_too_few():
    time, clk, _, _, _ = bench(INPUTS, DELAYS)
    with pytest.raises(ValueError):
        comparator.clock_falls(time, clk, len(INPUTS) + 1)


def test_decisions():
    time, clk, q, _, _ = bench(INPUTS, DELAYS)
    falls = comparator.clock_falls(time, clk, len(INPUTS))
    decided = comparator.decisions(time, q, falls, PERIOD, VDD / 2)
    assert list(decided) == [value > 0 for value in INPUTS]


def test_decisions_read_past_the_data():
    time, clk, q, _, _ = bench(INPUTS, DELAYS)
    falls = comparator.clock_falls(time, clk, len(INPUTS))
    with pytest.raises(ValueError):
        comparator.decisions(time[:-1000], q[:-1000], falls, 2 * PERIOD, VDD / 2)


def test_wrong_decisions():
    assert comparator.wrong_decisions([True, False, True], [1, -1, 1]) == 0
    assert comparator.wrong_decisions([False, False, True], [1, -1, 1]) == 1
    assert comparator.wrong_decisions([False, True, False], [1, -1, 1]) == 3


@pytest.mark.parametrize("decided, inputs", [
    ([True, False], [1, -1, 1]),
    ([True, False], [1, 0]),
    ([True, False], [1, math.nan]),
    ([True], []),
])
def test_wrong_decisions_rejects(decided, inputs):
    with pytest.raises(ValueError):
        comparator.wrong_decisions(decided, inputs)


# decision time

def measure_delay(inputs, delays):
    time, clk, q, qb, _ = bench(inputs, delays)
    falls = comparator.clock_falls(time, clk, len(inputs))
    edges = comparator.output_edges(time, q, qb, VDD / 2)
    return comparator.decision_time(edges, falls[1:], PERIOD, inputs[1:])


# from the middle of the clock edge to the middle of the output edge
SKEW = EDGE


def test_decision_time():
    # the 1 mV decisions flip at 0.35, 0.25 and 0.2 ns
    assert measure_delay(INPUTS, DELAYS) == pytest.approx(0.35e-9 - SKEW, abs=0.1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_decision_time_takes_longest(order):
    delays = [0.3e-9, 0.2e-9, 0.4e-9, 0.3e-9]
    if order:
        delays = [0.3e-9, 0.4e-9, 0.2e-9, 0.3e-9]
    assert measure_delay([-20, 1, -1, 20], delays) == pytest.approx(0.4e-9 - SKEW, abs=0.1e-12)


def test_decision_time_waits_for_both():
    time, clk, q, qb, _ = bench(INPUTS, DELAYS, lag=30e-12)
    falls = comparator.clock_falls(time, clk, len(INPUTS))
    edges = comparator.output_edges(time, q, qb, VDD / 2)
    result = comparator.decision_time(edges, falls[1:], PERIOD, INPUTS[1:])
    assert result == pytest.approx(0.35e-9 + 30e-12 - SKEW, abs=0.1e-12)


def test_decision_time_of_q_alone():
    # cmp follows q, so the path does not wait for qb's later edge
    time, clk, q, qb, _ = bench(INPUTS, DELAYS, lag=30e-12)
    falls = comparator.clock_falls(time, clk, len(INPUTS))
    edges = comparator.output_edges(time, q, qb, VDD / 2)
    result = comparator.decision_time(edges[:1], falls[1:], PERIOD, INPUTS[1:])
    assert result == pytest.approx(0.35e-9 - SKEW, abs=0.1e-12)


def test_decision_time_skips_large_inputs():
    # the 20 mV decision is slower but not of the judged size
    assert measure_delay([-20, 1, -1, 20], [0.3e-9, 0.2e-9, 0.25e-9, 0.45e-9]) == pytest.approx(
        0.25e-9 - SKEW, abs=0.1e-12)


def test_decision_time_no_flip():
    with pytest.raises(ValueError):
        measure_delay([20, 1, 1, -20], [0.3e-9] * 4)


# overlap of q and qb

def test_overlap_none():
    time, clk, q, qb, _ = bench(INPUTS, DELAYS)
    falls = comparator.clock_falls(time, clk, len(INPUTS))
    edges = comparator.output_edges(time, q, qb, VDD / 2)
    assert comparator.overlap(time, q, qb, VDD / 2, edges, falls) == pytest.approx(0.0, abs=1e-15)


def test_overlap_not_in_transit():
    # q and qb agree for 30 ps while the latch flips, which is not a hold fault
    time, clk, q, qb, _ = bench(INPUTS, DELAYS, lag=30e-12)
    falls = comparator.clock_falls(time, clk, len(INPUTS))
    edges = comparator.output_edges(time, q, qb, VDD / 2)
    assert comparator.overlap(time, q, qb, VDD / 2, edges, falls) == pytest.approx(0.0, abs=1e-15)


# a 40 ps glitch of qb up beside q after the decision that sets q, over
# before the next falling edge; and 40 ps of both high in the hold window of
# a decision that flips nothing
@pytest.mark.parametrize("period", [3, 4], ids=["after_decision", "in_hold"])
def test_overlap_glitch(period):
    overlaps = [(FIRST + period * PERIOD + 1.5e-9, 40e-12)]
    time, clk, q, qb, _ = bench(INPUTS, DELAYS, overlaps)
    falls = comparator.clock_falls(time, clk, len(INPUTS))
    edges = comparator.output_edges(time, q, qb, VDD / 2)
    total = comparator.overlap(time, q, qb, VDD / 2, edges, falls)
    assert total == pytest.approx(40e-12, abs=2 * STEP)


def test_overlap_needs_two_falls():
    time, _, q, qb, falls = bench(INPUTS, DELAYS)
    with pytest.raises(ValueError):
        comparator.overlap(time, q, qb, VDD / 2, np.array([]), falls[:1])


# offset from the staircase

STAIR = [-1.0 + 0.25 * k for k in range(9)]


@pytest.mark.parametrize("offset, expected", [(0.3, 0.375), (-0.6, -0.625)])
def test_threshold(offset, expected):
    decided = [value > offset for value in STAIR]
    assert comparator.threshold(STAIR, decided) == pytest.approx(expected)


@pytest.mark.parametrize("decided", [
    [False] * 9,
    [True] * 9,
    [True] + [False] * 8,
    [False] * 4 + [True] * 4 + [False],
    [False] * 8,
])
def test_threshold_rejects(decided):
    with pytest.raises(ValueError):
        comparator.threshold(STAIR, decided)


def test_threshold_falling_staircase():
    with pytest.raises(ValueError):
        comparator.threshold(STAIR[::-1], [value < 0 for value in STAIR])


@pytest.mark.parametrize("offset, expected", [(0.3, 0.375), (-0.6, -0.625)])
def test_threshold_on_levels(offset, expected):
    # a gain of 12 and 5 mV of the store's own offset ahead of the latch
    seen = [12 * value + 5 for value in STAIR]
    decided = [value > offset for value in STAIR]
    assert comparator.threshold(STAIR, decided, seen) == pytest.approx(12 * expected + 5)


def test_threshold_levels_short():
    decided = [value > 0.3 for value in STAIR]
    with pytest.raises(ValueError):
        comparator.threshold(STAIR, decided, STAIR[:-1])


# levels at the latch

def test_levels():
    time = np.arange(0.0, 10e-9, STEP)
    ramp = 2.0 * time / 1e-9
    falls = np.array([3e-9, 7e-9])
    expected = 2.0 * (falls - comparator.READ_GUARD) / 1e-9
    assert comparator.levels(time, ramp, falls) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("falls", [[], [0.02e-9, 5e-9], [5e-9, 11e-9]])
def test_levels_outside(falls):
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(ValueError):
        comparator.levels(time, time, falls)


# store gain and overload recovery from the held inputs

HELD = [0.25, -0.25, 0.25, -0.25, -0.25, 0.25, 0.25, -0.25, 30, -0.25, -30, 0.25]
RECOVERING = (9, 11)


def held_levels(gain, offset, errors=(0.0, 0.0)):
    seen = [gain * min(max(value, -2), 2) + offset for value in HELD]
    for index, error in zip(RECOVERING, errors):
        seen[index] += error
    return seen


def test_small_gain():
    assert comparator.small_gain(held_levels(14, 3), HELD) == pytest.approx(14)


def test_small_gain_ignores_recovery():
    assert comparator.small_gain(held_levels(14, 3, (0.8, -0.5)), HELD) == pytest.approx(14)


def test_small_gain_one_sign():
    inputs = [0.25, 0.25, 0.25, 30, -0.25]
    with pytest.raises(ValueError):
        comparator.small_gain([3.5, 3.5, 3.5, 60, -0.5], inputs)


@pytest.mark.parametrize("errors, expected", [((0.4, -0.1), 0.4), ((-0.1, -0.4), 0.4),
                                              ((0.0, 0.0), 0.0)])
def test_overload(errors, expected):
    assert comparator.overload(held_levels(14, 3, errors), HELD) == pytest.approx(expected)


def test_overload_same_sign_is_not_recovery():
    inputs = [0.25, -0.25, 30, 0.25, -0.25]
    with pytest.raises(ValueError):
        comparator.overload([3.5, -3.5, 60, 3.5, -3.5], inputs)


def test_overload_no_reference():
    inputs = [0.25, 0.25, 30, -0.25]
    with pytest.raises(ValueError):
        comparator.overload([3.5, 3.5, 60, -3.0], inputs)


@pytest.mark.parametrize("seen", [held_levels(14, 3)[:-1], held_levels(14, 3)[:-1] + [math.nan]])
def test_held_rejects(seen):
    for call in (comparator.small_gain, comparator.overload):
        with pytest.raises(ValueError):
            call(seen, HELD)


# bad inputs

BAD = BAD_SERIES


@pytest.mark.parametrize("kind", BAD)
def test_rejects_bad_series(kind):
    time, signal = BAD[kind]
    falls = [0.5e-12, 1.5e-12]
    calls = (lambda: comparator.clock_falls(time, signal, 1),
             lambda: comparator.output_edges(time, signal, signal, 0.0),
             lambda: comparator.decisions(time, signal, falls, 1e-12, 0.0),
             lambda: comparator.overlap(time, signal, signal, 0.0, [], falls),
             lambda: comparator.levels(time, signal, falls))
    for call in calls:
        with pytest.raises(ValueError):
            call()
