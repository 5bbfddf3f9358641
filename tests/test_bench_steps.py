import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import phase

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP = 0.5e-12
F0 = 40e9
EDGE = 50e-12
EN = 0.1e-9


def ramp(time, points):
    # levels held between steps with 50 ps edges, as the decks' pwl sources
    times, values = [0.0], [points[0][1]]
    for at, level in points[1:]:
        times += [at, at + EDGE]
        values += [values[-1], level]
    return np.interp(time, times, values)


def stepped(spans, tau=0.1e-9, stop=None, creep=0.0):
    """A run that holds each span's levels in turn, as (start, code, tune,
    frequency, amplitude of i, amplitude of q, lead of i in deg). The lead
    moves by creep (deg/s) over the last span."""
    stop = stop or spans[-1][0] + 2e-9
    time = np.arange(0.0, stop, STEP)
    en = ramp(time, [(0.0, 0.0), (EN - 25e-12, 1.0)])
    code = ramp(time, [(span[0], span[1]) for span in spans])
    tune = ramp(time, [(span[0], span[2]) for span in spans])

    # each span's frequency, amplitudes and lead, the amplitudes settling with tau
    index = np.searchsorted([span[0] for span in spans], time, side="right") - 1
    columns = np.array([span[3:] for span in spans])[index]
    frequency = columns[:, 0]
    lead = np.radians(columns[:, 3] + creep * np.clip(time - spans[-1][0], 0.0, None))
    phase_i = 2 * np.pi * np.cumsum(frequency) * STEP
    envelopes = []
    for column in (1, 2):
        target = columns[:, column]
        envelope = np.zeros_like(time)
        for n in range(1, time.size):
            on = time[n] > EN
            envelope[n] = envelope[n - 1] + (on * target[n] - envelope[n - 1]) * STEP / tau
        envelopes.append(envelope)
    vi = envelopes[0] * np.sin(phase_i)
    vq = envelopes[1] * np.sin(phase_i - lead)
    return {"time": time, "vi": vi, "vq": vq, "tune": tune, "code": code, "en": en}


def write(path, data, names=("time", "vi", "vq", "tune", "code", "en")):
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(names), comments=" ")
    return path


def run(script, folder, args=()):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *args], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


# holds of the stepped sources

def test_holds():
    time = np.arange(0.0, 4e-9, STEP)
    en = ramp(time, [(0.0, 0.0), (0.5e-9, 1.2)])
    tune = ramp(time, [(0.0, 0.0), (2e-9, 0.6)])
    spans = phase.holds(time, en, tune)
    assert len(spans) == 3
    (a, b, first), (c, d, second), (e, f, third) = spans
    assert (a, first) == (0.0, (0.0, 0.0))
    assert b == pytest.approx(0.5e-9)
    assert c == pytest.approx(0.55e-9) and d == pytest.approx(2e-9)
    assert e == pytest.approx(2.05e-9) and f == pytest.approx(time[-1])
    assert second == pytest.approx((1.2, 0.0)) and third == pytest.approx((1.2, 0.6))


def test_holds_rejects():
    time = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(ValueError):
        phase.holds(time)
    with pytest.raises(ValueError):
        phase.holds(time, np.zeros(time.size - 1))


def test_held_spans_by_level():
    data = stepped([(0.0, 0, 1.2, F0, 0.5, 0.5, 90.0), (2e-9, 31, 0.0, F0, 0.5, 0.5, 90.0)])
    held = phase.held_spans(data["time"], data["en"], data["code"], data["tune"])
    assert sorted(held) == [(0.0, 1.2), (31.0, 0.0)]
    start, stop = held[(31, 0.0)]
    assert start == pytest.approx(2.05e-9) and stop == pytest.approx(data["time"][-1])
    # the span before the enable edge is left out
    assert held[(0, 1.2)][0] == pytest.approx(EN + 25e-12)


