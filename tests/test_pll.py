"""Model and closed-loop bench helpers."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("pll", ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pll)


def bench_with_curve(volts, freqs, lock_volts):
    bench = pll.Bench.__new__(pll.Bench)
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
    """The oscillator frequency that the phase node integrates, less the ideal 5.0 GHz, added back."""
    line = next(line for line in bench.behavioural_oscillator() if line.startswith("bphase"))
    expression = re.fullmatch(r"bphase 0 phase i = \((.*)\)/32", line)[1]
    return evaluate(expression, vctrl) + 5.0e9


def test_feedback_edge_adds_the_ideal_phase():
    bench = bench_with_curve([0.4, 0.9, 1.4], [4.9e9, 5.0e9, 5.1e9], 0.9)
    line = next(line for line in bench.behavioural_oscillator() if line.startswith("bedge"))
    assert "(v(phase) + 1.562500e+08*time)" in line


def test_logic_pins_load_ref_fb_and_the_lock_detector_outputs():
    class Sim:
        def __init__(self, ports):
            self.ports = ports

        def has_port(self, cell, port):
            return port in self.ports

    lines = pll.logic_pins(Sim({"ref_miss"}))
    assert "chalf_ref ref vss 1.78f" in lines
    assert "chalf_fb fb vss 1.78f" in lines
    assert "cpin_ref_miss ref_miss vss 1.79f" in lines
    assert sum(line.startswith("cw_") for line in lines) == 2
    assert not any("clk_ref2" in line or "clk_fb2" in line for line in lines)
    assert sum(line.startswith("cw_") for line in pll.logic_pins(Sim(set()))) == 1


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
    bench = pll.Bench.__new__(pll.Bench)
    bench.first_fb, bench.buffer_delay = 5e-9, 150e-12
    late = bench.source_edge(50e-12)
    early = bench.source_edge(-50e-12)
    assert early - late == pytest.approx(100e-12)
    assert bench.source_edge(0.5e-9) == pytest.approx(5e-9 - 0.5e-9 - 150e-12 - 30e-12)


def test_reference_that_would_start_before_zero_fails():
    bench = pll.Bench.__new__(pll.Bench)
    bench.first_fb, bench.buffer_delay = 0.6e-9, 150e-12
    with pytest.raises(RuntimeError, match="too early"):
        bench.source_edge(0.5e-9)


# Gear codes and ties

def test_ties_follow_the_gear_codes():
    nets = pll.ties(pll.gear_codes("mult"), 9)
    codes = pll.GEARS["mult"]
    assert [nets[f"band{bit}"] for bit in range(4)] == ["vdd", "vss", "vss", "vdd"]
    assert [nets[f"icp{bit}"] == "vdd" for bit in range(3)] == [bool(codes["icp"] >> bit & 1) for bit in range(3)]
    assert [nets[f"rx{bit}"] == "vdd" for bit in range(3)] == [bool(codes["rx"] >> bit & 1) for bit in range(3)]
    assert nets["buf_en"] == nets["ry_en"] == "vdd"
    assert nets["restart"] == nets["park"] == nets["cp_pre"] == "vss"
    passive = pll.ties(pll.gear_codes("pass"), 9)
    assert passive["buf_en"] == passive["ry_en"] == "vss"


# Lock point from the tuning table

def blocks_with_table(table):
    from lakcap import blocks
    found = blocks.Blocks.__new__(blocks.Blocks)
    found.table = table
    return found


def test_lock_point_takes_the_band_whose_target_is_nearest_the_middle(capsys):
    volts = [0.4, 0.65, 0.9, 1.15, 1.4]
    table = {
        3: [(v, 4.90e9 + 0.12e9 * (v - 0.4)) for v in volts],
        4: [(v, 4.95e9 + 0.12e9 * (v - 0.4)) for v in volts],
        5: [(v, 5.05e9 + 0.12e9 * (v - 0.4)) for v in volts],
    }
    found = blocks_with_table(table)
    found.lock_point()
    assert found.band == 4
    assert found.lock_volts == pytest.approx(0.4 + 0.05 / 0.12, rel=1e-6)
    assert found.kvco == pytest.approx(0.12e9, rel=1e-6)
    assert "band_locked = 4" in capsys.readouterr().out


def test_lock_point_with_no_band_reaching_the_target_fails():
    volts = [0.4, 0.65, 0.9, 1.15, 1.4]
    found = blocks_with_table({0: [(v, 4.5e9 + 0.1e9 * v) for v in volts]})
    with pytest.raises(RuntimeError, match="no band"):
        found.lock_point()
