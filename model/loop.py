"""Loop gain, phase margin and settling of feedback loops.

Every function raises ValueError on input it cannot measure.
"""

import pathlib

import numpy as np

from model import waveform


def read_ac(path, real, imag):
    """Frequency and one complex vector, given by its real and imaginary
    columns, from an ngspice wrdata file of an ac analysis (written with
    wr_singlescale and wr_vecnames)."""
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines or lines[0][0].lower() != "frequency":
        raise ValueError(f"{path} does not start with a frequency column")
    names = [name.lower() for name in lines[0]]
    if real not in names or imag not in names:
        raise ValueError(f"{path} lacks {real} or {imag}")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: ragged rows")
    freq, gain = _spectrum(table[:, 0], table[:, names.index(real)] + 1j * table[:, names.index(imag)])
    return freq, gain


def _spectrum(freq, gain):
    try:
        freq = np.asarray(freq, dtype=float)
        gain = np.asarray(gain, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bad loop data: {error}") from error
    if freq.ndim != 1 or gain.shape != freq.shape or freq.size < 4:
        raise ValueError("need matching 1-D frequency and gain arrays of 4 or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("non-finite loop data")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return freq, gain


def unity_crossing(freq, gain):
    """Frequency at which the loop gain's magnitude first falls through 1,
    interpolated on log scales."""
    freq, gain = _spectrum(freq, gain)
    magnitude = np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to 1")
    k = int(below[0])
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    lf = np.log10(freq)
    return float(10 ** (lf[k - 1] + share * (lf[k] - lf[k - 1])))


def phase_margin(freq, gain):
    """Phase margin in degrees and the unity-gain frequency of a loop gain
    T(f), where the loop is stable for T = +|T| at low frequency.

    The phase is unwrapped from the lowest frequency, so that a loop gain that
    turns through -180 deg before unity gives a negative margin.
    """
    freq, gain = _spectrum(freq, gain)
    if gain[0].real <= 0:
        raise ValueError("loop gain is not positive at the lowest frequency "
                         "(wrong sign or no dc gain)")
    unity = unity_crossing(freq, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase = phase - 360.0 * np.round(phase[0] / 360.0)
    at_unity = float(np.interp(np.log10(unity), np.log10(freq), phase))
    return 180.0 + at_unity, unity


def settling_time(time, signal, final, band, start):
    """Time from start until the signal last enters final plus or minus
    band and stays there to the end of the record."""
    time, signal = waveform.series(time, signal)
    final = waveform.number(final, "final value")
    band = waveform.number(band, "band", positive=True)
    start = waveform.number(start, "start")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} lies outside the data")
    outside = np.abs(signal - final) > band
    outside &= time >= start
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == time.size - 1:
        raise ValueError("the signal is still outside the band at the end")
    # interpolate where it re-enters the band
    before, after = signal[last] - final, signal[last + 1] - final
    edge = band if before > 0 else -band
    share = (before - edge) / (before - after)
    return float(time[last] + share * (time[last + 1] - time[last]) - start)
