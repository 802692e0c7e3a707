"""Reference spur tests."""

import numpy as np
import pytest

from lakcap import spur

F_REF = 156.25e6
PERIOD = 1 / F_REF
KVCO = 120e6


def record(tones, cycles=6, ramp=2e3, step=5e-12, start=0.9):
    """Control voltage with tones {harmonic: (amplitude, phase)}, a ramp and an uneven time grid."""
    rng = np.random.default_rng(1)
    steps = step * (0.5 + rng.random(int(cycles * PERIOD / step * 1.2)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles * PERIOD + step]
    values = start + ramp * t
    for harmonic, (amplitude, phase) in tones.items():
        values = values + amplitude * np.sin(2 * np.pi * harmonic * F_REF * t + phase)
    return t, values


def test_sine_on_a_ramp_gives_its_sideband():
    print("spur: 20 uV at f_ref on a 2 mV/us ramp")
    t, values = record({1: (20e-6, 0.4)})
    result = spur.spur(t, values, F_REF, 0.5 * PERIOD, 4, KVCO)
    expected = 20 * np.log10(KVCO * 20e-6 / (2 * F_REF))
    assert result.harmonic == 1
    assert result.amplitudes[0] == pytest.approx(20e-6, rel=0.01)
    assert result.dbc == pytest.approx(expected, abs=0.1)
    assert result.drift == pytest.approx(2e3, rel=0.01)
    assert np.all(result.amplitudes[1:] < 0.2e-6)


def test_ramp_alone_leaves_no_tone():
    t, values = record({}, ramp=-5e3)
    amplitudes, drift = spur.ripple(t, values, F_REF, PERIOD, 4)
    assert drift == pytest.approx(-5e3, rel=1e-3)
    assert np.all(amplitudes < 1e-9)


def test_sideband_formula():
    assert spur.sideband_dbc(1e-3, 100e6, 1, 50e3) == pytest.approx(0.0, abs=1e-9)
    assert spur.sideband_dbc(1e-3, 100e6, 2, 50e3) == pytest.approx(-20 * np.log10(2), abs=1e-9)
    assert spur.sideband_dbc(1e-3, -100e6, 1, 50e3) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(10e-6, 8e-6, 1), (3e-6, 30e-6, 2)])
def test_worst_harmonic_is_picked(first, second, worst):
    print(f"spur: fundamental {first * 1e6:.0f} uV, second harmonic {second * 1e6:.0f} uV")
    t, values = record({1: (first, 0.0), 2: (second, 1.0)})
    result = spur.spur(t, values, F_REF, 0.0, 5, KVCO)
    assert result.harmonic == worst
    assert result.dbc == pytest.approx(max(result.sidebands))
    amplitude = (first, second)[worst - 1]
    assert result.dbc == pytest.approx(20 * np.log10(KVCO * amplitude / (2 * worst * F_REF)), abs=0.1)


def test_higher_harmonics_are_read():
    t, values = record({5: (40e-6, 0.2), 3: (5e-6, 0.0)})
    amplitudes, _ = spur.ripple(t, values, F_REF, 0.0, 4)
    assert amplitudes == pytest.approx([0, 0, 5e-6, 0, 40e-6], abs=0.2e-6)


def test_record_shorter_than_a_cycle_fails():
    t, values = record({1: (20e-6, 0.0)}, cycles=1)
    short = t < 0.8 * PERIOD
    with pytest.raises(ValueError):
        spur.spur(t[short], values[short], F_REF, 0.0, 2, KVCO)
    with pytest.raises(ValueError):
        spur.spur(t, values, F_REF, 0.0, 1, KVCO)


def test_window_past_the_record_fails():
    t, values = record({1: (20e-6, 0.0)}, cycles=4)
    with pytest.raises(ValueError):
        spur.spur(t, values, F_REF, 0.5 * PERIOD, 4, KVCO)


def test_nan_fails():
    t, values = record({1: (20e-6, 0.0)})
    values[100] = np.nan
    with pytest.raises(ValueError):
        spur.spur(t, values, F_REF, 0.0, 4, KVCO)


def test_garbled_records_fail():
    t, values = record({1: (20e-6, 0.0)})
    with pytest.raises(ValueError):
        spur.spur(t, values[:-3], F_REF, 0.0, 4, KVCO)
    with pytest.raises(ValueError):
        spur.spur(t[::-1], values, F_REF, 0.0, 4, KVCO)
    with pytest.raises(ValueError):
        spur.spur(np.array(["a", "b"]), np.array([1.0, 2.0]), F_REF, 0.0, 2, KVCO)
    with pytest.raises(ValueError):
        spur.spur(t, values, F_REF, 0.0, 4, float("nan"))
    with pytest.raises(ValueError):
        spur.spur(t, values, F_REF, 0.0, 2.5, KVCO)


def test_gain_from_two_points():
    assert spur.gain(0.85, 4.994e9, 0.95, 5.006e9) == pytest.approx(120e6)
    with pytest.raises(ValueError):
        spur.gain(0.95, 5.006e9, 0.85, 4.994e9)
    with pytest.raises(ValueError):
        spur.gain(0.85, float("nan"), 0.95, 5.006e9)
