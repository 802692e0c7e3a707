"""Closed-loop bench helpers."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def bench_with_curve(volts, freqs, lock_volts):
    bench = loop.Bench.__new__(loop.Bench)
    bench.vdd = 1.8
    bench.curve = (np.array(volts), np.array(freqs))
    bench.lock_volts = lock_volts
    bench.cnode = 300e-15
    return bench


def evaluate(expression, vctrl):
    """Evaluate a B-source expression of v(vctrl) in Python."""
    text = expression.replace("v(vctrl)", repr(float(vctrl)))
    return eval(text, {"min": min, "max": max, "__builtins__": {}})


def frequency_of(bench, vctrl):
    line = next(line for line in bench.behavioural_oscillator() if line.startswith("bphase"))
    expression = re.fullmatch(r"bphase 0 phase i = \((.*)\)/32", line)[1]
    return evaluate(expression, vctrl)


# Behavioural oscillator

def test_behavioural_oscillator_follows_the_fit():
    volts = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
    freqs = [4.90e9, 4.93e9, 4.96e9, 4.99e9, 5.02e9, 5.05e9]
    bench = bench_with_curve(volts, freqs, 1.0667)
    for v, f in zip(volts, freqs):
        assert frequency_of(bench, v) == pytest.approx(f, rel=1e-6)


def test_behavioural_oscillator_falls_below_the_lock_voltage():
    # A power of a negative difference once lost its sign and made the model speed up as vctrl fell.
    volts = np.linspace(0.4, 1.4, 6)
    bench = bench_with_curve(volts, 5.0e9 + 0.3e9 * (volts - 0.9) - 0.05e9 * (volts - 0.9) ** 2, 0.9)
    samples = [frequency_of(bench, v) for v in np.linspace(0.0, 1.8, 37)]
    assert np.all(np.diff(samples) > 0)
    assert frequency_of(bench, 0.5) < 5.0e9 < frequency_of(bench, 1.3)


def test_behavioural_oscillator_extends_straight_outside_the_window():
    volts = np.linspace(0.4, 1.4, 6)
    bench = bench_with_curve(volts, 4.85e9 + 0.3e9 * (volts - 0.4), 0.9)
    slope = 0.3e9
    assert frequency_of(bench, 0.2) == pytest.approx(4.85e9 - 0.2 * slope, rel=1e-6)
    assert frequency_of(bench, 1.6) == pytest.approx(5.15e9 + 0.2 * slope, rel=1e-6)


# Reference timing

def test_feedback_late_puts_the_reference_earlier():
    bench = loop.Bench.__new__(loop.Bench)
    bench.first_fb, bench.buffer_delay = 5e-9, 150e-12
    late = bench.source_edge(50e-12)
    early = bench.source_edge(-50e-12)
    assert early - late == pytest.approx(100e-12)
    assert bench.source_edge(0.5e-9) == pytest.approx(5e-9 - 0.5e-9 - 150e-12 - 30e-12)


def test_reference_that_would_start_before_zero_fails():
    bench = loop.Bench.__new__(loop.Bench)
    bench.first_fb, bench.buffer_delay = 0.6e-9, 150e-12
    with pytest.raises(RuntimeError, match="too early"):
        bench.source_edge(0.5e-9)


# Window mean

def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.1 * t / 1e-9
    assert loop.window_mean(t, v, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-3)
    assert loop.window_mean(t, 2 * v, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-3)


def test_window_mean_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(RuntimeError, match="no samples"):
        loop.window_mean(t, t, 20e-9, 30e-9)


# Result files written by the decks

def test_tuning_table_reads_rows(tmp_path):
    path = tmp_path / "tuning.txt"
    path.write_text("band vctrl_v freq_hz\n3 0.4 4.9e9\n3 1.4 5.1e9\n")
    assert loop.read_tuning(path) == [(3, 0.4, 4.9e9), (3, 1.4, 5.1e9)]


@pytest.mark.parametrize("body", [
    "band vctrl_v freq_hz\n",
    "band vctrl_v freq_hz\n3 0.4\n",
    "band vctrl_v freq_hz\n3 0.4 nan\n",
    "band vctrl_v freq_hz\n3 0.4 -5e9\n",
    "band vctrl_v freq_hz\n3 0.4 fast\n",
])
def test_tuning_table_garbled_fails(tmp_path, body):
    path = tmp_path / "tuning.txt"
    path.write_text(body)
    with pytest.raises((RuntimeError, ValueError)):
        loop.read_tuning(path)


def test_tuning_table_missing_fails(tmp_path):
    with pytest.raises((RuntimeError, OSError)):
        loop.read_tuning(tmp_path / "absent.txt")


def test_value_file(tmp_path):
    path = tmp_path / "cnode.txt"
    path.write_text("cnode_f 3.2e-13\n")
    assert loop.read_value(path, "cnode_f") == pytest.approx(3.2e-13)
    path.write_text("cnode_f nan\n")
    with pytest.raises(RuntimeError):
        loop.read_value(path, "cnode_f")
    path.write_text("other 1\n")
    with pytest.raises(RuntimeError):
        loop.read_value(path, "cnode_f")
    with pytest.raises(RuntimeError):
        loop.read_value(tmp_path / "absent.txt", "cnode_f")


# Band choice

def test_band_whose_target_point_is_nearest_the_centre():
    # Band 2 is nearest 5.0 GHz at 0.9 V, but its steep neighbour band 1 reaches 5.0 GHz nearer 0.9 V.
    table = [(1, 0.6, 4.90e9), (1, 1.2, 5.14e9), (2, 0.6, 4.995e9), (2, 1.2, 5.011e9)]
    assert loop.nearest_band(table) == 1
    assert loop.nearest_band(list(reversed(table))) == 1


def test_band_with_falling_or_missing_points_fails():
    with pytest.raises(RuntimeError, match="does not rise"):
        loop.nearest_band([(1, 0.6, 5.1e9), (1, 1.2, 5.0e9)])
    with pytest.raises(RuntimeError, match="expected two"):
        loop.nearest_band([(1, 0.6, 5.1e9)])
