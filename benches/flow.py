"""foyra_cal through the kit's OpenROAD flow, with the flow's own figures.

Runs flow/run.sh first, unless --read is given.
"""

import argparse
import json
import math
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
STEM = "ihp-sg13g2/foyra_cal/base"
LOGS = WORK / "logs" / STEM
REPORTS = WORK / "reports" / STEM
RESULTS = WORK / "results" / STEM


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def metric(path, key):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from None
    if key not in data:
        raise FlowError(f"{path.name} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path.name}: {key} = {value!r} is not a finite number")
    return value


def count(path, key):
    value = metric(path, key)
    if value != int(value) or value < 0:
        raise FlowError(f"{path.name}: {key} = {value} is not a count")
    return int(value)


def check_setting():
    # the figures mean nothing unless the final timing saw both corners and the derate
    log = read_text(LOGS / "6_report.log")
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} \S+", log, re.M):
            raise FlowError(f"final report did not load the {corner} corner")
    if not re.search(r"RCX-0442\] 100% of \d+ wires extracted", log):
        raise FlowError("final report did not extract the routed wires")
    read_text(RESULTS / "6_final.spef")

    sdc = read_text(RESULTS / "6_1_fill.sdc")
    for word, value in (("early", 0.95), ("late", 1.05)):
        found = re.findall(rf"^set_timing_derate\b.*-{word} ([0-9.]+)", sdc, re.M)
        if not found or any(abs(float(text) - value) > 1e-6 for text in found):
            raise FlowError(f"final constraints lack the {word} derate of {value}")


def route_violations():
    drc = count(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type", read_text(REPORTS / "5_route_drc.rpt"), re.M))
    if listed != drc:
        raise FlowError(f"router reports {drc} violations but lists {listed}")

    read_text(REPORTS / "drt_antennas.log")
    antenna = count(LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets")
    return drc, antenna


def klayout_violations():
    path = REPORTS / "6_drc.lyrdb"
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise FlowError(f"missing {path.relative_to(ROOT)}") from None
    except ElementTree.ParseError as error:
        raise FlowError(f"{path.name} is not readable: {error}") from None

    descriptions = {}
    for category in tree.getroot().iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = category.findtext("description") or ""
    if not descriptions:
        raise FlowError(f"{path.name} lists no rules")

    local = {}
    density = {}
    items = tree.getroot().find("items")
    if items is None:
        raise FlowError(f"{path.name} has no item list")
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"{path.name}: item under unknown rule {name!r}")
        # Global density and coverage rules are judged on the filled chip, not on a 140 um block.
        text = descriptions[name].lower()
        target = density if ("density" in text or "coverage ratio" in text) else local
        target[name] = target.get(name, 0) + 1

    stated = re.search(r"^Number of DRC errors: (\d+)\s*$", read_text(LOGS / "6_drc.log"), re.M)
    if not stated:
        raise FlowError("6_drc.log states no error count")
    total = sum(local.values()) + sum(density.values())
    if int(stated.group(1)) != total:
        raise FlowError(f"KLayout states {stated.group(1)} errors but the report holds {total}")
    return local, density


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", action="store_true", help="read build/flow without running the flow")
    arguments = parser.parse_args()

    if not arguments.read:
        run = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
        if run.returncode != 0:
            print(f"flow failed with exit code {run.returncode}", file=sys.stderr)
            return 1

    try:
        check_setting()
        drc, antenna = route_violations()
        local, density = klayout_violations()
        setup = metric(LOGS / "6_report.json", "finish__timing__setup__ws")
        hold = metric(LOGS / "6_report.json", "finish__timing__hold__ws")
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"detailed routing: {drc} violations, antenna: {antenna} nets")
    print("KLayout DRC: " + (", ".join(f"{name} {n}" for name, n in sorted(local.items())) or "clean"))
    if density:
        print("KLayout chip-level density rules, left to the top level: "
              + ", ".join(sorted(density)))
    print(f"violations = {drc + antenna + sum(local.values())}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
