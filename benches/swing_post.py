import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase

WINDOW = (3.3e-9, 4.3e-9)
EN_EDGE = 0.525e-9
FILES = ("swing_0_0.txt", "swing_0_1p2.txt", "swing_31_0.txt", "swing_31_1p2.txt")


def amplitudes(path):
    data = phase.read_wrdata(path)
    time = data["time"]
    result = []
    for name in ("vi", "vq"):
        settle = phase.settle_time(time, data[name], EN_EDGE, 0.99) + EN_EDGE
        if settle > WINDOW[0]:
            raise ValueError(f"{path}: {name} still settling at {settle * 1e9:.2f} ns")
        result.append(phase.amplitude(time, data[name], *WINDOW))
    return result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    values = [value for file in FILES for value in amplitudes(folder / file)]
    phase.report("swing_mv", 1e3 * min(values))
    phase.report("swing_max_mv", 1e3 * max(values))


if __name__ == "__main__":
    main()
