import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase  # noqa: E402

WINDOW = 0.5e-9
BAND = 0.01
FIGURES = {"f_low_ghz": 0.0, "f_mid_ghz": 0.6, "f_high_ghz": 1.2}
FILE = "tune.txt"


def frequency(data, start, stop):
    # the window must follow the settling, or the count includes the ramp
    time, vi = data["time"], data["vi"]
    return phase.frequency(time, vi, *phase.settled_window(time, vi, start, stop, WINDOW, BAND))


def main(arguments):
    # name=file pairs on the command line replace the tune bench's own file
    pairs = [argument.split("=", 1) for argument in arguments]
    pairs = pairs or [(name, FILE) for name in FIGURES]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    values = []
    for name, file in pairs:
        if name not in FIGURES:
            raise ValueError(f"unknown figure {name}")
        data = phase.read_wrdata(folder / file)
        held = phase.held_spans(data["time"], data["en"], data["tune"])
        level = (FIGURES[name],)
        if level not in held:
            raise ValueError(f"{file}: vtune {level[0]} V is never held with en high")
        values.append((name, frequency(data, *held[level]) / 1e9))
    for name, value in values:
        phase.report(name, value)


if __name__ == "__main__":
    main(sys.argv[1:])
