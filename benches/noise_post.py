import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import noise, phase  # noqa: E402

OFFSET = 1e6
SENSE_OHM = 1.0
WINDOW = (3e-9, 4e-9)


def main():
    # both come from signoff, and a run without them has no defined folder or temperature
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            sys.exit(f"{name} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp = noise.kelvin(os.environ["SIGNOFF_TEMP"])

    data = phase.read_wrdata(folder / "noise_tran.txt")
    f_osc = phase.frequency(data["time"], data["vi"], *WINDOW)
    swing = phase.amplitude(data["time"], data["vi"], *WINDOW)

    rows = noise.read_table(folder / "noise_tank.txt", 3)
    f_res, r_p, q_loaded = noise.tank(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])

    # the sense resistor turns the short-circuit noise current into a voltage
    spectrum = noise.read_table(folder / "noise_spectrum.txt", 2)
    current = (spectrum[0, 1] / SENSE_OHM) ** 2

    factor = noise.noise_factor(current, r_p, temp)
    phase.report("tank_q", q_loaded)
    phase.report("tank_rp_ohm", r_p)
    phase.report("noise_factor", factor)
    phase.report("pn_1mhz_dbc", noise.leeson_dbc(factor, temp, swing, r_p, f_osc, q_loaded, OFFSET))


if __name__ == "__main__":
    main()
