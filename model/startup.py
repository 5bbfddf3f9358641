"""Start-up of the quadrature VCO: enable edge, modal amplitudes and the
time taken to reach quadrature."""

import math

import numpy as np

from model import phase, waveform

MIN_FIT_SAMPLES = 20


def enable_edge(time, en):
    """Rising crossing of en through half its highest value, which must be
    the only one in the record."""
    time, en = waveform.series(time, en)
    high = float(np.max(en))
    if high < 0.5:
        raise ValueError("en never rises")
    return waveform.single_crossing(time, en, 0.5 * high, "rising")


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude at frequency, a least-squares fit with an offset.

    The phasor A is such that signal = Re(A exp(j 2 pi f t)) + offset.
    """
    time, signal = waveform.series(time, signal)
    start, stop = waveform.window(time, start, stop)
    frequency = waveform.number(frequency, "frequency", positive=True)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < MIN_FIT_SAMPLES:
        raise ValueError("too few samples for the modal fit")
    t = time[keep]
    w = 2 * math.pi * frequency * t
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, signal[keep], rcond=None)
    return complex(a, -b)


def modes(time, i, q, frequency, start, stop):
    """Amplitudes of the wanted (I leading) and unwanted (Q leading) modes.

    I leading Q by 90 deg makes the phasor of Q equal to -j times that of I.
    """
    a_i = phasor(time, i, frequency, start, stop)
    a_q = phasor(time, q, frequency, start, stop)
    wanted = abs(a_i + 1j * a_q) / 2
    unwanted = abs(a_i - 1j * a_q) / 2
    return wanted, unwanted


def cycle_leads(time, i, q):
    """Lead of i over q for each half cycle, stamped at the end of the cycle.

    Each value is the mean of a rising-edge and a falling-edge lead, which
    cancels the error that an offset adds while the amplitude ramps. A cycle
    in which q does not cross gives nan.
    """
    time, i, q = waveform.series(time, i, q)
    stamps, leads = [], []
    for edge in phase.EDGES:
        marks = phase.crossings(time, i, edge)
        later = phase.crossings(time, q, edge)
        for start, stop in zip(marks[:-1], marks[1:]):
            k = np.searchsorted(later, start)
            if k < later.size and later[k] < stop:
                lead = 360.0 * (later[k] - start) / (stop - start)
                leads.append((lead + 180.0) % 360.0 - 180.0)
            else:
                leads.append(math.nan)
            stamps.append(stop)
    if len(stamps) < 2:
        raise ValueError("fewer than two cycles of i")
    order = np.argsort(stamps)
    stamps, leads = np.array(stamps)[order], np.array(leads)[order]
    return stamps[1:], 0.5 * (leads[1:] + leads[:-1])


def quadrature_time(time, i, q, edge, final, band=0.5):
    """Time from edge until the lead of i stays within band of final."""
    stamps, leads = cycle_leads(time, i, q)
    keep = stamps > edge
    stamps, leads = stamps[keep], leads[keep]
    if stamps.size == 0:
        raise ValueError("no cycles after the enable edge")
    # a lock near 180 deg reads as -179 and +179 deg on alternate cycles
    outside = ~(np.abs(phase.wrap(leads - final)) <= band)
    if outside[-1]:
        raise ValueError("phase not within the band at the end of the run")
    if not outside.any():
        return float(stamps[0] - edge)
    last = int(np.nonzero(outside)[0][-1])
    return float(stamps[last + 1] - edge)


def settle_time(time, i, q, start, fraction=0.9):
    """The later of the settling times of i and q."""
    return max(phase.settle_time(time, i, start, fraction),
               phase.settle_time(time, q, start, fraction))


def idle_peak(time, i, q, start, stop):
    """Largest magnitude of i or q in the window."""
    return max(waveform.peak(time, i, start, stop),
               waveform.peak(time, q, start, stop))
