import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from model.phase import amplitude, lead_deg, read_wrdata, report

FREQUENCY = 40e9
START, STOP = 3.5e-9, 5e-9

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
runs = {lag: read_wrdata(folder / f"detector{lag}.txt") for lag in (88, 92)}


def window(wave):
    return (wave["time"] >= START) & (wave["time"] <= STOP)


lead = {lag: lead_deg(wave["time"], wave["vi"], wave["vq"], START, STOP) for lag, wave in runs.items()}
out = {lag: float(np.mean(wave["vout"][window(wave)])) for lag, wave in runs.items()}
gain = (out[92] - out[88]) / (lead[92] - lead[88])

# 80 GHz ripple at the comparator input, after removing any residual drift
wave = runs[92]
time, inside = wave["time"], window(wave)
fit = np.polyfit(time[inside], wave["vout"][inside], 1)
ripple = 2 * amplitude(time, wave["vout"] - np.polyval(fit, time), START, STOP)

# settling: output mean over the two halves of the window
half = 0.5 * (START + STOP)
drift = np.mean(wave["vout"][(time >= half) & inside]) - np.mean(wave["vout"][(time < half) & inside])

# input capacitance per side, from the fundamental of the probe current on the i inputs
wave = runs[88]
time = wave["time"]
drive = amplitude(time, wave["vi"], START, STOP)
current = amplitude(time, wave["iin"], START, STOP)
angle = lead_deg(time, wave["iin"], wave["vi"], START, STOP)
cin = current * math.sin(math.radians(angle)) / (2 * math.pi * FREQUENCY * drive / 2)

# offset at exact quadrature, read from the line through the two runs
middle = 0.5 * (out[88] + out[92]) - gain * (0.5 * (lead[88] + lead[92]) - 90)

report("gain_mv_per_deg", gain * 1e3)
report("ripple_mv", ripple * 1e3)
report("out_cm_v", np.mean(runs[92]["vcm"][window(runs[92])]))
report("offset_deg", middle / gain)
report("drift_mv", drift * 1e3)
report("drive_mv", drive * 1e3)
report("lead88_deg", lead[88])
report("lead92_deg", lead[92])
report("cin_ff", cin * 1e15)
