import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text)}


def run_logic(root, folder):
    result = subprocess.run([sys.executable, str(root / "benches" / "logic.py")],
                            cwd=root, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_logic_bench(tmp_path):
    found = run_logic(ROOT, tmp_path)
    assert found == {"failures": 0, "unknown_outputs": 0}


def test_inverted_comparator_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches", "tests/faults"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/cmp_inverted.patch"],
                   cwd=copy, check=True)
    found = run_logic(copy, tmp_path / "run")
    assert found["failures"] > 0


def test_cosim_balance_point(tmp_path):
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    deck = (ROOT / "tests" / "cases" / "cal_cosim.sp").read_text()
    (tmp_path / "cal_cosim.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", "cal_cosim.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)

    # balance at 19.3 LSB: the search ends on 19, and the half cell on the
    # lead side puts the trim at 19.5
    assert found["code"] == 19
    assert abs(found["position"] - 19.5) < 1e-6
    assert 27.5 < found["cal_time_ns"] < 28.5
    assert abs(found["trial_ns"] - found["cal_time_ns"]) < 0.05
