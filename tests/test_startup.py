import math

import numpy as np
import pytest

from model import startup
from bad_inputs import BAD_SERIES

STEP = 0.5e-12
F0 = 40e9


def pair(lead=90.0, stop=4e-9, amplitude=1e-3):
    time = np.arange(0.0, stop, STEP)
    i = amplitude * np.cos(2 * np.pi * F0 * time + 0.4)
    q = amplitude * np.cos(2 * np.pi * F0 * time + 0.4 - np.radians(lead))
    return time, i, q


def enable(time, edges, rise=50e-12, high=1.2):
    en = np.zeros_like(time)
    for n, edge in enumerate(edges):
        step = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        en = en + (step if n % 2 == 0 else -step)
    return high * en


# enable edge

@pytest.mark.parametrize("high", [1.2, 1.08])
def test_enable_edge(high):
    time = np.arange(0.0, 4e-9, STEP)
    assert startup.enable_edge(time, enable(time, [3e-9], high=high)) == pytest.approx(3e-9, abs=0.1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9, 3e-9]])
def test_enable_edge_not_once(edges):
    time = np.arange(0.0, 4e-9, STEP)
    en = enable(time, edges) if edges else np.full(time.size, 1.2)
    with pytest.raises(ValueError):
        startup.enable_edge(time, en)


def test_enable_edge_never_high():
    time = np.arange(0.0, 4e-9, STEP)
    with pytest.raises(ValueError):
        startup.enable_edge(time, enable(time, [3e-9], high=0.3))


# phasor and modes

