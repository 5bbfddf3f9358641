import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import detector, waveform  # noqa: E402
from model.phase import amplitude, lead_deg, read_wrdata, report  # noqa: E402

FREQUENCY = 40e9
# settled windows before and after the 5.5 ns lag step, each a little over 20 cycles
BEFORE = (4.94e-9, 5.5e-9)
AFTER = (7.43e-9, 7.99e-9)
STEP = 5.51e-9
SETTLE = 1.5e-9

wave = read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "detector.txt")
time = wave["time"]

lead_a = lead_deg(time, wave["vi"], wave["vq"], *BEFORE)
lead_b = lead_deg(time, wave["vi"], wave["vq"], *AFTER)

# gain at the comparator input, and the detector's own gain and offset before the store
cmp_a, cmp_b = (waveform.mean(time, wave["vcmp"], *window) for window in (BEFORE, AFTER))
det_a, det_b = (waveform.mean(time, wave["vdet"], *window) for window in (BEFORE, AFTER))
gain, _ = detector.transfer(lead_a, cmp_a, lead_b, cmp_b)
det_gain, det_offset = detector.transfer(lead_a, det_a, lead_b, det_b)

# settling of the 4 deg step at the comparator input
residual = detector.step_residual(time, wave["vcmp"], cmp_a, cmp_b, STEP + SETTLE)

# headroom under drive, before the step
margins = {name: wave[name] for name in wave if name.startswith("m_")}
margin, worst, peak = detector.headroom(time, margins, *BEFORE)

ripple = detector.ripple(time, wave["vcmp"], *AFTER)
common = waveform.mean(time, wave["vcm"], *BEFORE)
drive = amplitude(time, wave["vi"], *BEFORE)
cin = detector.input_capacitance(time, wave["vi"], wave["iin"], FREQUENCY, *BEFORE)

report("gain_mv_per_deg", gain * 1e3)
report("det_gain_mv_per_deg", det_gain * 1e3)
report("transfer", gain / det_gain)
report("offset_deg", det_offset)
report("settle_pct", residual * 100)
report("settle_deg", residual * (lead_b - lead_a))
report("margin_mv", margin * 1e3)
report("margin_peak_mv", peak * 1e3)
print(f"least margin in {worst[2:]}")
report("ripple_mv", ripple * 1e3)
report("out_cm_v", common)
report("drive_mv", drive * 1e3)
report("lead88_deg", lead_a)
report("lead92_deg", lead_b)
report("cin_ff", cin * 1e15)
