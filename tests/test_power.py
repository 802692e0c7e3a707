"""Supply power tests."""

from pathlib import Path

import numpy as np
import pytest

from lakcap.power import mean_power
from lakcap.waves import read_table

CASES = Path(__file__).parent / "cases"


def test_supply_current_sign():
    t = np.linspace(0, 1e-9, 11)
    assert mean_power(t, np.full(11, -2e-3), 1.8, 0, 1e-9) == pytest.approx(3.6e-3)
    assert mean_power(t, np.full(11, 2e-3), 1.8, 0, 1e-9) == pytest.approx(-3.6e-3)


def test_window_ends_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 0.0, -1.0, -1.0])
    assert mean_power(t, current, 2.0, 2.0, 3.0) == pytest.approx(2.0)
    assert mean_power(t, current, 2.0, 0.0, 1.0) == pytest.approx(0.0)
    assert mean_power(t, current, 2.0, 1.0, 3.0) == pytest.approx(1.5)
    assert mean_power(t, current, 2.0, 1.5, 2.5) == pytest.approx(1.75)


def test_supply_waveform():
    t = np.array([0.0, 1.0])
    assert mean_power(t, [-1.0, -1.0], [1.0, 3.0], 0, 1) == pytest.approx(2.0)


def test_energy_balance_of_an_ngspice_rc_step():
    table = read_table(CASES / "rc_step.txt")
    t, vin, vout = table["time"], table["v(in)"], table["v(out)"]
    drop = (vin - vout) ** 2 / 1e3
    heat = np.sum(0.5 * (drop[1:] + drop[:-1]) * np.diff(t))
    stored = 0.5 * 1e-12 * vout[-1] ** 2
    power = mean_power(t, table["i(v1)"], vin, t[0], t[-1])
    assert power * t[-1] == pytest.approx(heat + stored, rel=0.02)


def test_bad_input_raises():
    t = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(ValueError, match="window"):
        mean_power(t, current, 1.8, 0, 2e-9)
    with pytest.raises(ValueError, match="window"):
        mean_power(t, current, 1.8, 5e-10, 5e-10)
    with pytest.raises(ValueError, match="points"):
        mean_power(t, current[:-1], 1.8, 0, 1e-9)
    with pytest.raises(ValueError, match="NaN"):
        mean_power(t, np.where(t > 5e-10, np.nan, current), 1.8, 0, 1e-9)
    with pytest.raises(ValueError, match="NaN"):
        mean_power(t, current, np.nan, 0, 1e-9)
    with pytest.raises(ValueError):
        mean_power(t, current, [1.8, 1.8], 0, 1e-9)
