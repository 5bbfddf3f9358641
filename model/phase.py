"""Phase, frequency and amplitude of simulated waveforms.

Zero crossings are found on a cubic through the four samples around each
sign change, so that a 0.5 ps step resolves a 40 GHz phase to well under
0.01 deg. Every function raises ValueError on input it cannot measure.
"""

import math
import pathlib

import numpy as np

MIN_LEAD_CYCLES = 20
MIN_CYCLES = 2
FINAL_CYCLES = 20
MIN_SAMPLES = 4
EDGES = ("rising", "falling")


def read_wrdata(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not time "
                         "(write with wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                             f"expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
    if len(rows) < MIN_SAMPLES:
        raise ValueError(f"{path}: {len(rows)} rows, need {MIN_SAMPLES}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    data = {name: table[:, column] for column, name in enumerate(names)}
    _check_time(data["time"])
    return data


def _check_time(time):
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")


def _series(time, *signals):
    arrays = []
    for values in (time,) + signals:
        if values is None:
            raise ValueError("missing input")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"non-numeric input: {error}") from error
        if array.ndim != 1:
            raise ValueError(f"expected a 1-D array, got shape {array.shape}")
        if array.size < MIN_SAMPLES:
            raise ValueError(f"{array.size} samples, need {MIN_SAMPLES}")
        if not np.all(np.isfinite(array)):
            raise ValueError("non-finite sample")
        arrays.append(array)
    if any(array.size != arrays[0].size for array in arrays):
        raise ValueError("time and signal differ in length")
    _check_time(arrays[0])
    return arrays


def _window(time, start, stop):
    try:
        start, stop = float(start), float(stop)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bad window: {error}") from error
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"bad window {start} to {stop}")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start} to {stop} lies outside the data "
                         f"({time[0]} to {time[-1]})")
    return start, stop


def _lagrange(nodes, values, x):
    total = np.zeros_like(x)
    for j in range(4):
        term = values[:, j].copy()
        for m in range(4):
            if m != j:
                term = term * (x - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
        total = total + term
    return total


def _crossings(time, signal, edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    before, after = signal[:-1], signal[1:]
    if edge == "rising":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    if index.size == 0:
        return np.empty(0)

    # linear estimate, kept at the ends of the record
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    result = t0 + (t1 - t0) * s0 / (s0 - s1)

    inner = (index >= 1) & (index + 2 < signal.size)
    k = index[inner]
    if k.size:
        offsets = np.arange(-1, 3)
        origin = time[k][:, None]
        nodes = time[k[:, None] + offsets] - origin
        values = signal[k[:, None] + offsets]
        if edge == "falling":
            values = -values
        low = np.zeros(k.size)
        high = nodes[:, 2].copy()
        # bisection keeps the root inside the straddling interval
        for _ in range(48):
            middle = 0.5 * (low + high)
            positive = _lagrange(nodes, values, middle) >= 0
            high = np.where(positive, middle, high)
            low = np.where(positive, low, middle)
        result[inner] = origin[:, 0] + 0.5 * (low + high)
    return result


def crossings(time, signal, edge="rising"):
    time, signal = _series(time, signal)
    return _crossings(time, signal, edge)


def _inside(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def frequency(time, signal, start, stop):
    time, signal = _series(time, signal)
    start, stop = _window(time, start, stop)
    rising = _inside(_crossings(time, signal, "rising"), start, stop)
    if rising.size < MIN_CYCLES + 1:
        raise ValueError(f"{max(rising.size - 1, 0)} whole cycles in the "
                         f"window, need {MIN_CYCLES}")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def wrap(degrees):
    # rounding noise near -180 deg is taken as +180 deg, the end of the range
    wrapped = np.mod(degrees + 180.0, 360.0) - 180.0
    return np.where(wrapped <= -180.0 + 1e-9, wrapped + 360.0, wrapped)


def _edge_leads(time, i, q, start, stop, edge):
    marks = _inside(_crossings(time, i, edge), start, stop)
    if marks.size < MIN_LEAD_CYCLES + 1:
        raise ValueError(f"{max(marks.size - 1, 0)} whole cycles of i in the "
                         f"window, need {MIN_LEAD_CYCLES}")
    q_marks = _crossings(time, q, edge)
    counted = np.count_nonzero((q_marks >= marks[0]) & (q_marks < marks[-1]))
    if abs(counted - (marks.size - 1)) > 1:
        raise ValueError(f"q crosses {counted} times in {marks.size - 1} "
                         "cycles of i")

    # nearest crossing of q to each crossing of i, on either side
    starts = marks[:-1]
    after = np.searchsorted(q_marks, starts)
    before = np.clip(after - 1, 0, q_marks.size - 1)
    after = np.clip(after, 0, q_marks.size - 1)
    nearest = np.where(np.abs(q_marks[after] - starts)
                       < np.abs(q_marks[before] - starts),
                       q_marks[after], q_marks[before])
    return 360.0 * (nearest - starts) / np.diff(marks)


def lead_deg(time, i, q, start, stop):
    """Degrees by which i leads q, averaged over rising and falling edges.

    Averaging both edges cancels the error that a small offset on either
    signal adds to one edge and takes from the other.
    """
    time, i, q = _series(time, i, q)
    start, stop = _window(time, start, stop)
    leads = np.concatenate([_edge_leads(time, i, q, start, stop, edge)
                            for edge in EDGES])
    # average around the circular mean so that leads near 180 deg stay whole
    centre = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(leads)))))
    mean = centre + np.mean(wrap(leads - centre))
    return float(wrap(mean))


