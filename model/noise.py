"""Tank resonance and a Leeson estimate of phase noise from .noise."""

import math
import pathlib
import warnings

import numpy as np

from model import waveform

BOLTZMANN = 1.380649e-23


def read_table(path, columns):
    """A wrdata table with a header line and exactly columns finite columns."""
    path = pathlib.Path(path)
    try:
        # an empty table is refused below, so numpy's own warning is not wanted
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if rows.size == 0 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: expected {columns} finite columns")
    return rows


def tank(frequency, impedance):
    """Resonant frequency, parallel resistance and loaded Q of a tank.

    Resonance is where the reactance falls through zero. Q comes from the
    phase slope there, Q = (f0 / 2) |d phase / df|.
    """
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != z.shape or frequency.size < 3:
        raise ValueError("expected matching sweeps of at least three points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z))):
        raise ValueError("non-finite point in the sweep")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not strictly increasing")

    sign = np.nonzero((z.imag[:-1] > 0) & (z.imag[1:] <= 0))[0]
    if sign.size != 1:
        raise ValueError(f"{sign.size} resonances in the sweep")
    k = sign[0]
    share = z.imag[k] / (z.imag[k] - z.imag[k + 1])
    f_res = frequency[k] + share * (frequency[k + 1] - frequency[k])
    r_p = z.real[k] + share * (z.real[k + 1] - z.real[k])

    slope = np.gradient(np.unwrap(np.angle(z)), frequency)
    slope = slope[k] + share * (slope[k + 1] - slope[k])
    return float(f_res), float(r_p), float(0.5 * f_res * abs(slope))


def kelvin(celsius):
    """A temperature given in degrees Celsius, as text or a number, in kelvin."""
    value = waveform.number(celsius, "temperature")
    if value < -273.15:
        raise ValueError(f"temperature {value} C is below absolute zero")
    return value + 273.15


def noise_factor(current_density, r_p, temperature):
    """Short-circuit noise current density (A^2/Hz) of the core and tank
    over the thermal noise of the tank's parallel resistance alone."""
    current_density = waveform.number(current_density, "noise current", positive=True)
    r_p = waveform.number(r_p, "parallel resistance", positive=True)
    temperature = waveform.number(temperature, "temperature", positive=True)
    return current_density * r_p / (4 * BOLTZMANN * temperature)


def leeson_dbc(factor, temperature, swing, r_p, f_osc, q_loaded, offset):
    """Phase noise at offset from the carrier, in dBc/Hz, with the signal
    power taken as swing (differential peak) in the parallel resistance."""
    factor = waveform.number(factor, "noise factor", positive=True)
    temperature = waveform.number(temperature, "temperature", positive=True)
    swing = waveform.number(swing, "swing", positive=True)
    r_p = waveform.number(r_p, "parallel resistance", positive=True)
    f_osc = waveform.number(f_osc, "frequency", positive=True)
    q_loaded = waveform.number(q_loaded, "q", positive=True)
    offset = waveform.number(offset, "offset", positive=True)
    power = swing ** 2 / (2 * r_p)
    ratio = 2 * factor * BOLTZMANN * temperature / power * (1 + (f_osc / (2 * q_loaded * offset)) ** 2)
    return 10 * math.log10(ratio)