@pytest.mark.parametrize("angle", [30.0, -60.0])
def test_phasor(angle):
    time = np.arange(0.0, 1e-9, STEP)
    signal = 2e-3 * np.cos(2 * np.pi * F0 * time + math.radians(angle)) + 0.1
    value = startup.phasor(time, signal, F0, 0.2e-9, 0.25e-9)
    assert abs(value) == pytest.approx(2e-3, rel=1e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(angle, abs=1e-6)


def test_modes_wanted_only():
    time, i, q = pair(lead=90.0)
    wanted, unwanted = startup.modes(time, i, q, F0, 1e-9, 1.05e-9)
    assert wanted == pytest.approx(1e-3, rel=1e-9)
    assert unwanted == pytest.approx(0.0, abs=1e-12)


def test_modes_unwanted_only():
    time, i, q = pair(lead=-90.0)
    wanted, unwanted = startup.modes(time, i, q, F0, 1e-9, 1.05e-9)
    assert wanted == pytest.approx(0.0, abs=1e-12)
    assert unwanted == pytest.approx(1e-3, rel=1e-9)


def test_modes_mixed():
    # 1 mV in the wanted mode plus 3 mV in the Q-leading mode
    time, i_wanted, q_wanted = pair(lead=90.0, amplitude=1e-3)
    _, i_unwanted, q_unwanted = pair(lead=-90.0, amplitude=3e-3)
    wanted, unwanted = startup.modes(time, i_wanted + i_unwanted, q_wanted + q_unwanted,
                                     F0, 1e-9, 1.05e-9)
    assert wanted == pytest.approx(1e-3, rel=1e-9)
    assert unwanted == pytest.approx(3e-3, rel=1e-9)


def test_modes_bad_frequency():
    time, i, q = pair()
    for frequency in (0.0, -F0, math.nan, "f"):
        with pytest.raises(ValueError):
            startup.modes(time, i, q, frequency, 1e-9, 1.05e-9)


def test_modes_too_few_samples():
    time, i, q = pair()
    with pytest.raises(ValueError):
        startup.modes(time, i, q, F0, 1e-9, 1.005e-9)


# leads per cycle and time to quadrature

@pytest.mark.parametrize("lead", [80.0, -95.0])
def test_cycle_leads(lead):
    time, i, q = pair(lead=lead)
    stamps, leads = startup.cycle_leads(time, i, q)
    assert np.diff(stamps) == pytest.approx(0.5 / F0, rel=1e-6, abs=0)
    assert leads[:-1] == pytest.approx(lead, abs=1e-3)


def drifting(edge=0.5e-9, ramp=1e-9, error=20.0, stop=4e-9):
    # the error in the lead falls linearly from error at edge to zero at edge + ramp
    time = np.arange(0.0, stop, STEP)
    lead = 90.0 + error * np.clip(1 - (time - edge) / ramp, 0.0, 1.0)
    i = np.cos(2 * np.pi * F0 * time)
    q = np.cos(2 * np.pi * F0 * time - np.radians(lead))
    return time, i, q


# Each lead is stamped at the end of its cycle and averaged with the one
# before, so the reading trails the phase by about one period.
LATENCY = 1 / F0


@pytest.mark.parametrize("error", [20.0, -20.0])
def test_quadrature_time(error):
    time, i, q = drifting(error=error)
    # within 0.5 deg once the error has fallen by 19.5 of 20 deg
    settled = startup.quadrature_time(time, i, q, 0.5e-9, 90.0, 0.5)
    assert settled == pytest.approx(0.975e-9 + LATENCY, abs=0.5 / F0)


def test_quadrature_time_band():
    time, i, q = drifting()
    settled = startup.quadrature_time(time, i, q, 0.5e-9, 90.0, 5.0)
    assert settled == pytest.approx(0.75e-9 + LATENCY, abs=0.5 / F0)


def test_quadrature_time_already_there():
    time, i, q = pair(lead=90.2)
    assert startup.quadrature_time(time, i, q, 1e-9, 90.0) < 1 / F0


@pytest.mark.parametrize("lead, final", [(179.9, -179.9), (-179.9, 179.9)])
def test_quadrature_time_across_180(lead, final):
    time, i, q = pair(lead=lead)
    assert startup.quadrature_time(time, i, q, 1e-9, final) < 1 / F0


def test_quadrature_time_never_there():
    time, i, q = pair(lead=91.0)
    with pytest.raises(ValueError):
        startup.quadrature_time(time, i, q, 1e-9, 90.0)


# worst of i and q

def rising(tau, stop=6e-9, lead=90.0):
    time = np.arange(0.0, stop, STEP)
    envelope = 0.5 * (1 - np.exp(-time / tau))
    return time, envelope * np.cos(2 * np.pi * F0 * time - np.radians(lead))


@pytest.mark.parametrize("order", [0, 1])
def test_settle_time_takes_later(order):
    time, fast = rising(0.2e-9)
    _, slow = rising(0.4e-9, lead=0.0)
    i, q = (fast, slow) if order == 0 else (slow, fast)
    expected = 0.4e-9 * math.log(10)
    assert startup.settle_time(time, i, q, 0.0) == pytest.approx(expected, abs=0.02e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_idle_peak_takes_larger(order):
    time = np.arange(0.0, 2e-9, STEP)
    small = 1e-4 * np.sin(2 * np.pi * F0 * time)
    large = -3e-4 * np.sin(2 * np.pi * F0 * time)
    i, q = (small, large) if order == 0 else (large, small)
    assert startup.idle_peak(time, i, q, 0.5e-9, 1e-9) == pytest.approx(3e-4, rel=1e-2)


# bad inputs

BAD = BAD_SERIES


@pytest.mark.parametrize("kind", BAD)
def test_rejects_bad_series(kind):
    time, signal = BAD[kind]
    calls = (lambda: startup.enable_edge(time, signal),
             lambda: startup.phasor(time, signal, F0, 0.0, 2e-12),
             lambda: startup.modes(time, signal, signal, F0, 0.0, 2e-12),
             lambda: startup.cycle_leads(time, signal, signal),
             lambda: startup.quadrature_time(time, signal, signal, 0.0, 90.0),
             lambda: startup.settle_time(time, signal, signal, 0.0),
             lambda: startup.idle_peak(time, signal, signal, 0.0, 2e-12))
    for call in calls:
        with pytest.raises(ValueError):
            call()


def test_rejects_still_record():
    time = np.arange(0.0, 2e-9, STEP)
    still = np.zeros(time.size)
    with pytest.raises(ValueError):
        startup.cycle_leads(time, still, still)
    with pytest.raises(ValueError):
        startup.settle_time(time, still, still, 0.0)
