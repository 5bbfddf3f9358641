import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase  # noqa: E402

WINDOW = 0.6e-9
TOLERANCE = 0.05


def main():
    data = phase.read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "skew.txt")
    lead, drift = phase.settled_lead(data["time"], data["vi"], data["vq"], WINDOW, TOLERANCE)
    phase.report("pretrim_error_deg", lead - 90.0)
    phase.report("lead_drift_deg", drift)


if __name__ == "__main__":
    main()
