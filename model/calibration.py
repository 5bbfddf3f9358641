"""Power-up calibration of the macro: search time, trim code, supply power
and the readings at each comparison."""

from model import phase, waveform


def code_at(time, bits, when, level):
    """Trim code from the bit waveforms, most significant first, read from
    the first sample at or after when."""
    if len(bits) == 0:
        raise ValueError("no code bits")
    code = 0
    for bit in bits:
        code = (code << 1) | int(waveform.sample_at(time, bit, when) > level)
    return code


def search_end(time, trial, bits, level, start):
    """Fall of trial after start, and the time of the last change at the
    trim DAC (that fall or a later edge of a code bit)."""
    trial_fall = waveform.single_crossing(time, trial, level, "falling", after=start)
    changes = [trial_fall]
    for bit in bits:
        for edge in phase.EDGES:
            marks = waveform.level_crossings(time, bit, level, edge)
            changes.extend(marks[marks > start])
    return trial_fall, float(max(changes))


def power(time, supply_current, reference_voltage, vdd, reference_current, start, stop):
    """Mean power of the supply over the window plus that of the reference
    current at its pin."""
    supply = waveform.time_average(time, supply_current, start, stop)
    reference = reference_current * waveform.mean(time, reference_voltage, start, stop)
    return supply * vdd + reference


def comparisons(time, clk, level, start, stop):
    """Falling clock edges strictly between start and stop."""
    falls = waveform.level_crossings(time, clk, level, "falling")
    return falls[(falls > start) & (falls < stop)]


def next_change(time, signals, level, after):
    """First edge of any of the signals strictly after the given time."""
    if len(signals) == 0:
        raise ValueError("no signals")
    changes = []
    for signal in signals:
        for edge in phase.EDGES:
            marks = waveform.level_crossings(time, signal, level, edge)
            changes.extend(marks[marks > after])
    if not changes:
        raise ValueError(f"no change after {after:g} s")
    return float(min(changes))


def trial_error(time, i, q, when, span):
    """Quadrature error (lead of i less 90 deg) over span before when, or
    None where that window holds too little of the oscillation to measure."""
    time, i, q = waveform.series(time, i, q)
    if when - span < time[0] or when > time[-1]:
        return None
    try:
        return phase.lead_deg(time, i, q, when - span, when) - 90.0
    except ValueError:
        # the inputs are checked above, so only a short or still record lands here
        return None
