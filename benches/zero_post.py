import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import detector, waveform  # noqa: E402
from model.phase import lead_deg, read_wrdata, report  # noqa: E402

# ahead of the comparator's first sample (6.2 ns) and of its next one (10.2 ns); the lead is read
# over the 22 cycles before each
SAMPLE_A = (5.9e-9, 6.15e-9)
SAMPLE_B = (9.9e-9, 10.15e-9)
LEAD_A = (5.6e-9, 6.15e-9)
LEAD_B = (9.6e-9, 10.15e-9)

wave = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "zero.txt")
time = wave["time"]
lead = (lead_deg(time, wave["vi"], wave["vq"], *LEAD_A),
        lead_deg(time, wave["vi"], wave["vq"], *LEAD_B))
residual, gain = detector.zero_residual(time, wave["vcmp"], lead, SAMPLE_A, SAMPLE_B)
latch = detector.followed_swing(time, wave["vcmp"], wave["vlatch"], SAMPLE_A, SAMPLE_B)

# power of the detector, store and comparator over one whole comparator cycle
power = waveform.time_average(time, wave["isup"], 6.2e-9, 10.2e-9) * float(os.environ["SIGNOFF_VDD"])

report("zero_residual_deg", residual)
report("zero_raw_deg", residual + lead[0] - 90.0)
report("zero_gain_mv_per_deg", gain * 1e3)
report("zero_lead_deg", lead[0])
report("latch_mv", latch * 1e3)
report("power_mw", power * 1e3)
