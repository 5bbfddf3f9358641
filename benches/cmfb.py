"""Common-mode loop of the detector's load: loop gain and start-up.

The loop is opened on a copy of the qed schematic that signoff supplies, in
which only the error amplifier's two sense gates move to new ports; the load
nodes get the gates' capacitance back from the operating point.
"""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from model import loop, waveform  # noqa: E402
from model.phase import read_wrdata, report  # noqa: E402

SENSE = {"sp": "spx", "sn": "snx"}
RAMP = 1e-9
BAND = 5e-3


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends[^\n]*$", text, re.S | re.M | re.I)
    if not match:
        raise ValueError(f"no subckt {name} in the netlist")
    return match.group(0)


def open_copy(text):
    """qed with its error amplifier's sense gates on ports spx and snx, and
    sp and sn brought out."""
    body = subckt(text, "qed")
    lines = body.splitlines()
    header = lines[0].split()
    if header[1] != "qed":
        raise ValueError("unexpected qed header")
    moved = set()
    for k, line in enumerate(lines[1:], start=1):
        fields = line.split()
        # the sense devices are the nmos whose drain is ad and whose gate is sp or sn
        if len(fields) > 5 and fields[1] == "ad" and fields[2] in SENSE and "sg13_lv_nmos" in fields:
            moved.add(fields[2])
            fields[2] = SENSE[fields[2]]
            lines[k] = " ".join(fields)
    if moved != set(SENSE):
        raise ValueError(f"found sense gates {sorted(moved)}, expected sp and sn")
    lines[0] = " ".join([".subckt", "qed_open"] + header[2:] + ["sp", "sn", "spx", "snx"])
    lines[-1] = ".ends qed_open"
    return "\n".join(lines)


def run(deck, folder):
    path = folder / deck[0]
    path.write_text(deck[1])
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / (path.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation interrupted" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed on {path.name}, see {path.stem}.log")


def spiceinit(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise ValueError(f"no osdi models in {kit}")
    lines = ["set ng_nomodcheck", "set num_threads=1"] + [f"osdi {m}" for m in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


COMMON = """* supply, master line, tanks still at vdd, zero low
vdd vdd 0 {supply}
iref vdd vb {iref}
xmaster vb vb 0 0 sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xcvb vb 0 cap_cmim w=14u l=14u
rip vdd ip 50
rin vdd in 50
rqp vdd qp 50
rqn vdd qn 50
vzero zero 0 0
xs vdd 0 dp dn cp cn zero vb offset_store
"""

OPEN = """Foyra common-mode loop, broken at the sense gates
.include {header}
.include {netlist}
{copy}
{common}
xd vdd 0 ip in qp qn dp dn vb zero sp sn spx snx qed_open
* the loop is closed at dc and driven at ac
lbp sp spx 10
lbn sn snx 10
cbp inj spx 10
cbn inj snx 10
vinj inj 0 dc 0 ac 1
* the sense gates' own load, set from the operating point below
cgp sp 0 1f
cgn sn 0 1f
.control
set wr_singlescale
set wr_vecnames
op
let cg = @n.xd.xma1.nsg13_lv_nmos[cgg]
alter cgp = cg
alter cgn = cg
print cg
ac dec 40 1e5 1e11
let ret = (v(sp) + v(sn)) / 2
let inj = (v(spx) + v(snx)) / 2
let tre = real(-ret / inj)
let tim = imag(-ret / inj)
wrdata cmfb_loop.txt tre tim
.endc
.end
"""

START = """Foyra common-mode loop, start-up from zero bias current
.include {header}
.include {netlist}
{common}
xd vdd 0 ip in qp qn dp dn vb zero qed
.control
set wr_singlescale
set wr_vecnames
save v(xd.sp) v(xd.sn) v(xd.ref)
tran 2p 40n 0 5p uic
let vcm = (v(xd.sp) + v(xd.sn)) / 2
let err = vcm - v(xd.ref)
wrdata cmfb_start.txt vcm err
.endc
.end
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = pathlib.Path(netlist).read_text()
    spiceinit(folder)

    common = COMMON.format(supply="{vdd}", iref="100u")
    run(("cmfb_open.sp", OPEN.format(header=header, netlist=netlist, copy=open_copy(text),
                                     common=common)), folder)
    freq, gain = loop.read_ac(folder / "cmfb_loop.txt", "tre", "tim")
    margin, unity = loop.phase_margin(freq, gain)

    # supply and reference current rise together from zero, every node starting at 0 V
    supply = f"pwl(0 0 {RAMP:.4g} {{vdd}})"
    current = f"pwl(0 0 {RAMP:.4g} 100u)"
    run(("cmfb_start.sp", START.format(header=header, netlist=netlist,
                                       common=COMMON.format(supply=supply, iref=current))), folder)
    start = read_wrdata(folder / "cmfb_start.txt")
    final = waveform.mean(start["time"], start["err"], 36e-9, 40e-9)
    settle = loop.settling_time(start["time"], start["err"], final, BAND, start["time"][0])

    report("phase_margin_deg", margin)
    report("unity_mhz", unity / 1e6)
    report("dc_loop_gain_db", 20 * np.log10(abs(gain[0])))
    report("startup_ns", settle * 1e9)
    report("cm_error_mv", final * 1e3)


if __name__ == "__main__":
    main()
