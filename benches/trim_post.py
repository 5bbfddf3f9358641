import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase  # noqa: E402

TUNES = ("0", "0.6", "1.2")
WINDOW = 0.6e-9
TOLERANCE = 0.05


def lead(path):
    data = phase.read_wrdata(path)
    value, _ = phase.settled_lead(data["time"], data["vi"], data["vq"], WINDOW, TOLERANCE)
    return value


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    low = [lead(folder / f"trim_0_{tune}.txt") for tune in TUNES]
    high = [lead(folder / f"trim_31_{tune}.txt") for tune in TUNES]
    span, step = phase.trim_span(low, high)
    phase.report("trim_span_deg", span)
    phase.report("lsb_deg", step)
    phase.report("lead_min_deg", min(low))
    phase.report("lead_max_deg", max(high))


if __name__ == "__main__":
    main()