def settled_lead(time, i, q, window, tolerance):
    """Lead of i over the last window of the record, and its change from the
    window before, which must be within tolerance (degrees)."""
    time, i, q = _series(time, i, q)
    try:
        window, tolerance = float(window), float(tolerance)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bad window or tolerance: {error}") from error
    stop = float(time[-1])
    if not (window > 0 and tolerance >= 0) or stop - 2 * window < time[0]:
        raise ValueError(f"the record is shorter than two windows of {window}")
    final = lead_deg(time, i, q, stop - window, stop)
    drift = final - lead_deg(time, i, q, stop - 2 * window, stop - window)
    drift = float(wrap(drift))
    if not abs(drift) <= tolerance:
        raise ValueError(f"lead still moves by {drift:.3f} deg between the last two windows")
    return final, drift


def trim_span(low, high, centre=90.0, steps=31):
    """Trim span of the weaker sign and the largest step, from the leads at
    the lowest and highest codes, one pair per operating point.

    The span of each sign is counted from centre, the lead at balanced
    lines. The step is the largest (high - low) / steps over the points.
    """
    try:
        low = np.asarray(low, dtype=float)
        high = np.asarray(high, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"non-numeric lead: {error}") from error
    if low.ndim != 1 or low.size == 0 or low.shape != high.shape:
        raise ValueError("expected equal, non-empty lists of leads")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("non-finite lead")
    span = min(float(np.min(high - centre)), float(np.min(centre - low)))
    return span, float(np.max(high - low)) / steps


def _cycles(time, signal):
    rising = _crossings(time, signal, "rising")
    if rising.size < 2:
        raise ValueError("no whole cycle in the signal")
    first = np.searchsorted(time, rising[:-1], side="right")
    last = np.searchsorted(time, rising[1:], side="right")
    centres = 0.5 * (rising[:-1] + rising[1:])
    peaks = np.empty(centres.size)
    for n, (a, b) in enumerate(zip(first, last)):
        segment = signal[max(a - 1, 0):b + 1]
        peaks[n] = 0.5 * (_extreme(segment, 1) - _extreme(segment, -1))
    return centres, peaks


def _extreme(segment, sign):
    values = sign * segment
    k = int(np.argmax(values))
    if 0 < k < values.size - 1:
        a, b, c = values[k - 1], values[k], values[k + 1]
        curvature = a - 2 * b + c
        if curvature < 0:
            return sign * (b - 0.125 * (c - a) ** 2 / curvature)
    return sign * values[k]


def cycle_amplitudes(time, signal):
    """Half the peak-to-peak value of each cycle between rising crossings.

    Each cycle is stamped with the midpoint of its two crossings. The peaks
    are refined with a parabola through the three highest samples.
    """
    time, signal = _series(time, signal)
    return _cycles(time, signal)


def amplitude(time, signal, start, stop):
    time, signal = _series(time, signal)
    start, stop = _window(time, start, stop)
    rising = _crossings(time, signal, "rising")
    _, peaks = _cycles(time, signal)
    whole = (rising[:-1] >= start) & (rising[1:] <= stop)
    if np.count_nonzero(whole) < MIN_CYCLES:
        raise ValueError(f"{np.count_nonzero(whole)} whole cycles in the "
                         f"window, need {MIN_CYCLES}")
    return float(np.mean(peaks[whole]))


