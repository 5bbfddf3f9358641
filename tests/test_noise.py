import math

import numpy as np
import pytest

from model import noise

K_BOLTZMANN = 1.380649e-23


def parallel_tank(r_p=325.0, f0=40e9, q=7.4, start=30e9, stop=50e9, points=801):
    frequency = np.linspace(start, stop, points)
    omega, omega0 = 2 * np.pi * frequency, 2 * np.pi * f0
    inductance = r_p / (omega0 * q)
    capacitance = q / (omega0 * r_p)
    admittance = 1 / r_p + 1j * (omega * capacitance - 1 / (omega * inductance))
    return frequency, 1 / admittance


# reading tables

def test_read_table(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text(" frequency zr zi\n 3.0e10 30.9 83.1\n 3.1e10 31.1 83.3\n")
    rows = noise.read_table(path, 3)
    assert rows.shape == (2, 3)
    assert rows[1, 2] == pytest.approx(83.3)


def test_read_table_one_row(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum\n 4.0e10 2.39e-11\n")
    assert noise.read_table(path, 2)[0, 1] == pytest.approx(2.39e-11, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 4.0e10 abc\n",
    " frequency onoise_spectrum\n 4.0e10 nan\n",
    " frequency onoise_spectrum\n 4.0e10 1e-11 2e-11\n",
    " frequency onoise_spectrum\n 4.0e10\n",
])
def test_read_table_rejects(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_table(path, 2)


def test_read_table_missing(tmp_path):
    with pytest.raises(ValueError):
        noise.read_table(tmp_path / "absent.txt", 2)


# tank

@pytest.mark.parametrize("r_p, f0, q", [(325.0, 40e9, 7.4), (500.0, 38e9, 12.0)])
def test_tank(r_p, f0, q):
    frequency, z = parallel_tank(r_p, f0, q)
    f_res, r_found, q_found = noise.tank(frequency, z)
    assert f_res == pytest.approx(f0, rel=1e-5)
    assert r_found == pytest.approx(r_p, rel=1e-3)
    assert q_found == pytest.approx(q, rel=1e-3)


def test_tank_without_resonance():
    frequency, z = parallel_tank(f0=60e9)
    with pytest.raises(ValueError):
        noise.tank(frequency, z)


def test_tank_two_resonances():
    frequency, z = parallel_tank(f0=35e9, q=20.0)
    _, second = parallel_tank(f0=45e9, q=20.0)
    with pytest.raises(ValueError):
        noise.tank(frequency, z + second)


@pytest.mark.parametrize("kind", ["short", "unequal", "nan", "backwards", "text"])
def test_tank_rejects(kind):
    frequency, z = parallel_tank()
    if kind == "short":
        frequency, z = frequency[:2], z[:2]
    elif kind == "unequal":
        z = z[:-1]
    elif kind == "nan":
        z[400] = math.nan
    elif kind == "backwards":
        frequency = frequency[::-1]
    else:
        frequency = ["a"] * frequency.size
    with pytest.raises(ValueError):
        noise.tank(frequency, z)


# noise factor and the leeson estimate

@pytest.mark.parametrize("factor", [1.0, 3.0])
def test_noise_factor(factor):
    r_p, temperature = 325.0, 300.15
    density = factor * 4 * K_BOLTZMANN * temperature / r_p
    assert noise.noise_factor(density, r_p, temperature) == pytest.approx(factor, rel=1e-12)


@pytest.mark.parametrize("factor, expected", [(1.0, -104.797054), (2.0, -101.786754)])
def test_leeson(factor, expected):
    # 1 V across 500 ohm is 1 mW, and f0 / (2 Q df) is 2000
    result = noise.leeson_dbc(factor, 300.0, 1.0, 500.0, 40e9, 10.0, 1e6)
    assert result == pytest.approx(expected, abs=1e-5)


def test_leeson_falls_with_offset():
    near = noise.leeson_dbc(10.0, 300.0, 0.4, 325.0, 39e9, 7.4, 1e6)
    far = noise.leeson_dbc(10.0, 300.0, 0.4, 325.0, 39e9, 7.4, 10e6)
    assert near - far == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("position", range(7))
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, None])
def test_leeson_rejects(position, value):
    args = [10.0, 300.0, 0.4, 325.0, 39e9, 7.4, 1e6]
    args[position] = value
    with pytest.raises(ValueError):
        noise.leeson_dbc(*args)


@pytest.mark.parametrize("args", [(0.0, 325.0, 300.0), (1e-22, -325.0, 300.0),
                                  (1e-22, 325.0, math.nan), ("x", 325.0, 300.0)])
def test_noise_factor_rejects(args):
    with pytest.raises(ValueError):
        noise.noise_factor(*args)


# temperature

@pytest.mark.parametrize("celsius, kelvin", [("27", 300.15), (85.0, 358.15), ("0", 273.15)])
def test_kelvin(celsius, kelvin):
    assert noise.kelvin(celsius) == pytest.approx(kelvin)


@pytest.mark.parametrize("celsius", ["", "warm", "nan", None, "-300"])
def test_kelvin_rejects(celsius):
    with pytest.raises(ValueError):
        noise.kelvin(celsius)
