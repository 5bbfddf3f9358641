"""Plots a calibrate run: I-Q phase error per cycle, trim code and filter output against time.

Usage: python3 doc/plot_calibration.py RUN_FOLDER OUTPUT.png
RUN_FOLDER holds calibrate.txt, as a signoff run of the calibrate bench leaves it.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import calibration, phase, startup  # noqa: E402

BITS = ("c4", "c3", "c2", "c1", "c0")


def main(folder, output):
    data = phase.read_wrdata(pathlib.Path(folder) / "calibrate.txt")
    time = data["time"]
    half = 0.5 * np.max(data["en"])
    start = startup.enable_edge(time, data["en"])
    stamps, leads = startup.cycle_leads(time, data["vi"], data["vq"])
    keep = stamps > start + 1e-9
    codes = [calibration.code_at(time, [data[bit] for bit in BITS], when, half) for when in time[::200]]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6), dpi=90)
    axes[0].plot((stamps[keep] - start) * 1e9, leads[keep] - 90.0, linewidth=0.8)
    axes[0].axhline(1.5, color="grey", linestyle="--", linewidth=0.6)
    axes[0].axhline(-1.5, color="grey", linestyle="--", linewidth=0.6)
    axes[0].set_ylabel("lead of I - 90 (deg)")
    axes[1].step((time[::200] - start) * 1e9, codes, where="post", linewidth=0.8)
    axes[1].set_ylabel("trim code")
    axes[2].plot((time - start) * 1e9, data["vf"] * 1e3, linewidth=0.6)
    axes[2].set_ylabel("filter (mV)")
    axes[2].set_xlabel("time after en (ns)")
    for axis in axes:
        axis.grid(linewidth=0.3)
    figure.suptitle("Calibration at power-up (made by doc/plot_calibration.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
