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