def _final_amplitude(time, signal, start):
    """Cycle centres and amplitudes from start on, and the final amplitude,
    the mean of the last FINAL_CYCLES cycles."""
    centres, peaks = _cycles(time, signal)
    keep = centres >= start
    centres, peaks = centres[keep], peaks[keep]
    if centres.size < FINAL_CYCLES + 1:
        raise ValueError(f"{centres.size} cycles after start, need "
                         f"{FINAL_CYCLES + 1}")
    final = np.mean(peaks[-FINAL_CYCLES:])
    if final <= 0:
        raise ValueError("no oscillation")
    return centres, peaks, final


def settle_time(time, signal, start, fraction=0.9):
    """Time from start until the cycle amplitude first reaches fraction of
    its final value, the mean of the last FINAL_CYCLES cycles."""
    time, signal = _series(time, signal)
    start, _ = _window(time, start, time[-1])
    try:
        fraction = float(fraction)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bad fraction: {error}") from error
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction {fraction} is outside (0, 1]")

    centres, peaks, final = _final_amplitude(time, signal, start)
    target = fraction * final
    reached = np.nonzero(peaks >= target)[0]
    n = int(reached[0])
    if n == 0:
        return float(centres[0] - start)
    # interpolate between the cycle below and the first one above
    t0, t1 = centres[n - 1], centres[n]
    a0, a1 = peaks[n - 1], peaks[n]
    return float(t0 + (t1 - t0) * (target - a0) / (a1 - a0) - start)


def holds(time, *sources, slope=1e6):
    """Spans over which every stepped source holds still, as (start, stop,
    levels), with levels the sources' values at the start.

    A source moves where its slope exceeds slope (V/s). A span runs from the
    first sample after an edge to the last sample before the next one.
    """
    if not sources:
        raise ValueError("no stepped source")
    time, *sources = _series(time, *sources)
    still = np.ones(time.size - 1, dtype=bool)
    for source in sources:
        still &= np.abs(np.diff(source) / np.diff(time)) <= slope

    # runs of still intervals, each from its first sample to its last
    edges = np.diff(np.concatenate(([0], still.astype(np.int8), [0])))
    firsts = np.nonzero(edges == 1)[0]
    lasts = np.nonzero(edges == -1)[0]
    return [(float(time[a]), float(time[b]), tuple(float(s[a]) for s in sources))
            for a, b in zip(firsts, lasts)]


def held_spans(time, enable, *sources, digits=2):
    """Spans of holds in which enable is high (above 0.5), keyed by the
    sources' levels rounded to digits. A level held twice is an error."""
    result = {}
    for start, stop, levels in holds(time, enable, *sources):
        if levels[0] > 0.5:
            key = tuple(round(level, digits) for level in levels[1:])
            if key in result:
                raise ValueError(f"levels {key} are held twice")
            result[key] = (start, stop)
    return result


def amplitude_settle(time, signal, start, tolerance):
    """Time from start after which every cycle amplitude stays within
    tolerance (a fraction) of the final value, the mean of the last
    FINAL_CYCLES cycles. Unlike settle_time it also serves a falling
    amplitude and one that overshoots."""
    time, signal = _series(time, signal)
    start, _ = _window(time, start, time[-1])
    try:
        tolerance = float(tolerance)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bad tolerance: {error}") from error
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance {tolerance} is outside (0, 1)")

    centres, peaks, final = _final_amplitude(time, signal, start)
    outside = np.nonzero(np.abs(peaks - final) > tolerance * final)[0]
    if outside.size == 0:
        return 0.0
    n = int(outside[-1])
    if n == centres.size - 1:
        raise ValueError("the amplitude is still settling at the last cycle")
    return float(centres[n + 1] - start)


def settled_window(time, signal, start, stop, window, tolerance):
    """The last window (seconds) of the span start to stop, as (begin, stop),
    after checking that the amplitude has stayed within tolerance of its final
    value from the window's beginning on."""
    keep = (time >= start) & (time <= stop)
    settle = start + amplitude_settle(time[keep], signal[keep], start, tolerance)
    if settle > stop - window:
        raise ValueError(f"amplitude still settling at {settle * 1e9:.2f} ns")
    return stop - window, stop


def report(name, value):
    if not isinstance(name, str) or not name or any(c.isspace() for c in name):
        raise ValueError(f"bad figure name {name!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: non-numeric value {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: non-finite value {number}")
    print(f"{name} = {number:.6g}", flush=True)
