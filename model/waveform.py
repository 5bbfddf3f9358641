"""Levels, edges and window statistics of simulated waveforms.

Windows are closed at both ends. Every function raises ValueError on input
it cannot measure, as the functions of model.phase do.
"""

import math

import numpy as np

from model import phase


def series(time, *signals):
    return phase._series(time, *signals)


def window(time, start, stop):
    return phase._window(np.asarray(time, dtype=float), start, stop)


def number(value, name, positive=False):
    """value as a finite float, and above zero where positive is set."""
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bad {name}: {error}") from error
    if not math.isfinite(value) or positive and value <= 0:
        raise ValueError(f"bad {name} {value}")
    return value


def level_crossings(time, signal, level, edge):
    time, signal = series(time, signal)
    return phase.crossings(time, signal - number(level, "level"), edge)


def single_crossing(time, signal, level, edge, after=None):
    """The one crossing of level on the given edge, later than after if given."""
    marks = level_crossings(time, signal, level, edge)
    if after is not None:
        marks = marks[marks > after]
    if marks.size != 1:
        raise ValueError(f"{marks.size} {edge} crossings of {level}, "
                         "expected exactly one")
    return float(marks[0])


def sample_at(time, signal, when):
    """The first sample at or after when, with no interpolation."""
    time, signal = series(time, signal)
    when = number(when, "time")
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when} lies outside the data "
                         f"({time[0]} to {time[-1]})")
    return float(signal[int(np.searchsorted(time, when))])


def _inside(time, signal, start, stop):
    time, signal = series(time, signal)
    start, stop = window(time, start, stop)
    keep = (time >= start) & (time <= stop)
    if not keep.any():
        raise ValueError(f"no samples between {start} and {stop}")
    return time[keep], signal[keep], start, stop


def mean(time, signal, start, stop):
    """Mean of the samples in the window, each sample weighted alike."""
    _, values, _, _ = _inside(time, signal, start, stop)
    return float(np.mean(values))


def time_average(time, signal, start, stop):
    """Trapezoidal integral of the samples in the window over its length."""
    times, values, start, stop = _inside(time, signal, start, stop)
    if times.size < 2:
        raise ValueError(f"one sample between {start} and {stop}")
    return float(np.trapezoid(values, times) / (stop - start))


def peak(time, signal, start, stop):
    """Largest magnitude of the samples in the window."""
    _, values, _, _ = _inside(time, signal, start, stop)
    return float(np.max(np.abs(values)))
