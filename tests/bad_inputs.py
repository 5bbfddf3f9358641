import math

# time and signal pairs that every waveform measurement must refuse
BAD_SERIES = {
    "missing": (None, None),
    "text": (["a", "b", "c", "d"], ["e", "f", "g", "h"]),
    "short": ([0.0, 1e-12, 2e-12], [0.1, -0.1, 0.1]),
    "nan": ([0.0, 1e-12, 2e-12, 3e-12], [0.1, math.nan, 0.1, -0.1]),
    "unequal": ([0.0, 1e-12, 2e-12, 3e-12], [0.1, -0.1, 0.1]),
}
