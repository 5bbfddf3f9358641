import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase

WINDOW = (3.3e-9, 4.3e-9)
EN_EDGE = 0.525e-9
RUNS = (("f_low_ghz", "tune_0.txt"), ("f_mid_ghz", "tune_0p6.txt"),
        ("f_high_ghz", "tune_1p2.txt"))


def measure(path):
    data = phase.read_wrdata(path)
    time, vi = data["time"], data["vi"]

    # the window must follow the start-up, or the count includes the ramp
    settle = phase.settle_time(time, vi, EN_EDGE, 0.99) + EN_EDGE
    if settle > WINDOW[0]:
        raise ValueError(f"{path}: amplitude still settling at {settle * 1e9:.2f} ns")
    return phase.frequency(time, vi, *WINDOW)


def main(arguments):
    # name=file pairs on the command line replace the tune bench's three runs
    runs = [argument.split("=", 1) for argument in arguments] or RUNS
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name, file in runs:
        phase.report(name, measure(folder / file) / 1e9)


if __name__ == "__main__":
    main(sys.argv[1:])
