import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import phase  # noqa: E402

BITS = ("c4", "c3", "c2", "c1", "c0")
SETTLED = (32.5e-9, 37.5e-9)
TRIAL_WINDOW = 1.5e-9
IREF = 100e-6


def edges(time, signal, level, edge):
    return phase.crossings(time, signal - level, edge)


def code_at(data, when, level):
    index = int(np.searchsorted(data["time"], when))
    return sum(int(data[bit][index] > level) << (4 - n) for n, bit in enumerate(BITS))


def main():
    data = phase.read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "calibrate.txt")
    time = data["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = vdd / 2

    enable = edges(time, data["en"], half, "rising")
    if enable.size != 1:
        raise ValueError(f"en rose {enable.size} times")
    start = enable[0]

    # final code is at the dac when trial falls
    trial_falls = edges(time, data["ctrial"], half, "falling")
    trial_falls = trial_falls[trial_falls > start]
    if trial_falls.size != 1:
        raise ValueError(f"trial fell {trial_falls.size} times after en")
    final_time = max([trial_falls[0]] + [t for bit in BITS for t in
                      np.concatenate([edges(time, data[bit], half, e) for e in phase.EDGES]) if t > start])
    phase.report("cal_time_ns", (final_time - start) * 1e9)
    final_code = code_at(data, time[-1], half)
    phase.report("final_code", final_code)

    window = (start + SETTLED[0], start + SETTLED[1])
    lead = phase.lead_deg(time, data["vi"], data["vq"], *window)
    phase.report("i_lead_deg", lead)
    phase.report("residual_error_deg", abs(lead - 90.0))
    phase.report("f_ghz", phase.frequency(time, data["vi"], *window) / 1e9)
    phase.report("swing_mv", 1e3 * min(phase.amplitude(time, data[name], *window) for name in ("vi", "vq")))

    inside = (time >= window[0]) & (time <= window[1])
    supply = np.trapezoid(data["isup"][inside], time[inside]) / (window[1] - window[0])
    reference = IREF * float(np.mean(data["iref"][inside]))
    phase.report("power_mw", (supply * vdd + reference) * 1e3)

    # each comparison, at a falling clock edge during the search
    falls = edges(time, data["clk"], half, "falling")
    compares = falls[(falls > start) & (falls < trial_falls[0])]
    for step, when in enumerate(compares):
        index = int(np.searchsorted(time, when))
        phase.report(f"step{step}_code", code_at(data, when, half))
        phase.report(f"step{step}_filter_mv", 1e3 * data["vf"][index])
        try:
            trial_lead = phase.lead_deg(time, data["vi"], data["vq"], when - TRIAL_WINDOW, when)
        except ValueError:
            continue
        phase.report(f"step{step}_error_deg", trial_lead - 90.0)


if __name__ == "__main__":
    main()
