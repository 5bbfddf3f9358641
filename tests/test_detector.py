import math

import numpy as np
import pytest

from model import detector
from bad_inputs import BAD_SERIES

STEP = 0.25e-12
F0 = 40e9
START, STOP = 3.5e-9, 5e-9


def line(gain, offset, lead):
    return gain * (lead - 90.0 + offset)


# gain and offset

@pytest.mark.parametrize("offset", [0.3, -0.7])
@pytest.mark.parametrize("order", [0, 1])
def test_transfer(offset, order):
    gain = 2.5e-3
    runs = [(88.0, line(gain, offset, 88.0)), (92.0, line(gain, offset, 92.0))]
    if order:
        runs.reverse()
    (lead_a, out_a), (lead_b, out_b) = runs
    result = detector.transfer(lead_a, out_a, lead_b, out_b)
    assert result == pytest.approx((gain, offset), rel=1e-9)


def test_transfer_off_centre():
    # runs that are not symmetric about 90 deg
    gain, offset = 1.8e-3, 0.2
    result = detector.transfer(87.0, line(gain, offset, 87.0), 95.0, line(gain, offset, 95.0))
    assert result == pytest.approx((gain, offset), rel=1e-9)


def test_transfer_falling_gain():
    gain, offset = -2e-3, 0.5
    result = detector.transfer(88.0, line(gain, offset, 88.0), 92.0, line(gain, offset, 92.0))
    assert result == pytest.approx((gain, offset), rel=1e-9)


@pytest.mark.parametrize("args", [
    (90.0, 1e-3, 90.0, 2e-3),
    (88.0, 1e-3, 92.0, 1e-3),
    (88.0, math.nan, 92.0, 1e-3),
    (None, 1e-3, 92.0, 1e-3),
    ("88", "x", 92.0, 1e-3),
])
def test_transfer_rejects(args):
    with pytest.raises(ValueError):
        detector.transfer(*args)


# ripple and drift

def output(ripple=20e-6, slope=2e3, stop=STOP):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    return time, 0.1 + slope * time + ripple * np.sin(2 * np.pi * 2 * F0 * time + 0.2)


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_ripple(slope):
    time, out = output(ripple=20e-6, slope=slope)
    assert detector.ripple(time, out, START, STOP) == pytest.approx(40e-6, rel=1e-3)


@pytest.mark.parametrize("slope", [2e5, -2e5])
def test_drift(slope):
    time, out = output(slope=slope)
    # half the window's change, from mean to mean
    expected = slope * (STOP - START) / 2
    assert detector.drift(time, out, START, STOP) == pytest.approx(expected, rel=1e-3)


def test_ripple_needs_cycles():
    time, out = output()
    with pytest.raises(ValueError):
        detector.ripple(time, out, START, START + 5e-12)


def test_drift_needs_both_halves():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    out = np.arange(5.0)
    with pytest.raises(ValueError):
        detector.drift(time, out, 0.2e-9, 0.8e-9)


# input capacitance

@pytest.mark.parametrize("farads", [23e-15, 11e-15])
def test_input_capacitance(farads):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    omega = 2 * np.pi * F0
    voltage = 0.4 * np.cos(omega * time)
    # each side swings by half the differential voltage, into C beside 2 kohm
    side = voltage / 2
    current = farads * np.gradient(side, time) + side / 2e3
    result = detector.input_capacitance(time, voltage, current, F0, START, STOP)
    assert result == pytest.approx(farads, rel=2e-3, abs=0)


def test_input_capacitance_bad_frequency():
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    voltage = np.cos(2 * np.pi * F0 * time)
    for frequency in (0.0, math.nan, None):
        with pytest.raises(ValueError):
            detector.input_capacitance(time, voltage, voltage, frequency, START, STOP)


# bad inputs

BAD = BAD_SERIES


@pytest.mark.parametrize("kind", BAD)
def test_rejects_bad_series(kind):
    time, signal = BAD[kind]
    calls = (lambda: detector.ripple(time, signal, 0.0, 2e-12),
             lambda: detector.drift(time, signal, 0.0, 2e-12),
             lambda: detector.input_capacitance(time, signal, signal, F0, 0.0, 2e-12),
             lambda: detector.headroom(time, {"quad": signal}, 0.0, 2e-12),
             lambda: detector.step_residual(time, signal, 0.0, 1.0, 1e-12),
             lambda: detector.zero_residual(time, signal, (90.0, 94.0), (0.0, 1e-12),
                                            (1e-12, 2e-12)))
    for call in calls:
        with pytest.raises(ValueError):
            call()


def test_rejects_window_outside():
    time, out = output()
    with pytest.raises(ValueError):
        detector.ripple(time, out, START, 6e-9)
    with pytest.raises(ValueError):
        detector.drift(time, out, -1e-9, STOP)


# headroom under drive

def margins(low_first):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    ripple = 0.03 * np.sin(2 * np.pi * F0 * time)
    traces = {"quad": 0.12 + ripple, "tail": 0.06 + 0.5 * ripple}
    if not low_first:
        traces = dict(reversed(list(traces.items())))
    return time, traces


