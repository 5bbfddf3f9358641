import math

import numpy as np
import pytest

from model import waveform

STEP = 1e-12


def ramp(stop=1e-9):
    time = np.arange(0.0, stop, STEP)
    return time, time / stop


# crossings of a level

def test_level_crossings_rising_and_falling():
    time = np.arange(0.0, 2e-9, STEP)
    signal = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * time)
    rising = waveform.level_crossings(time, signal, 0.9, "rising")
    falling = waveform.level_crossings(time, signal, 0.9, "falling")
    # sin = 0.5 at 1/12 and 5/12 of the period
    assert rising == pytest.approx([1 / 12 * 1e-9, 13 / 12 * 1e-9], abs=1e-15)
    assert falling == pytest.approx([5 / 12 * 1e-9, 17 / 12 * 1e-9], abs=1e-15)


def test_single_crossing():
    time, signal = ramp()
    assert waveform.single_crossing(time, signal, 0.25, "rising") == pytest.approx(0.25e-9, abs=1e-16)


def test_single_crossing_after():
    time = np.arange(0.0, 2e-9, STEP)
    pulse = np.where((time > 0.3e-9) & (time < 0.6e-9), 1.0, 0.0)
    pulse = pulse + np.where(time > 1.2e-9, 1.0, 0.0)
    with pytest.raises(ValueError):
        waveform.single_crossing(time, pulse, 0.5, "rising")
    later = waveform.single_crossing(time, pulse, 0.5, "rising", after=1e-9)
    assert later == pytest.approx(1.2e-9, abs=2e-12)
    assert waveform.single_crossing(time, pulse, 0.5, "falling") == pytest.approx(0.6e-9, abs=2e-12)


def test_single_crossing_none():
    time, signal = ramp()
    with pytest.raises(ValueError):
        waveform.single_crossing(time, signal, 0.5, "falling")


@pytest.mark.parametrize("level", [None, "half", math.nan])
def test_bad_level(level):
    time, signal = ramp()
    with pytest.raises(ValueError):
        waveform.level_crossings(time, signal, level, "rising")


# samples and window statistics

def test_sample_at():
    time, signal = ramp()
    # the first sample at or after the time, not an interpolation
    assert waveform.sample_at(time, signal, 0.2505e-9) == pytest.approx(0.251)
    assert waveform.sample_at(time, signal, 0.25e-9) == pytest.approx(0.25)
    assert waveform.sample_at(time, signal, time[-1]) == signal[-1]


@pytest.mark.parametrize("when", [-1e-12, 2e-9, math.nan, None])
def test_sample_at_outside(when):
    time, signal = ramp()
    with pytest.raises(ValueError):
        waveform.sample_at(time, signal, when)


def test_mean_and_time_average():
    # uneven steps weight the sample mean and the time average apart
    time = np.concatenate([np.linspace(0.0, 0.5e-9, 501), np.linspace(0.6e-9, 1e-9, 5)])
    signal = np.where(time < 0.55e-9, 1.0, 3.0)
    assert waveform.mean(time, signal, 0.0, 1e-9) == pytest.approx((501 + 3 * 5) / 506)
    # 0.5 ns at 1, a 0.1 ns trapezoid from 1 to 3, then 0.4 ns at 3
    assert waveform.time_average(time, signal, 0.0, 1e-9) == pytest.approx(1.9, rel=1e-9)


def test_time_average_divides_by_window():
    time, signal = ramp()
    assert waveform.time_average(time, signal, 0.2e-9, 0.6e-9) == pytest.approx(0.4, rel=1e-9)


def test_time_average_coarse_ends():
    # the part of the window beyond the outermost samples adds nothing, so the
    # window must be long against the step
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    signal = np.ones(5)
    assert waveform.time_average(time, signal, 0.5e-9, 3.5e-9) == pytest.approx(2 / 3, rel=1e-9)


def test_mean_window_is_closed():
    time, signal = ramp()
    assert waveform.mean(time, signal, 0.1e-9, 0.3e-9) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak(sign):
    time = np.arange(0.0, 1e-9, STEP)
    signal = sign * np.where((time > 0.4e-9) & (time < 0.5e-9), 2e-3, 1e-3)
    assert waveform.peak(time, signal, 0.0, 0.3e-9) == pytest.approx(1e-3)
    assert waveform.peak(time, signal, 0.0, 0.6e-9) == pytest.approx(2e-3)


def test_window_without_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signal = np.arange(4.0)
    for call in (waveform.mean, waveform.peak, waveform.time_average):
        with pytest.raises(ValueError):
            call(time, signal, 1.2e-9, 1.8e-9)


BAD = {
    "missing": (None, None),
    "text": (["a", "b", "c", "d"], ["e", "f", "g", "h"]),
    "short": ([0.0, 1e-12, 2e-12], [0.1, 0.2, 0.3]),
    "nan": ([0.0, 1e-12, 2e-12, 3e-12], [0.1, math.nan, 0.3, 0.4]),
    "unequal": ([0.0, 1e-12, 2e-12, 3e-12], [0.1, 0.2, 0.3]),
    "backwards": ([0.0, 2e-12, 1e-12, 3e-12], [0.1, 0.2, 0.3, 0.4]),
}


@pytest.mark.parametrize("kind", BAD)
def test_rejects_bad_series(kind):
    time, signal = BAD[kind]
    calls = (lambda: waveform.level_crossings(time, signal, 0.15, "rising"),
             lambda: waveform.single_crossing(time, signal, 0.15, "rising"),
             lambda: waveform.sample_at(time, signal, 1e-12),
             lambda: waveform.mean(time, signal, 0.0, 2e-12),
             lambda: waveform.time_average(time, signal, 0.0, 2e-12),
             lambda: waveform.peak(time, signal, 0.0, 2e-12))
    for call in calls:
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("start, stop", [(0.6e-9, 0.2e-9), (0.2e-9, 5e-9), (math.nan, 0.5e-9)])
def test_rejects_bad_window(start, stop):
    time, signal = ramp()
    for call in (waveform.mean, waveform.time_average, waveform.peak):
        with pytest.raises(ValueError):
            call(time, signal, start, stop)
