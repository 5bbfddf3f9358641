#!/usr/bin/env python3
"""Self-checking testbench and reset test of foyra_cal under Icarus.

Prints failures and unknown_outputs. Exits non-zero when a testbench cannot
be built or run, or prints anything that is not understood.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ["rtl/foyra_cal.sv"]
BENCHES = {
    "tb_foyra_cal": ("checks", "failures"),
    "tb_reset": ("samples", "unknown_outputs", "failures"),
}
SUMMARY = re.compile(r"(\w+) = (\d+)")
DETAIL = re.compile(r"(FAIL|UNKNOWN) .+")


class BenchError(Exception):
    pass


def run(command, where):
    try:
        result = subprocess.run(command, cwd=where, capture_output=True,
                                text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with "
                         f"{result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    sources = [str(ROOT / "rtl" / f"{bench}.sv")] + [str(ROOT / path)
                                                      for path in DESIGN]
    run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(image)]
        + sources, folder)
    output = run(["vvp", "-n", str(image)], folder)

    figures = {}
    for line in output.splitlines():
        if DETAIL.fullmatch(line):
            print(f"{bench}: {line}", file=sys.stderr)
            continue
        match = SUMMARY.fullmatch(line)
        if not match or match[1] not in BENCHES[bench] or match[1] in figures:
            raise BenchError(f"{bench}: unexpected line {line!r}")
        figures[match[1]] = int(match[2])
    missing = [name for name in BENCHES[bench] if name not in figures]
    if missing:
        raise BenchError(f"{bench}: no {', '.join(missing)} in its output")
    if figures[BENCHES[bench][0]] == 0:
        raise BenchError(f"{bench}: checked nothing")
    return figures


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} not found", file=sys.stderr)
            return 1
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench = simulate("tb_foyra_cal", folder)
        reset = simulate("tb_reset", folder)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    print(f"{bench['checks']} checks, {reset['samples']} reset samples",
          file=sys.stderr)
    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
