import math

import numpy as np
import pytest

from model import phase

STEP = 0.5e-12
F0 = 40e9


def wave(lead=90.0, frequency=F0, stop=10e-9, amplitude=0.55, offset=0.0):
    time = np.arange(0.0, stop, STEP)
    i = amplitude * np.sin(2 * np.pi * frequency * time + 0.3) + offset
    q = amplitude * np.sin(2 * np.pi * frequency * time + 0.3
                           - math.radians(lead)) + offset
    return time, i, q


def write(path, text):
    path.write_text(text)
    return path


# reading wrdata

def test_read_wrdata(tmp_path):
    text = (" time            V(ip)           vq             \n"
            " 0.00000000e+00  1.00000000e-03  2.00000000e-03 \n"
            " 5.00000000e-13  2.00000000e-03 -1.00000000e-03 \n"
            " 1.00000000e-12  3.00000000e-03 -2.00000000e-03 \n"
            " 1.50000000e-12  4.00000000e-03 -3.00000000e-03 \n")
    data = phase.read_wrdata(write(tmp_path / "wave.txt", text))
    assert list(data) == ["time", "v(ip)", "vq"]
    assert data["time"][1] == pytest.approx(5e-13)
    assert data["vq"][3] == pytest.approx(-3e-3)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time vi\n0 1\n1e-12 2\n2e-12 abc\n3e-12 4\n",
    "time vi\n0 1\n1e-12 2\n2e-12\n3e-12 4\n",
    "time vi\n0 1\n1e-12 2\n",
    "vi vq\n0 1\n1 2\n2 3\n3 4\n",
    "time vi\n0 1\n1e-12 nan\n2e-12 3\n3e-12 4\n",
    "time vi\n0 1\n2e-12 2\n1e-12 3\n3e-12 4\n",
    "time vi vi\n0 1 1\n1e-12 2 2\n2e-12 3 3\n3e-12 4 4\n",
])
def test_read_wrdata_rejects(tmp_path, text):
    with pytest.raises(ValueError):
        phase.read_wrdata(write(tmp_path / "wave.txt", text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        phase.read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_rising_and_falling():
    time = np.arange(0.0, 1e-9, STEP)
    signal = np.sin(2 * np.pi * F0 * time + 0.3)
    period = 1 / F0
    first = (2 * np.pi - 0.3) / (2 * np.pi) * period
    rising = phase.crossings(time, signal)
    falling = phase.crossings(time, signal, edge="falling")
    assert rising[0] == pytest.approx(first, abs=1e-16)
    assert falling[0] == pytest.approx(first - period / 2, abs=1e-16)
    assert np.diff(rising) == pytest.approx(period, abs=1e-16)


def test_crossings_cubic_beats_linear():
    # a coarse step shows the interpolation order; linear would be off by ~1 ps
    time = np.arange(0.0, 1e-9, 3e-12)
    signal = np.sin(2 * np.pi * F0 * time + 0.3)
    first = (2 * np.pi - 0.3) / (2 * np.pi * F0)
    assert phase.crossings(time, signal)[0] == pytest.approx(first, abs=5e-14)


def test_crossings_bad_edge():
    time, i, _ = wave()
    with pytest.raises(ValueError):
        phase.crossings(time, i, edge="up")


# frequency

@pytest.mark.parametrize("frequency", [20e9, 40e9])
def test_frequency(frequency):
    time, i, _ = wave(frequency=frequency)
    assert phase.frequency(time, i, 1e-9, 9e-9) == pytest.approx(frequency,
                                                                 rel=1e-7)


def test_frequency_ignores_harmonic_level():
    time = np.arange(0.0, 5e-9, STEP)
    signal = np.sin(2 * np.pi * F0 * time) + 0.2 * np.sin(4 * np.pi * F0 * time)
    assert phase.frequency(time, signal, 0.5e-9, 4.5e-9) == pytest.approx(
        F0, rel=1e-7)


# lead

@pytest.mark.parametrize("lead", [90.0, 89.7, 45.0, -90.0, 0.0, 120.0,
                                  179.9, -179.9, 180.0])
def test_lead(lead):
    time, i, q = wave(lead=lead)
    assert phase.lead_deg(time, i, q, 1e-9, 9e-9) == pytest.approx(lead,
                                                                   abs=1e-3)


@pytest.mark.parametrize("lead", [0.0, 180.0])
def test_lead_jitter_across_wrap(lead):
    # the per-cycle leads fall either side of the wrap point
    time = np.arange(0.0, 10e-9, STEP)
    i = np.sin(2 * np.pi * F0 * time + 0.3)
    wobble = 0.05 * np.sin(2 * np.pi * 1e9 * time)
    q = np.sin(2 * np.pi * F0 * time + 0.3 - np.radians(lead + wobble))
    result = phase.lead_deg(time, i, q, 1e-9, 9e-9)
    assert abs(_circular(result - lead)) < 5e-3


def _circular(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def test_lead_swapped():
    time, i, q = wave(lead=87.0)
    assert phase.lead_deg(time, q, i, 1e-9, 9e-9) == pytest.approx(-87.0,
                                                                   abs=1e-3)


def test_lead_range_ends():
    time, i, q = wave(lead=-180.0)
    assert phase.lead_deg(time, i, q, 1e-9, 9e-9) == pytest.approx(180.0,
                                                                   abs=1e-3)


def test_lead_offset_cancels():
    # an offset moves each edge by about 1 deg; the two edges cancel
    time, i, _ = wave()
    _, _, q = wave(lead=91.0, offset=0.01)
    assert phase.lead_deg(time, i, q, 1e-9, 9e-9) == pytest.approx(91.0,
                                                                   abs=2e-3)


def test_lead_needs_20_cycles():
    time, i, q = wave()
    assert phase.lead_deg(time, i, q, 1e-9, 1.53e-9) == pytest.approx(90.0,
                                                                      abs=1e-3)
    with pytest.raises(ValueError):
        phase.lead_deg(time, i, q, 1e-9, 1.47e-9)


def test_lead_unequal_frequencies():
    time, i, _ = wave()
    _, _, q = wave(frequency=2 * F0)
    with pytest.raises(ValueError):
        phase.lead_deg(time, i, q, 1e-9, 9e-9)


# amplitude

@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_amplitude(offset):
    time, i, _ = wave(amplitude=0.55, offset=offset)
    assert phase.amplitude(time, i, 1e-9, 9e-9) == pytest.approx(0.55,
                                                                 rel=1e-4)


@pytest.mark.parametrize("rate", [1e8, -1e8])
def test_cycle_amplitudes_follow_envelope(rate):
    time = np.arange(0.0, 4e-9, STEP)
    envelope = 0.5 + rate * (time - 2e-9)
    signal = envelope * np.sin(2 * np.pi * F0 * time + 0.3)
    centres, peaks = phase.cycle_amplitudes(time, signal)
    expected = 0.5 + rate * (centres - 2e-9)
    assert peaks == pytest.approx(expected, rel=1e-3)
    assert np.diff(centres) == pytest.approx(1 / F0, rel=1e-6)


def test_amplitude_window_too_short():
    time, i, _ = wave()
    with pytest.raises(ValueError):
        phase.amplitude(time, i, 1e-9, 1.04e-9)


# settling

@pytest.mark.parametrize("fraction", [0.9, 0.5])
def test_settle_time(fraction):
    time = np.arange(0.0, 6e-9, STEP)
    tau = 0.3e-9
    envelope = 0.5 * (1 - np.exp(-time / tau))
    signal = envelope * np.sin(2 * np.pi * F0 * time + 0.3)
    expected = -tau * math.log(1 - fraction)
    assert phase.settle_time(time, signal, 0.0, fraction) == pytest.approx(
        expected, abs=0.01e-9)


def test_settle_time_overshoot():
    # the envelope passes 0.9 of its final value on the way up to 1.5 times
    # it, and the first passage counts
    time = np.arange(0.0, 8e-9, STEP)
    envelope = np.interp(time, [0.0, 1e-9, 2e-9, 3e-9, 8e-9],
                         [0.0, 0.75, 0.75, 0.5, 0.5])
    signal = envelope * np.sin(2 * np.pi * F0 * time + 0.3)
    assert phase.settle_time(time, signal, 0.0) == pytest.approx(
        0.6e-9, abs=0.02e-9)


def test_settle_time_from_start():
    time = np.arange(0.0, 6e-9, STEP)
    envelope = np.where(time < 1e-9, 1e-3, 0.5)
    signal = envelope * np.sin(2 * np.pi * F0 * time + 0.3)
    assert phase.settle_time(time, signal, 0.5e-9) == pytest.approx(
        0.5e-9, abs=0.03e-9)


@pytest.mark.parametrize("fraction", [0.0, 1.5, "high"])
def test_settle_time_bad_fraction(fraction):
    time, i, _ = wave()
    with pytest.raises(ValueError):
        phase.settle_time(time, i, 0.0, fraction)


# report

def test_report(capsys):
    phase.report("f_ghz", 40.0123)
    assert capsys.readouterr().out == "f_ghz = 40.0123\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "x"])
def test_report_rejects(value):
    with pytest.raises(ValueError):
        phase.report("f_ghz", value)


# inputs every measure rejects

def calls(time, signal):
    return [
        lambda: phase.crossings(time, signal),
        lambda: phase.frequency(time, signal, 1e-9, 9e-9),
        lambda: phase.lead_deg(time, signal, signal, 1e-9, 9e-9),
        lambda: phase.amplitude(time, signal, 1e-9, 9e-9),
        lambda: phase.cycle_amplitudes(time, signal),
        lambda: phase.settle_time(time, signal, 1e-9),
    ]


BAD = {
    "missing": (None, None),
    "empty": ([], []),
    "text": (["a", "b", "c", "d"], ["e", "f", "g", "h"]),
    "short": ([0.0, 1e-12, 2e-12], [0.1, -0.1, 0.1]),
    "nan": ([0.0, 1e-12, 2e-12, 3e-12], [0.1, math.nan, 0.1, -0.1]),
    "unequal": ([0.0, 1e-12, 2e-12, 3e-12], [0.1, -0.1, 0.1]),
    "2d": (np.zeros((4, 2)), np.zeros((4, 2))),
}


@pytest.mark.parametrize("kind", BAD)
def test_rejects_bad_series(kind):
    time, signal = BAD[kind]
    for call in calls(time, signal):
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("start, stop", [(9e-9, 1e-9), (1e-9, 20e-9),
                                         (-1e-9, 5e-9), (1e-9, math.nan)])
def test_rejects_bad_window(start, stop):
    time, i, q = wave()
    for call in (lambda: phase.frequency(time, i, start, stop),
                 lambda: phase.lead_deg(time, i, q, start, stop),
                 lambda: phase.amplitude(time, i, start, stop)):
        with pytest.raises(ValueError):
            call()


def test_rejects_flat_signal():
    time = np.arange(0.0, 10e-9, STEP)
    flat = np.full(time.size, 0.3)
    with pytest.raises(ValueError):
        phase.frequency(time, flat, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        phase.lead_deg(time, flat, flat, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        phase.settle_time(time, flat, 1e-9)
    with pytest.raises(ValueError):
        phase.cycle_amplitudes(time, flat)


# settled lead

def turning(final=92.0, start=80.0, settle=1e-9, stop=3e-9):
    # the lead moves linearly from start to final over the first settle seconds
    time = np.arange(0.0, stop, STEP)
    lead = final + (start - final) * np.clip(1 - time / settle, 0.0, 1.0)
    i = np.sin(2 * np.pi * F0 * time)
    q = np.sin(2 * np.pi * F0 * time - np.radians(lead))
    return time, i, q


@pytest.mark.parametrize("final", [92.0, 85.5])
def test_settled_lead(final):
    time, i, q = turning(final=final)
    lead, drift = phase.settled_lead(time, i, q, 0.6e-9, 0.05)
    assert lead == pytest.approx(final, abs=1e-3)
    assert drift == pytest.approx(0.0, abs=1e-3)


def test_settled_lead_still_moving():
    # 12 deg over 3 ns leaves about 2.4 deg between the last two windows
    time, i, q = turning(settle=3.2e-9)
    with pytest.raises(ValueError):
        phase.settled_lead(time, i, q, 0.6e-9, 0.05)


def test_settled_lead_short_record():
    time, i, q = turning(stop=1.1e-9)
    with pytest.raises(ValueError):
        phase.settled_lead(time, i, q, 0.6e-9, 0.05)


@pytest.mark.parametrize("window", [0.0, -1e-9, "w", None])
def test_settled_lead_bad_window(window):
    time, i, q = turning()
    with pytest.raises(ValueError):
        phase.settled_lead(time, i, q, window, 0.05)


# trim span

def test_trim_span_weaker_sign():
    # +7 and -6.5 deg at the first point, +6.2 and -8 deg at the second
    span, step = phase.trim_span([83.5, 82.0], [97.0, 96.2])
    assert span == pytest.approx(6.2)
    assert step == pytest.approx(14.2 / 31)


@pytest.mark.parametrize("order", [0, 1])
def test_trim_span_takes_worst_point(order):
    low, high = [84.0, 80.0], [96.5, 99.0]
    if order:
        low, high = low[::-1], high[::-1]
    span, step = phase.trim_span(low, high)
    assert span == pytest.approx(6.0)
    assert step == pytest.approx(19.0 / 31)


def test_trim_span_reversed_is_negative():
    span, _ = phase.trim_span([96.0], [84.0])
    assert span == pytest.approx(-6.0)


@pytest.mark.parametrize("low, high", [([], []), ([84.0], [96.0, 97.0]),
                                       ([math.nan], [96.0]), (["a"], [96.0])])
def test_trim_span_rejects(low, high):
    with pytest.raises(ValueError):
        phase.trim_span(low, high)
