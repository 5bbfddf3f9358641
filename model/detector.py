"""Quadrature detector: gain and offset from two runs, ripple, drift and the
input capacitance."""

import math

import numpy as np

from model import phase, waveform


def transfer(lead_a, out_a, lead_b, out_b):
    """Gain (output per degree) and input offset (degrees) of the line
    through two runs.

    The offset is the output at exactly 90 deg divided by the gain, so a
    positive offset moves the balance point below 90 deg.
    """
    lead_a, out_a = waveform.number(lead_a, "lead"), waveform.number(out_a, "output")
    lead_b, out_b = waveform.number(lead_b, "lead"), waveform.number(out_b, "output")
    if lead_a == lead_b:
        raise ValueError("both runs have the same lead")
    gain = (out_b - out_a) / (lead_b - lead_a)
    if gain == 0:
        raise ValueError("no gain")
    middle = 0.5 * (out_a + out_b) - gain * (0.5 * (lead_a + lead_b) - 90)
    return gain, middle / gain


def ripple(time, out, start, stop):
    """Peak-to-peak ripple in the window, after removing a straight-line
    drift fitted over it."""
    time, out = waveform.series(time, out)
    start, stop = waveform.window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("too few samples for the drift fit")
    fit = np.polyfit(time[inside], out[inside], 1)
    return 2 * phase.amplitude(time, out - np.polyval(fit, time), start, stop)


def drift(time, out, start, stop):
    """Mean over the second half of the window less that over the first."""
    time, out = waveform.series(time, out)
    start, stop = waveform.window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    half = 0.5 * (start + stop)
    late, early = (time >= half) & inside, (time < half) & inside
    if not (late.any() and early.any()):
        raise ValueError("a half of the window holds no sample")
    return float(np.mean(out[late]) - np.mean(out[early]))


def input_capacitance(time, voltage, current, frequency, start, stop):
    """Capacitance per side from the differential voltage and the current
    into one side, from their fundamentals.

    Each side swings by half the differential voltage. Only the part of the
    current in quadrature with the voltage counts.
    """
    frequency = waveform.number(frequency, "frequency")
    if frequency <= 0:
        raise ValueError(f"bad frequency {frequency}")
    drive = phase.amplitude(time, voltage, start, stop)
    amplitude = phase.amplitude(time, current, start, stop)
    angle = phase.lead_deg(time, current, voltage, start, stop)
    return amplitude * math.sin(math.radians(angle)) / (2 * math.pi * frequency * drive / 2)


def headroom(time, margins, start, stop):
    """Least time average and least single value, over the window, of a set
    of vds - vdsat traces given as a dict of name to samples.

    Returns (least average, its name, least single value)."""
    if not margins:
        raise ValueError("no devices")
    means, lows = {}, {}
    for name, trace in margins.items():
        means[name] = waveform.mean(time, trace, start, stop)
        times, values = waveform.series(time, trace)
        start, stop = waveform.window(times, start, stop)
        lows[name] = float(np.min(values[(times >= start) & (times <= stop)]))
    worst = min(means, key=means.get)
    return means[worst], worst, min(lows.values())


def step_residual(time, out, before, after, when):
    """Share of a step not yet reached at time when.

    before and after are the settled levels on either side of the step; the
    result is (after - out(when)) / (after - before), so 0 is settled and 1 is
    not moved at all."""
    time, out = waveform.series(time, out)
    before, after = waveform.number(before, "level before"), waveform.number(after, "level after")
    when = waveform.number(when, "time")
    if after == before:
        raise ValueError("the step has no height")
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when} lies outside the data")
    return float((after - np.interp(when, time, out)) / (after - before))


def zero_residual(time, out, lead, before, after):
    """Offset left at the comparator input after the store, in degrees of
    lead, and the gain it is converted with.

    out is the comparator input; before is the window just ahead of the
    first sample after zero falls, with i and q driven in quadrature, and
    after the window just ahead of the next sample, with the lead moved by a
    known step. lead gives the measured lead in each window as a pair. The
    lead's own distance from 90 deg in the first window is taken off, since
    the detector reports it correctly."""
    left = waveform.mean(time, out, *before)
    moved = waveform.mean(time, out, *after)
    lead_before, lead_after = (waveform.number(value, "lead") for value in lead)
    if lead_after == lead_before:
        raise ValueError("the lead did not move")
    gain = (moved - left) / (lead_after - lead_before)
    if gain == 0:
        raise ValueError("no gain")
    # the part of the output that is the lead's own distance from quadrature is signal, not offset
    return left / gain - (lead_before - 90.0), gain


def followed_swing(time, out, latch, before, after):
    """Latch input in the window after, signed by the way the comparator
    input moved from the window before to the window after.

    A preamplifier that passes the move gives a large positive value; one
    that is stuck gives its fixed level, of either sign, and one that
    inverts gives a negative value."""
    time, out, latch = waveform.series(time, out, latch)
    moved = waveform.mean(time, out, *after) - waveform.mean(time, out, *before)
    if moved == 0:
        raise ValueError("the comparator input did not move")
    return float(np.sign(moved) * waveform.mean(time, latch, *after))