@pytest.mark.parametrize("low_first", [True, False])
def test_headroom_picks_least_average(low_first):
    time, traces = margins(low_first)
    mean, name, low = detector.headroom(time, traces, START, STOP)
    assert name == "tail"
    assert mean == pytest.approx(0.06, abs=1e-4)
    # the quad dips to 0.09 and the tail to 0.045, so the least single value is the tail's
    assert low == pytest.approx(0.045, abs=2e-4)


def test_headroom_rejects():
    time, traces = margins(True)
    with pytest.raises(ValueError):
        detector.headroom(time, {}, START, STOP)
    with pytest.raises(ValueError):
        detector.headroom(time, {"quad": traces["quad"][:-3]}, START, STOP)
    with pytest.raises(ValueError):
        detector.headroom(time, traces, START, 6e-9)


# step settling

def step(rise):
    time = np.arange(0.0, 4e-9 + STEP / 2, STEP)
    tau = 0.3e-9
    out = np.where(time < 1e-9, -0.02, -0.02 + 0.04 * (1 - np.exp(-(time - 1e-9) / tau)))
    return time, (out if rise else -out)


@pytest.mark.parametrize("rise", [True, False])
def test_step_residual(rise):
    time, out = step(rise)
    before, after = (-0.02, 0.02) if rise else (0.02, -0.02)
    expected = np.exp(-1.5e-9 / 0.3e-9)
    result = detector.step_residual(time, out, before, after, 2.5e-9)
    assert result == pytest.approx(expected, rel=1e-3)


def test_step_residual_before_the_step_is_whole():
    time, out = step(True)
    assert detector.step_residual(time, out, -0.02, 0.02, 0.5e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("args", [
    (-0.02, -0.02, 2e-9),
    (-0.02, 0.02, 5e-9),
    (None, 0.02, 2e-9),
    (-0.02, math.nan, 2e-9),
])
def test_step_residual_rejects(args):
    time, out = step(True)
    with pytest.raises(ValueError):
        detector.step_residual(time, out, *args)


# residual after the zero phase

def zero_run(left, gain, order, start=90.0):
    time = np.arange(0.0, 10.3e-9, STEP)
    lead = np.where(time < 6.25e-9, start, start + 4.0)
    out = left + gain * (lead - 90.0) + 1e-4 * np.sin(2 * np.pi * 2 * F0 * time)
    leads = (start, start + 4.0) if order else (start + 4.0, start)
    windows = ((5.9e-9, 6.15e-9), (9.9e-9, 10.15e-9))
    if not order:
        windows = windows[::-1]
    return time, out, leads, windows


@pytest.mark.parametrize("left", [0.8e-3, -0.3e-3])
@pytest.mark.parametrize("order", [True, False])
def test_zero_residual(left, order):
    gain = 9e-3
    time, out, leads, windows = zero_run(left, gain, order)
    residual, measured = detector.zero_residual(time, out, leads, *windows)
    assert measured == pytest.approx(gain, rel=1e-3)
    # with the windows swapped the steps cancel, and only the offset is left
    assert residual == pytest.approx(left / gain, rel=1e-3, abs=1e-4)


@pytest.mark.parametrize("start", [89.6, 90.3])
def test_zero_residual_takes_off_the_lead(start):
    # a lead away from quadrature is signal and is not counted as offset
    left, gain = 0.5e-3, 9e-3
    time, out, leads, windows = zero_run(left, gain, True, start)
    residual, _ = detector.zero_residual(time, out, leads, *windows)
    assert residual == pytest.approx(left / gain, rel=1e-3, abs=1e-4)


def test_zero_residual_rejects():
    time, out, leads, windows = zero_run(1e-3, 9e-3, True)
    with pytest.raises(ValueError):
        detector.zero_residual(time, out, (90.0, 90.0), *windows)
    with pytest.raises(ValueError):
        detector.zero_residual(time, np.full_like(out, 1e-3), leads, *windows)
    with pytest.raises(ValueError):
        detector.zero_residual(time, out, (90.0, None), *windows)
    with pytest.raises(ValueError):
        detector.zero_residual(time, out, leads, windows[0], (11e-9, 12e-9))


# latch input after the lead step

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_followed_swing(sign):
    time, out, leads, windows = zero_run(0.3e-3, sign * 9e-3, True)
    latch = np.clip(60 * out, -0.25, 0.25)
    assert detector.followed_swing(time, out, latch, *windows) == pytest.approx(0.25)


def test_followed_swing_stuck():
    time, out, leads, windows = zero_run(0.3e-3, -9e-3, True)
    latch = np.full_like(out, 27e-3)
    assert detector.followed_swing(time, out, latch, *windows) == pytest.approx(-27e-3)


def test_followed_swing_rejects():
    time, out, leads, windows = zero_run(1e-3, 9e-3, True)
    with pytest.raises(ValueError):
        detector.followed_swing(time, np.full_like(out, 1e-3), out, *windows)
    with pytest.raises(ValueError):
        detector.followed_swing(time, out, out[:-1], *windows)
