import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import detector, waveform  # noqa: E402
from model.phase import amplitude, lead_deg, read_wrdata, report  # noqa: E402

FREQUENCY = 40e9
START, STOP = 3.5e-9, 5e-9

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
runs = {lag: read_wrdata(folder / f"detector{lag}.txt") for lag in (88, 92)}

lead = {lag: lead_deg(wave["time"], wave["vi"], wave["vq"], START, STOP) for lag, wave in runs.items()}
out = {lag: waveform.mean(wave["time"], wave["vout"], START, STOP) for lag, wave in runs.items()}
gain, offset = detector.transfer(lead[88], out[88], lead[92], out[92])

# ripple, drift and common mode at the comparator input
late = runs[92]
ripple = detector.ripple(late["time"], late["vout"], START, STOP)
drift = detector.drift(late["time"], late["vout"], START, STOP)
common = waveform.mean(late["time"], late["vcm"], START, STOP)

# load on the i inputs
early = runs[88]
drive = amplitude(early["time"], early["vi"], START, STOP)
cin = detector.input_capacitance(early["time"], early["vi"], early["iin"], FREQUENCY, START, STOP)

report("gain_mv_per_deg", gain * 1e3)
report("ripple_mv", ripple * 1e3)
report("out_cm_v", common)
report("offset_deg", offset)
report("drift_mv", drift * 1e3)
report("drive_mv", drive * 1e3)
report("lead88_deg", lead[88])
report("lead92_deg", lead[92])
report("cin_ff", cin * 1e15)