def test_held_spans_twice():
    spans = [(0.0, 0, 0.0, F0, 0.5, 0.5, 90.0), (2e-9, 0, 0.6, F0, 0.5, 0.5, 90.0),
             (3e-9, 0, 0.0, F0, 0.5, 0.5, 90.0)]
    data = stepped(spans)
    with pytest.raises(ValueError):
        phase.held_spans(data["time"], data["en"], data["code"], data["tune"])


# settling into a band

@pytest.mark.parametrize("start, final", [(0.0, 0.5), (0.6, 0.4), (0.3, 0.45)])
def test_amplitude_settle(start, final):
    time = np.arange(0.0, 4e-9, STEP)
    tau = 0.2e-9
    envelope = final + (start - final) * np.exp(-time / tau)
    signal = envelope * np.sin(2 * np.pi * F0 * time + 0.3)
    expected = tau * math.log(abs(start - final) / (0.01 * final))
    assert phase.amplitude_settle(time, signal, 0.0, 0.01) == pytest.approx(expected, abs=0.03e-9)


def test_amplitude_settle_overshoot():
    # a first passage of the band would read 0.3 ns, the overshoot ends at 1.5 ns
    time = np.arange(0.0, 5e-9, STEP)
    envelope = np.interp(time, [0.0, 0.3e-9, 1e-9, 1.5e-9, 5e-9], [0.0, 0.5, 0.55, 0.5, 0.5])
    signal = envelope * np.sin(2 * np.pi * F0 * time + 0.3)
    assert phase.amplitude_settle(time, signal, 0.0, 0.01) == pytest.approx(1.45e-9, abs=0.03e-9)


def test_amplitude_settle_still_moving():
    time = np.arange(0.0, 3e-9, STEP)
    signal = (0.2 + 0.1 * time / 1e-9) * np.sin(2 * np.pi * F0 * time)
    with pytest.raises(ValueError):
        phase.amplitude_settle(time, signal, 0.0, 0.01)


@pytest.mark.parametrize("tolerance", [0.0, 1.0, "band", None])
def test_amplitude_settle_bad_tolerance(tolerance):
    time = np.arange(0.0, 3e-9, STEP)
    signal = 0.5 * np.sin(2 * np.pi * F0 * time)
    with pytest.raises(ValueError):
        phase.amplitude_settle(time, signal, 0.0, tolerance)


# tune bench

def test_tune_known_frequencies(tmp_path):
    # the steps come in another order than the figures, which go by level
    spans = [(0.0, 16, 1.2, 41.3e9, 0.5, 0.5, 90.0), (3e-9, 16, 0.0, 37.2e9, 0.52, 0.52, 90.0),
             (5e-9, 16, 0.6, 38.9e9, 0.51, 0.51, 90.0)]
    write(tmp_path / "tune.txt", stepped(spans))
    result = run("tune_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["f_low_ghz"] == pytest.approx(37.2, abs=1e-3)
    assert values["f_mid_ghz"] == pytest.approx(38.9, abs=1e-3)
    assert values["f_high_ghz"] == pytest.approx(41.3, abs=1e-3)


def test_tune_named_file(tmp_path):
    write(tmp_path / "core_1p2.txt", stepped([(0.0, 16, 1.2, 42.1e9, 0.5, 0.5, 90.0)], stop=3e-9))
    result = run("tune_post.py", tmp_path, ["f_high_ghz=core_1p2.txt"])
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"f_high_ghz": pytest.approx(42.1, abs=1e-3)}


def test_tune_window_not_settled(tmp_path):
    # 0.6 ns of amplitude settling leaves no settled window in a 1 ns span
    spans = [(0.0, 16, 0.0, 37e9, 0.5, 0.5, 90.0), (3e-9, 16, 0.6, 39e9, 0.3, 0.3, 90.0),
             (4e-9, 16, 1.2, 41e9, 0.5, 0.5, 90.0)]
    write(tmp_path / "tune.txt", stepped(spans, tau=0.15e-9, stop=7e-9))
    result = run("tune_post.py", tmp_path)
    assert result.returncode != 0
    assert "settling" in result.stderr
    assert not figures(result)


