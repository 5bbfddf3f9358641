import math

import numpy as np
import pytest

from model import calibration
from bad_inputs import BAD_SERIES

VDD = 1.2
HALF = VDD / 2
STEP = 5e-12
EDGE = 50e-12


def logic(time, changes, initial=0):
    """A logic waveform from (time, level) changes with 50 ps edges."""
    points, levels, level = [0.0], [VDD * initial], initial
    for when, new in changes:
        points += [when, when + EDGE]
        levels += [VDD * level, VDD * new]
        level = new
    return np.interp(time, points, levels)


def record(stop=40e-9):
    time = np.arange(0.0, stop, STEP)
    # code 10000 with trial high, then the search keeps bit 3, clears bit 2
    # and ends at 11010 when trial falls at 28 ns
    bits = [logic(time, [], 1),
            logic(time, [(8e-9, 1)]),
            logic(time, [(12e-9, 1), (16e-9, 0)]),
            logic(time, [(16e-9, 1)]),
            logic(time, [(20e-9, 1), (24e-9, 0)])]
    trial = logic(time, [(28e-9, 0)], 1)
    return time, bits, trial


# trim code

def test_code_at():
    time, bits, _ = record()
    assert calibration.code_at(time, bits, 1e-9, HALF) == 0b10000
    assert calibration.code_at(time, bits, 14e-9, HALF) == 0b11100
    assert calibration.code_at(time, bits, time[-1], HALF) == 0b11010


def test_code_at_reads_sample_after():
    time, bits, _ = record()
    # bit 3 crosses mid-rail at 8.025 ns, read from the first sample at or after
    assert calibration.code_at(time, bits, 8.020e-9, HALF) == 0b10000
    assert calibration.code_at(time, bits, 8.030e-9, HALF) == 0b11000


@pytest.mark.parametrize("when", [-1e-9, 50e-9, math.nan])
def test_code_at_outside(when):
    time, bits, _ = record()
    with pytest.raises(ValueError):
        calibration.code_at(time, bits, when, HALF)


def test_code_at_no_bits():
    time, _, _ = record()
    with pytest.raises(ValueError):
        calibration.code_at(time, [], 1e-9, HALF)


# end of the search

def test_search_end_trial_last():
    time, bits, trial = record()
    trial_fall, final = calibration.search_end(time, trial, bits, HALF, 0.7e-9)
    assert trial_fall == pytest.approx(28.025e-9, abs=1e-15)
    assert final == pytest.approx(28.025e-9, abs=1e-15)


def test_search_end_bit_last():
    time, bits, trial = record()
    bits[4] = logic(time, [(20e-9, 1), (29e-9, 0)])
    trial_fall, final = calibration.search_end(time, trial, bits, HALF, 0.7e-9)
    assert trial_fall == pytest.approx(28.025e-9, abs=1e-15)
    assert final == pytest.approx(29.025e-9, abs=1e-15)


def test_search_end_ignores_edges_before_start():
    time, bits, trial = record()
    trial = logic(time, [(0.2e-9, 0), (0.4e-9, 1), (28e-9, 0)], 1)
    trial_fall, _ = calibration.search_end(time, trial, bits, HALF, 0.7e-9)
    assert trial_fall == pytest.approx(28.025e-9, abs=1e-15)


@pytest.mark.parametrize("changes", [[], [(20e-9, 0), (24e-9, 1), (28e-9, 0)]])
def test_search_end_trial_not_once(changes):
    time, bits, _ = record()
    trial = logic(time, changes, 1)
    with pytest.raises(ValueError):
        calibration.search_end(time, trial, bits, HALF, 0.7e-9)


# power

def test_power():
    time = np.arange(0.0, 40e-9, STEP)
    # 8 mA with a 2 mA square ripple that averages out, and the reference at 0.6 V
    supply = 8e-3 + 2e-3 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))
    reference = np.full(time.size, 0.6)
    result = calibration.power(time, supply, reference, VDD, 100e-6, 30e-9, 35e-9)
    assert result == pytest.approx(8e-3 * VDD + 100e-6 * 0.6, rel=2e-3)


