import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase

F_BURST = 40e9
IDLE = (1.0e-9, 1.5e-9)
FINAL = 2e-9
QUADRATURE_DEG = 0.5
TAIL_TIMES = (("tail_ma_0p5", 0.5e-9), ("tail_ma_1p0", 1.0e-9), ("tail_ma_1p5", 1.5e-9))
TAIL_SPAN = 50e-12


def enable_edge(time, en):
    high = np.max(en)
    if high < 0.5:
        raise ValueError("en never rises")
    edges = phase.crossings(time, en - 0.5 * high, "rising")
    if edges.size != 1:
        raise ValueError(f"en crosses mid-rail {edges.size} times, expected once")
    return float(edges[0])


def phasor(time, signal, start, stop):
    # complex amplitude at F_BURST, least squares with an offset
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 20:
        raise ValueError("too few samples for the modal fit")
    t = time[keep]
    w = 2 * math.pi * F_BURST * t
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, signal[keep], rcond=None)
    return complex(a, -b)


def modes(time, vi, vq, edge):
    # i leading q by 90 deg makes a_q = -j a_i
    start = edge - 2 / F_BURST
    a_i = phasor(time, vi, start, edge)
    a_q = phasor(time, vq, start, edge)
    wanted = abs(a_i + 1j * a_q) / 2
    unwanted = abs(a_i - 1j * a_q) / 2
    return wanted, unwanted


def cycle_leads(time, vi, vq):
    stamps, leads = [], []
    for edge in phase.EDGES:
        marks = phase.crossings(time, vi, edge)
        later = phase.crossings(time, vq, edge)
        for start, stop in zip(marks[:-1], marks[1:]):
            k = np.searchsorted(later, start)
            if k < later.size and later[k] < stop:
                lead = 360.0 * (later[k] - start) / (stop - start)
                leads.append((lead + 180.0) % 360.0 - 180.0)
            else:
                leads.append(math.nan)
            stamps.append(stop)
    order = np.argsort(stamps)
    stamps, leads = np.array(stamps)[order], np.array(leads)[order]
    # a rising and a falling edge together cancel the offset during the ramp
    return stamps[1:], 0.5 * (leads[1:] + leads[:-1])


def quadrature_time(time, vi, vq, edge, final):
    stamps, leads = cycle_leads(time, vi, vq)
    keep = stamps > edge
    stamps, leads = stamps[keep], leads[keep]
    if stamps.size == 0:
        raise ValueError("no cycles after the enable edge")
    outside = ~(np.abs(leads - final) <= QUADRATURE_DEG)
    if outside[-1]:
        raise ValueError("phase not within the band at the end of the run")
    if not outside.any():
        return float(stamps[0] - edge)
    last = int(np.nonzero(outside)[0][-1])
    return float(stamps[last + 1] - edge)


def start_up(path):
    data = phase.read_wrdata(path)
    time, vi, vq = data["time"], data["vi"], data["vq"]
    edge = enable_edge(time, data["en"])
    end = time[-1]
    t90 = max(phase.settle_time(time, vi, edge, 0.9),
              phase.settle_time(time, vq, edge, 0.9))
    lead = phase.lead_deg(time, vi, vq, end - FINAL, end)
    return data, edge, t90, lead


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))

    data, edge, t90, lead = start_up(folder / "startup_burst.txt")
    time = data["time"]
    idle = (time >= IDLE[0]) & (time <= IDLE[1])
    if not idle.any():
        raise ValueError("no samples in the idle window")
    wanted, unwanted = modes(time, data["vi"], data["vq"], edge)
    settled = quadrature_time(time, data["vi"], data["vq"], edge, lead)

    phase.report("t90_ns", t90 * 1e9)
    phase.report("i_lead_deg", lead)
    phase.report("pretrim_error_deg", lead - 90.0)
    phase.report("quadrature_ns", settled * 1e9)
    phase.report("idle_mv", 1e3 * max(np.max(np.abs(data["vi"][idle])),
                                       np.max(np.abs(data["vq"][idle]))))
    phase.report("mode_wanted_mv", 1e3 * wanted)
    phase.report("mode_unwanted_mv", 1e3 * unwanted)
    for name, delay in TAIL_TIMES:
        span = (time >= edge + delay - TAIL_SPAN / 2) & (time <= edge + delay + TAIL_SPAN / 2)
        phase.report(name, 1e3 * np.mean(data["itail"][span]))

    _, _, t90_split, lead_split = start_up(folder / "startup_split.txt")
    phase.report("t90_split_ns", t90_split * 1e9)
    phase.report("i_lead_split_deg", lead_split)


if __name__ == "__main__":
    main()
