import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
SENSE_OHM = 1.0
WINDOW = (3e-9, 4e-9)


def table(path, columns):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: expected {columns} finite columns")
    return rows


def tank(path):
    rows = table(path, 3)
    freq, z = rows[:, 0], rows[:, 1] + 1j * rows[:, 2]
    sign = np.nonzero((z.imag[:-1] > 0) & (z.imag[1:] <= 0))[0]
    if sign.size != 1:
        raise ValueError(f"{path}: {sign.size} resonances in the sweep")
    k = sign[0]
    share = z.imag[k] / (z.imag[k] - z.imag[k + 1])
    f_res = freq[k] + share * (freq[k + 1] - freq[k])
    r_p = z.real[k] + share * (z.real[k + 1] - z.real[k])

    # loaded q from the phase slope at resonance
    slope = np.gradient(np.unwrap(np.angle(z)), freq)
    slope = slope[k] + share * (slope[k + 1] - slope[k])
    return f_res, r_p, 0.5 * f_res * abs(slope)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    data = phase.read_wrdata(folder / "noise_tran.txt")
    f_osc = phase.frequency(data["time"], data["vi"], *WINDOW)
    swing = phase.amplitude(data["time"], data["vi"], *WINDOW)

    f_res, r_p, q_loaded = tank(folder / "noise_tank.txt")
    noise = table(folder / "noise_spectrum.txt", 2)
    current = (noise[0, 1] / SENSE_OHM) ** 2

    # noise factor against the tank's own loss, power in the tank's parallel resistance
    factor = current * r_p / (4 * BOLTZMANN * temp)
    power = swing ** 2 / (2 * r_p)
    leeson = 2 * factor * BOLTZMANN * temp / power * (1 + (f_osc / (2 * q_loaded * OFFSET)) ** 2)

    phase.report("tank_q", q_loaded)
    phase.report("tank_rp_ohm", r_p)
    phase.report("noise_factor", factor)
    phase.report("pn_1mhz_dbc", 10 * math.log10(leeson))


if __name__ == "__main__":
    main()
