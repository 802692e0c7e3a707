"""Crossing and period tests."""

import numpy as np
import pytest

from lakcap.edges import crossings, frequency, period_stats


def sine(freq=5e9, cycles=10, points=200):
    t = np.linspace(0, cycles / freq, cycles * points + 1)
    return t, 0.9 + 0.4 * np.sin(2 * np.pi * freq * t + 0.3)


def test_rise_and_fall_of_a_sine():
    t, v = sine()
    period = 200e-12
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    first_rise = (2 * np.pi - 0.3) / (2 * np.pi) * period
    assert len(rises) == 10 and len(falls) == 10
    np.testing.assert_allclose(rises, first_rise + period * np.arange(10), atol=0.01e-12)
    np.testing.assert_allclose(falls, first_rise - period / 2 + period * np.arange(10),
                               atol=0.01e-12)


def test_linear_interpolation_is_exact_on_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    assert crossings(t, [0.0, 1.0, 3.0], 0.25, "rise") == pytest.approx([0.25])
    assert crossings(t, [0.0, 1.0, 3.0], 2.0, "rise") == pytest.approx([1.5])
    assert crossings(t, [3.0, 1.0, 0.0], 2.0, "fall") == pytest.approx([0.5])
    assert len(crossings(t, [3.0, 1.0, 0.0], 2.0, "rise")) == 0


def test_touching_the_level_is_no_crossing():
    t = np.arange(5.0)
    assert len(crossings(t, [0, 1, 2, 1, 0], 2.0, "rise")) == 0
    assert len(crossings(t, [0, 1, 2, 1, 0], 2.0, "fall")) == 0
    assert len(crossings(t, [0, 1, 1, 0, 0], 1.0, "rise")) == 0


def test_run_on_the_level_crosses_at_its_midpoint():
    t = np.arange(6.0)
    assert crossings(t, [0, 1, 1, 1, 2, 2], 1.0, "rise") == pytest.approx([2.0])
    assert crossings(t, [0, 1, 2, 2, 2, 2], 1.0, "rise") == pytest.approx([1.0])


def test_bad_crossing_input_raises():
    t, v = sine()
    with pytest.raises(ValueError, match="direction"):
        crossings(t, v, 0.9, "up")
    with pytest.raises(ValueError, match="points"):
        crossings(t, v[:-1], 0.9, "rise")
    with pytest.raises(ValueError, match="NaN"):
        crossings(t, np.where(t > 1e-10, np.nan, v), 0.9, "rise")
    with pytest.raises(ValueError, match="increase"):
        crossings(t[::-1], v, 0.9, "rise")
    with pytest.raises(ValueError):
        crossings([], [], 0.9, "rise")
    with pytest.raises(ValueError, match="numeric"):
        crossings(["a", "b"], [0, 1], 0.5, "rise")


def test_period_and_frequency():
    edges = 1e-9 + 200e-12 * np.arange(11)
    assert period_stats(edges) == pytest.approx(200e-12)
    assert frequency(edges) == pytest.approx(5e9)
    assert frequency(edges[::2]) == pytest.approx(2.5e9)


def test_period_needs_two_increasing_edges():
    with pytest.raises(ValueError, match="at least 2"):
        period_stats([1e-9])
    with pytest.raises(ValueError, match="at least 2"):
        frequency([])
    with pytest.raises(ValueError, match="increase"):
        period_stats([2e-9, 1e-9, 3e-9])
    with pytest.raises(ValueError, match="NaN"):
        period_stats([1e-9, np.nan])