def test_power_time_weighted():
    # coarse steps where the current is high must not count less
    time = np.concatenate([np.arange(0.0, 10e-9, 1e-12), np.arange(10e-9, 20e-9, 1e-10)])
    supply = np.where(time < 10e-9, 1e-3, 9e-3)
    reference = np.full(time.size, 0.6)
    result = calibration.power(time, supply, reference, VDD, 100e-6, 0.0, 19.9e-9)
    assert result == pytest.approx(5e-3 * VDD + 60e-6, rel=1e-2)


# comparisons

def test_comparisons():
    time = np.arange(0.0, 40e-9, STEP)
    # rising clock edges at 0.5 ns + 4k ns, falling 2 ns later
    changes = [(0.5e-9 + 4e-9 * k + offset, level) for k in range(10)
               for offset, level in ((0.0, 1), (2e-9, 0))]
    clk = logic(time, changes)
    falls = calibration.comparisons(time, clk, HALF, 3e-9, 20e-9)
    assert falls == pytest.approx(2.525e-9 + 4e-9 * np.arange(1, 5), abs=1e-15)


# next change at the dac

def test_next_change():
    time, bits, trial = record()
    # bit 2 rises at 12 ns and falls at 16 ns, where bit 1 also rises
    assert calibration.next_change(time, bits + [trial], HALF, 10e-9) == pytest.approx(12.025e-9, abs=1e-15)
    assert calibration.next_change(time, bits + [trial], HALF, 12.1e-9) == pytest.approx(16.025e-9, abs=1e-15)
    assert calibration.next_change(time, [trial] + bits, HALF, 24.1e-9) == pytest.approx(28.025e-9, abs=1e-15)


def test_next_change_none_left():
    time, bits, trial = record()
    with pytest.raises(ValueError):
        calibration.next_change(time, bits + [trial], HALF, 30e-9)
    with pytest.raises(ValueError):
        calibration.next_change(time, [], HALF, 1e-9)


# quadrature error before a comparison

def quadrature(lead, start=10e-9, stop=20e-9):
    time = np.arange(0.0, stop, 0.5e-12)
    on = time >= start
    i = np.where(on, 0.5 * np.sin(2 * np.pi * 39e9 * time), 0.0)
    q = np.where(on, 0.5 * np.sin(2 * np.pi * 39e9 * time - np.radians(lead)), 0.0)
    return time, i, q


@pytest.mark.parametrize("lead", [91.5, 88.0])
def test_trial_error(lead):
    time, i, q = quadrature(lead)
    assert calibration.trial_error(time, i, q, 15e-9, 1.5e-9) == pytest.approx(lead - 90.0, abs=1e-3)


def test_trial_error_still():
    # the window lies before the oscillation starts
    time, i, q = quadrature(91.0)
    assert calibration.trial_error(time, i, q, 9e-9, 1.5e-9) is None


def test_trial_error_outside():
    time, i, q = quadrature(91.0)
    assert calibration.trial_error(time, i, q, 1e-9, 1.5e-9) is None


# bad inputs

BAD = BAD_SERIES


@pytest.mark.parametrize("kind", BAD)
def test_rejects_bad_series(kind):
    time, signal = BAD[kind]
    calls = (lambda: calibration.code_at(time, [signal], 1e-12, 0.0),
             lambda: calibration.search_end(time, signal, [signal], 0.0, 0.0),
             lambda: calibration.power(time, signal, signal, VDD, 1e-4, 0.0, 2e-12),
             lambda: calibration.comparisons(time, signal, 0.0, 0.0, 2e-12),
             lambda: calibration.next_change(time, [signal], 0.0, 0.0),
             lambda: calibration.trial_error(time, signal, signal, 2e-12, 1e-12))
    for call in calls:
        with pytest.raises(ValueError):
            call()
