import math

import numpy as np
import pytest

from model import loop
from bad_inputs import BAD_SERIES

FREQ = np.logspace(5, 11, 241)


def two_poles(gain, first, second):
    s = 1j * FREQ
    return gain / ((1 + s / first) * (1 + s / second))


# phase margin

def test_phase_margin_known_answer():
    # dc gain 100, poles at 1 MHz and 200 MHz: unity near 91 MHz with 66.2 deg of margin
    t = two_poles(100.0, 1e6, 200e6)
    margin, unity = loop.phase_margin(FREQ, t)
    low, high = 1e6, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(100.0 / ((1 + 1j * middle / 1e6) * (1 + 1j * middle / 200e6))) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / 1e6) + math.atan(low / 200e6))
    assert unity == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 90e6 < unity < 92e6 and 65.9 < margin < 66.4


def test_phase_margin_shrinks_with_a_lower_second_pole():
    wide, _ = loop.phase_margin(FREQ, two_poles(100.0, 1e6, 500e6))
    narrow, _ = loop.phase_margin(FREQ, two_poles(100.0, 1e6, 50e6))
    assert wide > 75 > narrow


def test_phase_margin_negative_through_minus_180():
    # three poles at 10 MHz and a dc gain of 100 turn through -180 deg before unity
    s = 1j * FREQ
    t = 100.0 / (1 + s / 1e7) ** 3
    margin, _ = loop.phase_margin(FREQ, t)
    assert margin < 0


def test_phase_margin_rejects_inverted_loop():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ, -two_poles(100.0, 1e6, 200e6))


@pytest.mark.parametrize("gain", [0.5, math.nan])
def test_phase_margin_rejects_no_crossing(gain):
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ, two_poles(gain, 1e6, 200e6))


def test_phase_margin_rejects_bad_arrays():
    t = two_poles(100.0, 1e6, 200e6)
    for freq, gain in ((FREQ[::-1], t), (FREQ[:-1], t), (None, t), (["a"] * 5, ["b"] * 5)):
        with pytest.raises(ValueError):
            loop.phase_margin(freq, gain)


# reading ac data

def write_ac(path, rows, header="frequency tre tim"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))


def test_read_ac(tmp_path):
    t = two_poles(100.0, 1e6, 200e6)
    write_ac(tmp_path / "loop.txt", np.column_stack([FREQ, t.real, t.imag]))
    freq, gain = loop.read_ac(tmp_path / "loop.txt", "tre", "tim")
    assert freq == pytest.approx(FREQ, rel=1e-8)
    assert gain == pytest.approx(t, rel=1e-7)


@pytest.mark.parametrize("case", ["missing", "empty", "time", "column", "text", "ragged"])
def test_read_ac_rejects(tmp_path, case):
    path = tmp_path / "loop.txt"
    rows = np.column_stack([FREQ[:5], np.ones(5), np.zeros(5)])
    if case == "empty":
        path.write_text("")
    elif case == "time":
        write_ac(path, rows, "time tre tim")
    elif case == "column":
        write_ac(path, rows, "frequency tre other")
    elif case == "text":
        path.write_text("frequency tre tim\n1e5 x 0\n2e5 1 0\n3e5 1 0\n4e5 1 0\n")
    elif case == "ragged":
        path.write_text("frequency tre tim\n1e5 1 0\n2e5 1\n3e5 1 0\n4e5 1 0\n")
    with pytest.raises(ValueError):
        loop.read_ac(path, "tre", "tim")


# settling

TIME = np.arange(0.0, 40e-9, 10e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time(sign):
    # exponential approach with a 2 ns time constant from 0.3 V off: inside 5 mV after
    # 2 ns * ln(0.3 / 0.005)
    signal = 0.9 + sign * 0.3 * np.exp(-TIME / 2e-9)
    expected = 2e-9 * math.log(0.3 / 0.005)
    assert loop.settling_time(TIME, signal, 0.9, 5e-3, 0.0) == pytest.approx(expected, rel=2e-3)


def test_settling_time_takes_the_last_exit():
    # a ringing approach leaves the band once more after first reaching it
    signal = 0.9 + 0.3 * np.exp(-TIME / 4e-9) * np.cos(2 * np.pi * TIME / 6e-9)
    result = loop.settling_time(TIME, signal, 0.9, 5e-3, 0.0)
    outside = np.abs(signal - 0.9) > 5e-3
    assert result == pytest.approx(TIME[np.nonzero(outside)[0][-1]], abs=10e-12)


def test_settling_time_from_a_later_start():
    signal = 0.9 + 0.3 * np.exp(-TIME / 2e-9)
    early = loop.settling_time(TIME, signal, 0.9, 5e-3, 0.0)
    assert loop.settling_time(TIME, signal, 0.9, 5e-3, 2e-9) == pytest.approx(early - 2e-9, rel=1e-3)


def test_settling_time_never_settles():
    signal = 0.9 + 0.3 * np.exp(-TIME / 20e-9)
    with pytest.raises(ValueError):
        loop.settling_time(TIME, signal, 0.9, 5e-3, 0.0)


@pytest.mark.parametrize("kind", BAD_SERIES)
def test_settling_time_rejects_bad_series(kind):
    time, signal = BAD_SERIES[kind]
    with pytest.raises(ValueError):
        loop.settling_time(time, signal, 0.0, 1e-3, 0.0)


@pytest.mark.parametrize("args", [(0.9, 0.0, 0.0), (0.9, -1e-3, 0.0), (None, 1e-3, 0.0),
                                  (0.9, 1e-3, 50e-9)])
def test_settling_time_rejects_bad_arguments(args):
    with pytest.raises(ValueError):
        loop.settling_time(TIME, np.full(TIME.size, 0.9), *args)