def test_tune_level_missing(tmp_path):
    spans = [(0.0, 16, 0.0, 37e9, 0.5, 0.5, 90.0), (3e-9, 16, 1.2, 41e9, 0.5, 0.5, 90.0)]
    write(tmp_path / "tune.txt", stepped(spans))
    result = run("tune_post.py", tmp_path)
    assert result.returncode != 0
    assert not figures(result)


def test_tune_without_sources(tmp_path):
    data = stepped([(0.0, 16, 1.2, 41e9, 0.5, 0.5, 90.0)], stop=3e-9)
    write(tmp_path / "tune.txt", data, names=("time", "vi", "vq"))
    result = run("tune_post.py", tmp_path)
    assert result.returncode != 0
    assert not figures(result)


# swing bench

SWING = ((0, 0.0), (0, 1.2), (31, 1.2), (31, 0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_swing_known_amplitudes(tmp_path, order):
    amplitudes = [(0.45, 0.47), (0.52, 0.41), (0.62, 0.55), (0.48, 0.50)][::order]
    spans = [(3e-9 * n, code, tune, F0, *pair, 90.0)
             for n, ((code, tune), pair) in enumerate(zip(SWING, amplitudes))]
    write(tmp_path / "swing.txt", stepped(spans))
    result = run("swing_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["swing_mv"] == pytest.approx(410.0, abs=0.5)
    assert values["swing_max_mv"] == pytest.approx(620.0, abs=0.5)


def test_swing_not_settled(tmp_path):
    spans = [(1.6e-9 * n, code, tune, F0, 0.5 - 0.05 * n, 0.5, 90.0)
             for n, (code, tune) in enumerate(SWING)]
    write(tmp_path / "swing.txt", stepped(spans, tau=0.3e-9))
    result = run("swing_post.py", tmp_path)
    assert result.returncode != 0
    assert "settling" in result.stderr
    assert not figures(result)


@pytest.mark.parametrize("text", ["", " time vi vq tune code en\n0 1 2 3\n"])
def test_swing_garbled(tmp_path, text):
    (tmp_path / "swing.txt").write_text(text)
    result = run("swing_post.py", tmp_path)
    assert result.returncode != 0
    assert not figures(result)


# trim bench

TRIM = ((0, 0.0, 83.0), (0, 0.6, 82.5), (0, 1.2, 83.6),
        (31, 1.2, 96.3), (31, 0.6, 97.4), (31, 0.0, 97.1))


def test_trim_known_leads(tmp_path):
    spans = [(1.5e-9 * n, code, tune, F0, 0.5, 0.5, lead)
             for n, (code, tune, lead) in enumerate(TRIM)]
    write(tmp_path / "trim.txt", stepped(spans, stop=9.1e-9))
    result = run("trim_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["trim_span_deg"] == pytest.approx(6.3, abs=1e-3)
    assert values["lsb_deg"] == pytest.approx(14.9 / 31, abs=1e-4)
    assert values["lead_min_deg"] == pytest.approx(82.5, abs=1e-3)
    assert values["lead_max_deg"] == pytest.approx(97.4, abs=1e-3)


def test_trim_lead_moving(tmp_path):
    # 0.1 deg each 0.6 ns over the last span
    spans = [(1.5e-9 * n, code, tune, F0, 0.5, 0.5, lead)
             for n, (code, tune, lead) in enumerate(TRIM)]
    write(tmp_path / "trim.txt", stepped(spans, stop=9.1e-9, creep=0.1 / 0.6e-9))
    result = run("trim_post.py", tmp_path)
    assert result.returncode != 0
    assert "still moves" in result.stderr
    assert not figures(result)


def test_trim_missing_file(tmp_path):
    result = run("trim_post.py", tmp_path)
    assert result.returncode != 0
    assert not figures(result)
