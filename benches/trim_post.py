import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase  # noqa: E402

TUNES = (0.0, 0.6, 1.2)
WINDOW = 0.6e-9
TOLERANCE = 0.05


def lead(data, held, point):
    if point not in held:
        raise ValueError(f"code {point[0]} at vtune {point[1]} V is never held with en high")
    start, stop = held[point]
    keep = (data["time"] >= start) & (data["time"] <= stop)
    value, _ = phase.settled_lead(data["time"][keep], data["vi"][keep], data["vq"][keep],
                                  WINDOW, TOLERANCE)
    return value


def main():
    data = phase.read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "trim.txt")
    held = phase.held_spans(data["time"], data["en"], data["code"], data["tune"])
    low = [lead(data, held, (0, tune)) for tune in TUNES]
    high = [lead(data, held, (31, tune)) for tune in TUNES]
    span, step = phase.trim_span(low, high)
    phase.report("trim_span_deg", span)
    phase.report("lsb_deg", step)
    phase.report("lead_min_deg", min(low))
    phase.report("lead_max_deg", max(high))


if __name__ == "__main__":
    main()
