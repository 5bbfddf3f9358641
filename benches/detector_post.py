import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from model.phase import amplitude, lead_deg, read_wrdata, report

FREQUENCY = 40e9
START, STOP = 3.5e-9, 5e-9

wave = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "detector.txt")
time = wave["time"]
window = (time >= START) & (time <= STOP)

lead88 = lead_deg(time, wave["i88"], wave["q88"], START, STOP)
lead92 = lead_deg(time, wave["i92"], wave["q92"], START, STOP)
out88 = np.mean(wave["d88"][window])
out92 = np.mean(wave["d92"][window])
gain = (out92 - out88) / (lead92 - lead88)

# ripple: 80 GHz part of the filtered output, after removing any residual drift
fit = np.polyfit(time[window], wave["d92"][window], 1)
ripple = wave["d92"] - np.polyval(fit, time)
ripple_pp = 2 * amplitude(time, ripple, START, STOP)

# settling: the output mean over the two halves of the window
half = 0.5 * (START + STOP)
first = np.mean(wave["d92"][(time >= START) & (time < half)])
second = np.mean(wave["d92"][(time >= half) & (time <= STOP)])

# input capacitance per side, from the fundamental of the probe current
drive = amplitude(time, wave["i88"], START, STOP)
current = amplitude(time, wave["iin"], START, STOP)
# the probe current flows into the qed, so it leads the input voltage by up to 90 deg
angle = lead_deg(time, wave["iin"], wave["i88"], START, STOP)
# half the differential input voltage drives each side
cin = current * math.sin(math.radians(angle)) / (2 * math.pi * FREQUENCY * drive / 2)

report("gain_mv_per_deg", gain * 1e3)
report("ripple_mv", ripple_pp * 1e3)
report("out_cm_v", np.mean(wave["c92"][window]))
report("offset_deg", 0.5 * (out88 + out92) / gain - (0.5 * (lead88 + lead92) - 90))
report("drift_mv", (second - first) * 1e3)
report("drive_mv", drive * 1e3)
report("lead88_deg", lead88)
report("lead92_deg", lead92)
report("cin_ff", cin * 1e15)
