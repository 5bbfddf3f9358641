import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase  # noqa: E402

WINDOW = 0.5e-9
BAND = 0.01
POINTS = ((0, 0.0), (0, 1.2), (31, 0.0), (31, 1.2))


def amplitudes(data, start, stop):
    time = data["time"]
    return [phase.amplitude(time, data[name],
                            *phase.settled_window(time, data[name], start, stop, WINDOW, BAND))
            for name in ("vi", "vq")]


def main():
    data = phase.read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "swing.txt")
    held = phase.held_spans(data["time"], data["en"], data["code"], data["tune"])
    values = []
    for point in POINTS:
        if point not in held:
            raise ValueError(f"code {point[0]} at vtune {point[1]} V is never held with en high")
        values += amplitudes(data, *held[point])
    phase.report("swing_mv", 1e3 * min(values))
    phase.report("swing_max_mv", 1e3 * max(values))


if __name__ == "__main__":
    main()
