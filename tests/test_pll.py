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


def joined(lines):
    """Deck lines with continuation lines joined."""
    return "\n".join(lines).replace("\n+ ", " ").splitlines()


def oscillator_model(lines):
    """The d_osc model's control and frequency tables, its duty cycle and its initial phase in cycles."""
    line = next(line for line in joined(lines) if line.startswith(".model fb_oscillator d_osc"))
    tables = [np.array(re.search(rf"{key}=\[([^\]]*)\]", line)[1].split(), dtype=float)
              for key in ("cntl_array", "freq_array")]
    duty = float(re.search(r"duty_cycle=(\S+)", line)[1])
    phase = float(re.search(r"init_phase=([^ )]+)", line)[1]) / 360
    return tables[0], tables[1], duty, phase


def frequency_of(bench, vctrl, events=True, edge=2.53e-9):
    """The oscillator frequency that the feedback edge follows, times the division ratio."""
    lines = bench.behavioural_oscillator(edge, events)
    if not events:
        line = next(line for line in lines if line.startswith("bphase"))
        expression = re.fullmatch(r"bphase 0 phase i = \((.*)\)/32", line)[1]
        return evaluate(expression, vctrl) + 5.0e9
    source = next(line for line in lines if line.startswith("bfb_offset"))
    expression = re.fullmatch(r"bfb_offset fb_offset 0 v = \(\((.*)\) - 5\.000000e\+09\)/32/1e6", source)[1]
    offset = (evaluate(expression, vctrl) - 5.0e9) / 32 / 1e6
    control, freqs, _, _ = oscillator_model(lines)

    # d_osc interpolates its table and continues the end segments outside it
    slope = (freqs[-1] - freqs[0]) / (control[-1] - control[0])
    return 32 * (freqs[0] + slope * (offset - control[0]))


def test_feedback_oscillator_is_exact_at_the_ideal_frequency():
    bench = bench_with_curve([0.4, 0.65, 0.9, 1.15, 1.4], [4.9e9, 4.95e9, 5.0e9, 5.05e9, 5.1e9], 0.9)
    control, freqs, duty, _ = oscillator_model(bench.behavioural_oscillator(2.53e-9))
    assert len(control) == len(freqs) == 2
    assert np.interp(0.0, control, freqs) == pytest.approx(156.25e6, rel=1e-12)
    assert duty == 0.5


def test_first_feedback_edge_is_centred_where_asked():
    # d_osc rises when its phase reaches 1 - duty, and the bridge's ramp starts after the output delay
    bench = bench_with_curve([0.4, 0.65, 0.9, 1.15, 1.4], [4.9e9, 4.95e9, 5.0e9, 5.05e9, 5.1e9], 0.9)
    for edge in (2.53e-9, 3.1e-9):
        _, _, duty, phase = oscillator_model(bench.behavioural_oscillator(edge))
        rise = ((1 - duty - phase) % 1.0) / 156.25e6
        assert rise + pll.FB_DELAY + pll.FB_RAMP / 2 == pytest.approx(edge, abs=1e-15)
    _, _, _, early = oscillator_model(bench.behavioural_oscillator(2.53e-9))
    _, _, _, late = oscillator_model(bench.behavioural_oscillator(2.63e-9))
    assert (early - late) % 1.0 == pytest.approx(0.1e-9 * 156.25e6, abs=1e-12)


def test_feedback_edge_ramps_as_the_reference_source_does():
    bench = bench_with_curve([0.4, 0.65, 0.9, 1.15, 1.4], [4.9e9, 4.95e9, 5.0e9, 5.05e9, 5.1e9], 0.9)
    lines = bench.behavioural_oscillator(2.53e-9)
    bridge = next(line for line in lines if "dac_bridge" in line)
    assert "t_rise=6.000e-11" in bridge and "out_high=1.8000" in bridge
    assert "afb_bridge [fb_state] [fb_edge] fb_bridge" in lines
    assert "xfb_buf fb_edge vss vss vdd vdd fb sky130_fd_sc_hd__buf_2" in lines


def test_feedback_edge_without_events_adds_the_ideal_phase():
    bench = bench_with_curve([0.4, 0.65, 0.9, 1.15, 1.4], [4.9e9, 4.95e9, 5.0e9, 5.05e9, 5.1e9], 0.9)
    lines = bench.behavioural_oscillator(2.53e-9, events=False)
    edge = next(line for line in lines if line.startswith("bedge"))
    assert "(v(phase) + 1.562500e+08*time)" in edge
    assert not any("d_osc" in line for line in lines)


def test_settling_gears_choose_their_edge_and_step():
    assert pll.EVENT_EDGE == {"pass": True, "mult": False}
    assert set(pll.SETTLE_STEP_PS) == set(pll.EVENT_EDGE)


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

@pytest.mark.parametrize("events", [True, False])
def test_behavioural_oscillator_follows_the_fit(events):
    volts = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
    freqs = [4.90e9, 4.93e9, 4.96e9, 4.99e9, 5.02e9, 5.05e9]
    bench = bench_with_curve(volts, freqs, 1.0667)
    for v, f in zip(volts, freqs):
        assert frequency_of(bench, v, events) == pytest.approx(f, rel=1e-6)


@pytest.mark.parametrize("events", [True, False])
def test_behavioural_oscillator_falls_below_the_lock_voltage(events):
    # A power of a negative difference once lost its sign and made the model speed up as vctrl fell.
    volts = np.linspace(0.4, 1.4, 6)
    bench = bench_with_curve(volts, 5.0e9 + 0.3e9 * (volts - 0.9) - 0.05e9 * (volts - 0.9) ** 2, 0.9)
    samples = [frequency_of(bench, v, events) for v in np.linspace(0.0, 1.8, 37)]
    assert np.all(np.diff(samples) > 0)
    assert frequency_of(bench, 0.5, events) < 5.0e9 < frequency_of(bench, 1.3, events)


@pytest.mark.parametrize("events", [True, False])
def test_behavioural_oscillator_extends_straight_outside_the_window(events):
    volts = np.linspace(0.4, 1.4, 6)
    bench = bench_with_curve(volts, 4.85e9 + 0.3e9 * (volts - 0.4), 0.9)
    slope = 0.3e9
    assert frequency_of(bench, 0.2, events) == pytest.approx(4.85e9 - 0.2 * slope, rel=1e-6)
    assert frequency_of(bench, 1.6, events) == pytest.approx(5.15e9 + 0.2 * slope, rel=1e-6)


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


def test_lock_point_takes_the_band_whose_target_is_nearest_the_middle():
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


def test_lock_point_with_no_band_reaching_the_target_fails():
    volts = [0.4, 0.65, 0.9, 1.15, 1.4]
    found = blocks_with_table({0: [(v, 4.5e9 + 0.1e9 * v) for v in volts]})
    with pytest.raises(RuntimeError, match="no band"):
        found.lock_point()
