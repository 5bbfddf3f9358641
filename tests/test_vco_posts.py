import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP = 0.5e-12
F0 = 40e9


def run(script, folder=None, args=(), **extra):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(extra)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *args], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def write_pair(path, lead, stop=2.4e-9):
    time = np.arange(0.0, stop, STEP)
    i = 0.5 * np.sin(2 * np.pi * F0 * time)
    q = 0.5 * np.sin(2 * np.pi * F0 * time - np.radians(lead))
    rows = "\n".join(f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, i, q))
    path.write_text(" time vi vq\n" + rows + "\n")


# skew bench

@pytest.mark.parametrize("lead", [92.5, 86.0])
def test_skew_known_lead(tmp_path, lead):
    write_pair(tmp_path / "skew.txt", lead)
    result = run("skew_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures(result)["pretrim_error_deg"]) == pytest.approx(lead - 90.0, abs=1e-3)


def test_skew_garbled(tmp_path):
    (tmp_path / "skew.txt").write_text(" time vi vq\n0 1 2\n1e-12 x 3\n")
    result = run("skew_post.py", tmp_path)
    assert result.returncode != 0
    assert not figures(result)


# start-up from an equal split

def write_start(path, lead, edge=2e-9, stop=10e-9):
    time = np.arange(0.0, stop, STEP)
    envelope = np.clip((time - edge) / 0.5e-9, 0.0, 1.0)
    i = 0.5 * envelope * np.sin(2 * np.pi * F0 * time)
    q = 0.5 * envelope * np.sin(2 * np.pi * F0 * time - np.radians(lead))
    en = np.where(time > edge, 1.2, 0.0)
    zero = np.zeros_like(time)
    rows = "\n".join(f"{t:.9e} {a:.9e} {b:.9e} {e:.3e} {z:.1e} {z:.1e}"
                     for t, a, b, e, z in zip(time, i, q, en, zero))
    path.write_text(" time vi vq en itap_i itap_q\n" + rows + "\n")


@pytest.mark.parametrize("lead", [84.0, 97.0])
def test_split_known_lead(tmp_path, lead):
    write_start(tmp_path / "startup_split.txt", lead)
    result = run("startup_post.py", tmp_path, args=["split"])
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert float(values["i_lead_split_deg"]) == pytest.approx(lead, abs=1e-2)
    assert float(values["t90_split_ns"]) == pytest.approx(0.45, abs=0.05)


def test_split_missing_file(tmp_path):
    write_start(tmp_path / "startup_burst.txt", 90.0)
    result = run("startup_post.py", tmp_path, args=["split"])
    assert result.returncode != 0
    assert not figures(result)


def test_startup_unknown_argument(tmp_path):
    write_start(tmp_path / "startup_split.txt", 90.0)
    result = run("startup_post.py", tmp_path, args=["burst"])
    assert result.returncode != 0
    assert not figures(result)


# settings from signoff

@pytest.mark.parametrize("script", ["trim_post.py", "skew_post.py", "startup_post.py",
                                    "swing_post.py", "tune_post.py", "noise_post.py"])
def test_needs_run_folder(script):
    result = run(script)
    assert result.returncode != 0
    assert not figures(result)


def test_noise_needs_temperature(tmp_path):
    result = run("noise_post.py", tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr
    assert not figures(result)
