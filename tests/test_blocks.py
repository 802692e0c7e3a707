"""Block measurement tests."""

import re
from pathlib import Path

import numpy as np
import pytest

from lakcap import blocks, gears

F_OSC = 5.0e9
ROOT = Path(__file__).resolve().parent.parent


def node_record(capacitance, centre=0.9, startup=20e-6, drift=1e-6, step=2e-12):
    """Oscillator current into vctrl on the node-capacitance ramps, with a start-up transient.

    The current carries the ramp's C dv/dt, a large second harmonic from the varactors, an exponential
    start-up current of 3 ns and a slow drift, all with ngspice's sign: negative while charging the node.
    """
    t = np.arange(0, blocks.SETTLED_TIMES[-1] + step / 2, step)
    low, high = centre - blocks.RAMP_VOLTS / 2, centre + blocks.RAMP_VOLTS / 2
    ramp_start, ramp_stop = blocks.VCO_BENCH_TIMES[:2]
    times = blocks.SETTLED_TIMES
    knots_t = [0, ramp_start, ramp_stop, times[1], times[2], times[3], times[4], times[5]]
    knots_v = [low, low, high, high, low, low, high, high]
    volts = np.interp(t, knots_t, knots_v)
    slope = np.gradient(volts, t)
    amplitude = 0.6 * (1 - np.exp(-t / 1.5e-9))
    vdiff = amplitude * np.sin(2 * np.pi * F_OSC * t + 0.3)
    current = (-capacitance * slope + 80e-6 * np.cos(4 * np.pi * F_OSC * t) - startup * np.exp(-t / 3e-9)
               + drift * t / 1e-9 * 1e-3)
    return t, current, vdiff


def test_settled_capacitance_recovers_the_node():
    for capacitance in (300e-15, 600e-15):
        t, current, vdiff = node_record(capacitance)
        value, falling, rising = blocks.settled_capacitance(t, current, vdiff, blocks.SETTLED_TIMES, blocks.RAMP_VOLTS)
        assert value == pytest.approx(capacitance, rel=0.02)
        assert falling == pytest.approx(capacitance, rel=0.03)
        assert rising == pytest.approx(capacitance, rel=0.03)


def test_vco_bench_method_is_pulled_by_the_start_up():
    # The vco bench averages inside the start-up, so its figure moves with the start-up current.
    t, current, vdiff = node_record(400e-15, startup=20e-6)
    early = blocks.vco_bench_capacitance(t, current, vdiff, *blocks.VCO_BENCH_TIMES, blocks.RAMP_VOLTS)
    t, current, vdiff = node_record(400e-15, startup=0.0)
    quiet = blocks.vco_bench_capacitance(t, current, vdiff, *blocks.VCO_BENCH_TIMES, blocks.RAMP_VOLTS)
    assert quiet == pytest.approx(400e-15, rel=0.03)
    assert abs(early - 400e-15) > 0.2 * 400e-15
    settled = blocks.settled_capacitance(*node_record(400e-15, startup=20e-6), blocks.SETTLED_TIMES,
                                         blocks.RAMP_VOLTS)[0]
    assert settled == pytest.approx(400e-15, rel=0.02)


def test_settled_capacitance_needs_oscillation_and_ordered_times():
    t, current, vdiff = node_record(300e-15)
    with pytest.raises(RuntimeError, match="cycles"):
        blocks.settled_capacitance(t, current, np.zeros_like(t) - 1, blocks.SETTLED_TIMES, blocks.RAMP_VOLTS)
    with pytest.raises(ValueError, match="increasing"):
        blocks.settled_capacitance(t, current, vdiff, blocks.SETTLED_TIMES[::-1], blocks.RAMP_VOLTS)
    with pytest.raises(RuntimeError, match="cycles"):
        blocks.settled_capacitance(t[: len(t) // 2], current[: len(t) // 2], vdiff[: len(t) // 2],
                                   blocks.SETTLED_TIMES, blocks.RAMP_VOLTS)


# Lock detector thresholds

def test_threshold_in_either_order():
    offsets = [20e-12, 40e-12, 60e-12, 80e-12, 100e-12]
    flags = [False, False, True, True, True]
    assert blocks.threshold(offsets, flags) == (60e-12, 40e-12)
    assert blocks.threshold(offsets[::-1], flags[::-1]) == (60e-12, 40e-12)


def test_threshold_rejects_bad_flags():
    offsets = [20e-12, 40e-12, 60e-12]
    with pytest.raises(RuntimeError, match="not flagged"):
        blocks.threshold(offsets, [False, False, False])
    with pytest.raises(RuntimeError, match="already flagged"):
        blocks.threshold(offsets, [True, True, True])
    with pytest.raises(RuntimeError, match="monotonically"):
        blocks.threshold(offsets + [80e-12], [False, True, False, True])
    with pytest.raises(ValueError):
        blocks.threshold(offsets, [False, True])


# Divider delay

def divider_copies(delay, slowed_delay, first_index=11, count=5, after=3e-9):
    """Crossings of both polarities for two copies that part at `after`, and their fb edges."""
    same = 1e-9 + 100e-12 * np.arange(first_index + 64 * count + 20)
    slowed = same.copy()
    late = same > after
    slowed[late] = after + (same[late] - after) * 1.25
    causes = first_index + 64 * np.arange(count)
    return same, same[causes] + delay, slowed, slowed[causes] + slowed_delay, after


def test_divider_delay_longer_than_an_input_period():
    for delay in (150e-12, 780e-12, 2.1e-9):
        assert blocks.divider_delay(*divider_copies(delay, delay + 2e-12)) == pytest.approx(delay, abs=0.5e-12)
        assert blocks.divider_delay(*divider_copies(delay, delay - 2e-12)) == pytest.approx(delay, abs=0.5e-12)


def test_divider_delay_rejects_copies_that_disagree():
    # A delay that moves by half an edge spacing between the copies names no edge
    with pytest.raises(RuntimeError, match="same delay"):
        blocks.divider_delay(*divider_copies(500e-12, 512e-12))
    same, fb, slowed, fb_slowed, after = divider_copies(500e-12, 500e-12)
    with pytest.raises(RuntimeError, match="differ before"):
        blocks.divider_delay(same, fb, slowed + 5e-12, fb_slowed, after)
    with pytest.raises(RuntimeError, match="too few"):
        blocks.divider_delay(same, fb[:2], slowed, fb_slowed[:2], after)


# Small helpers

def test_hold_opens_for_the_operating_point_and_closes_until_release():
    nodes = ("xvco.vlev1", "ibias_vco")
    elements = blocks.hold_elements(nodes)
    assert "sheld0 held0 xvco.vlev1 hold 0 holdswitch" in elements
    assert "sheld1 held1 ibias_vco hold 0 holdswitch" in elements
    body = blocks.hold_values(nodes)
    assert body.index("alter @vhold[pwl] = [ 0 0 1 0 ]") < body.index("op")
    assert body.index("op") < body.index("alter vheld1 dc = $&held1")
    closing = body[-1]
    assert closing.startswith("alter @vhold[pwl] = [ 0 1 ")
    knots = [float(value) for value in closing.split("= [")[1].split("]")[0].split()]
    assert knots[2] == pytest.approx(blocks.HOLD_NS * 1e-9)
    assert knots[5] == 0 and knots[4] > knots[2]
    assert blocks.HOLD_NS < blocks.COUNT_FROM_NS


def test_settled_time():
    t = np.linspace(0, 100e-9, 1001)
    values = np.where(t < 30e-9, 1.0, 0.001)
    assert blocks.settled_time(t, values, 10e-9, 0.0, 0.01) == pytest.approx(20.1e-9, abs=0.2e-9)
    with pytest.raises(RuntimeError, match="never settles"):
        blocks.settled_time(t, np.ones_like(t), 0.0, 0.0, 0.01)


def test_read_values(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("offset -1.5e-3\nbandwidth 6.1e7\n")
    assert blocks.read_values(path, ["offset", "bandwidth"]) == {"offset": -1.5e-3, "bandwidth": 6.1e7}
    with pytest.raises(RuntimeError, match="no value for gain"):
        blocks.read_values(path, ["gain"])
    path.write_text("offset nan\n")
    with pytest.raises(RuntimeError, match="not finite"):
        blocks.read_values(path, ["offset"])
    path.write_text("offset 1 2\n")
    with pytest.raises(RuntimeError, match="expected"):
        blocks.read_values(path, ["offset"])
    path.write_text("offset fast\n")
    with pytest.raises(RuntimeError, match="not a number"):
        blocks.read_values(path, ["offset"])
    with pytest.raises(RuntimeError, match="not written"):
        blocks.read_values(tmp_path / "absent.txt", ["offset"])


def test_subckt_ports_join_continuations():
    text = ".subckt pll ref clk_p\n+ fb vdd vss\nx1 a b c\n.ends\n.subckt vco_level tank gate count=1 side=10\n.ends\n"
    assert blocks.subckt_ports(text) == {"pll": ["ref", "clk_p", "fb", "vdd", "vss"], "vco_level": ["tank", "gate"]}


def test_node_capacitance_at_the_lock_voltage():
    found = blocks.Blocks.__new__(blocks.Blocks)
    found.cnode_vco = {v: (600e-15 - 300e-15 * (v - 0.4) + 40e-15 * (v - 0.4) ** 2, 0, 0, 0)
                       for v in blocks.CNODE_VOLTS}
    found.lock_volts = 1.1
    assert found.cnode_at_lock() == pytest.approx(600e-15 - 300e-15 * 0.7 + 40e-15 * 0.49, rel=1e-9)


def test_startup_time_of_a_growing_swing():
    t = np.arange(0, 30e-9, 4e-12)
    for rise in (2e-9, 6e-9):
        swing = 0.6 * (1 - np.exp(-t / rise))
        found = blocks.startup_time(t, swing * np.sin(2 * np.pi * 5e9 * t), 30e-9)
        final = np.mean(0.6 * (1 - np.exp(-np.linspace(27e-9, 30e-9, 50) / rise)))
        assert found == pytest.approx(-rise * np.log(1 - 0.9 * final / 0.6), abs=0.25e-9)
    with pytest.raises(RuntimeError, match="swing"):
        blocks.startup_time(t, 0.01 * np.sin(2 * np.pi * 5e9 * t), 30e-9)


def test_read_record_drops_a_repeated_stop_time(tmp_path):
    print("record: a repeated last time point is dropped, a repeat inside is refused")
    path = tmp_path / "record.txt"
    path.write_text("time diff\n0 0.1\n1e-12 0.2\n2e-12 0.3\n2e-12 0.30001\n")
    record = blocks.read_record(path)
    assert list(record["time"]) == [0, 1e-12, 2e-12]
    assert record["diff"][-1] == 0.3
    path.write_text("time diff\n0 0.1\n1e-12 0.2\n1e-12 0.25\n2e-12 0.3\n")
    with pytest.raises(ValueError):
        blocks.read_record(path)
    with pytest.raises(ValueError):
        blocks.read_record(tmp_path / "missing.txt")


def test_cycle_charges_of_a_known_current():
    t = np.linspace(0, 20e-9, 2001)
    current = np.where((t % 5e-9) < 1e-9, 100e-6, 0.0)
    charges = blocks.cycle_charges(t, current, [2e-9, 7e-9, 12e-9], 5e-9, 1.5e-9)
    assert charges == pytest.approx([100e-15] * 3, rel=0.02)


@pytest.mark.parametrize("t, starts", [
    (np.linspace(0, 20e-9, 2001)[::-1], [2e-9]),
    (np.linspace(0, 20e-9, 2001), [19e-9]),
    (np.linspace(0, 20e-9, 2001)[:1], [2e-9]),
])
def test_cycle_charges_refuse_a_bad_record(t, starts):
    with pytest.raises(RuntimeError):
        blocks.cycle_charges(t, np.zeros(len(t)), starts, 5e-9, 1e-9)


def test_pulse_gains_of_known_pumps():
    widths = [0.0, 25e-12, 250e-12, 1e-9]
    full = [100e-6 * w for w in widths[1:]]
    half = [50e-6 * w for w in widths[1:]]
    up, dn = blocks.pulse_gains(widths, full, half, 100e-6, 100e-6)
    assert up == pytest.approx([1.0, 1.0, 1.0])
    assert dn == pytest.approx([0.5, 0.5, 0.5])
    up, dn = blocks.pulse_gains(widths, half, full, 100e-6, 100e-6)
    assert up == pytest.approx([0.5, 0.5, 0.5])
    assert dn == pytest.approx([1.0, 1.0, 1.0])

    # a short pulse with 1 fC extra, then the DC current
    extra = [100e-6 * w + 1e-15 for w in widths[1:]]
    up, _ = blocks.pulse_gains(widths, extra, full, 100e-6, 100e-6)
    assert up == pytest.approx([1.4, 1.0, 1.0])


@pytest.mark.parametrize("widths, up, dn", [
    ([25e-12, 250e-12, 1e-9], [1e-15, 2e-15], [1e-15, 2e-15]),
    ([0.0, 250e-12, 25e-12], [1e-15, 2e-15], [1e-15, 2e-15]),
    ([0.0, 25e-12, 250e-12], [2.5e-15], [2.5e-15, 25e-15]),
    ([0.0, 25e-12, 250e-12], [-2.5e-15, -25e-15], [2.5e-15, 25e-15]),
])
def test_pulse_gains_refuse_bad_input(widths, up, dn):
    with pytest.raises((ValueError, RuntimeError)):
        blocks.pulse_gains(widths, up, dn, 100e-6, 100e-6)


# Bands measured whole

def test_measured_bands_are_the_nearest_at_park_and_its_neighbours():
    at_park = {band: 4.80e9 + 0.04e9 * band for band in range(16)}
    assert blocks.measured_bands(at_park) == [4, 5, 6]
    at_park[5], at_park[6] = at_park[6], at_park[5]
    assert blocks.measured_bands(at_park) == [5, 6, 7]
    assert blocks.measured_bands({15: 5.01e9, 14: 4.97e9}) == [14, 15]


def test_measured_bands_with_a_missing_point_fail():
    with pytest.raises(RuntimeError, match="park voltage"):
        blocks.measured_bands({0: 4.9e9, 1: float("nan")})
    with pytest.raises(RuntimeError, match="park voltage"):
        blocks.measured_bands({})


def test_shifted_curves_pass_through_each_park_point():
    volts = [0.4, 0.65, 0.9, 1.15, 1.4]
    table = {6: [(v, 5.0e9 + 0.1e9 * (v - 0.9)) for v in volts],
             8: [(v, 5.1e9 + 0.2e9 * (v - 0.9)) for v in volts]}
    curves = blocks.shifted_curves(table, {2: 4.8e9, 6: 5.0e9, 8: 5.1e9, 12: 5.3e9})
    assert curves[6] == table[6]
    assert dict(curves[2])[0.9] == pytest.approx(4.8e9)
    assert dict(curves[2])[1.4] - dict(curves[2])[0.4] == pytest.approx(0.1e9)
    assert dict(curves[12])[1.4] - dict(curves[12])[0.4] == pytest.approx(0.2e9)
    assert dict(curves[12])[0.9] == pytest.approx(5.3e9)


# Detector records

def test_detector_sources_end_with_the_last_probe():
    print("detector sources: two lock cycles, then probes at half the period with fb late and early")
    simulator = type("Stub", (), {"vdd": 1.8})()
    detector = blocks.Blocks(simulator)
    ref, fb, starts, stop = detector.detector_sources([100e-12, -60e-12], 2)
    period = gears.T_REF
    assert [length for _, length in starts] == pytest.approx([period, period, period / 2, period / 2])
    assert stop == pytest.approx(2e-9 + 3 * period)
    assert len(ref) == len(fb) == 4 * len(starts)
    rises = lambda knots: [knots[4 * k + 1][0] for k in range(len(starts))]  # noqa: E731
    assert np.subtract(rises(fb), rises(ref)) == pytest.approx([0, 0, 100e-12, -60e-12], abs=1e-18)


# ngspice sessions

DIVIDER_DECK = ["* divider", "v1 a 0 1.0", "r1 a b 3k", "r2 b 0 1k"]


@pytest.fixture
def simulator(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* no cells\n")
    return blocks.Simulator(header, netlist, tmp_path / "run", 1.8)


def test_session_keeps_its_circuit_between_runs(simulator, capsys):
    print("session: a divider, the source changed between two runs")
    with simulator.session("divider", DIVIDER_DECK) as session:
        session.run("first", ["op", "echo \"first $&v(b)\" > values.txt"])
        session.run("second", ["alter v1 dc=2.0", "op", "echo \"second $&v(b)\" >> values.txt"])
    values = blocks.read_values(simulator.folder / "values.txt", ["first", "second"])
    assert values["first"] == pytest.approx(0.25)
    assert values["second"] == pytest.approx(0.5)
    assert set(simulator.cpu) == {"first", "second"}
    assert all(seconds >= 0 for seconds in simulator.cpu.values())
    printed = capsys.readouterr().out
    assert "cpu_first_s = " in printed and "cpu_second_s = " in printed
    replay = (simulator.folder / "divider.sp").read_text()
    assert replay.index(".control") < replay.index("alter v1 dc=2.0") < replay.index(".endc")


@pytest.mark.parametrize("command", ["no_such_command", "let level = v(nowhere)", "quit"])
def test_session_fails_on_an_error_or_a_lost_process(simulator, command):
    print(f"session: {command!r} must fail the run")
    with pytest.raises(RuntimeError):
        with simulator.session("divider", DIVIDER_DECK) as session:
            session.run("first", ["op", command])


def gate_widths(lines, net):
    """Widths of the kit transistors whose gate is the given net."""
    widths = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[2] == net and "fet_01v8" in fields[5]:
            widths.append(float(re.search(r"\bw=([0-9.]+)", line)[1]))
    return sorted(widths)


@pytest.mark.parametrize("net", ["up", "dn"])
def test_lockdet_pins_load_like_the_cell(net):
    cell = (ROOT / "circuits" / "lockdet.spice").read_text().splitlines()
    pins = blocks.Blocks.lockdet_pins()
    print(f"{net}: cell {gate_widths(cell, net)}, pins {gate_widths(pins, net)}")
    assert gate_widths(cell, net)
    assert gate_widths(pins, net) == gate_widths(cell, net)
    assert not any("sky130_fd_sc_hd__" in line for line in pins)


def test_lockdet_pins_differ_from_a_changed_cell():
    cell = (ROOT / "circuits" / "lockdet.spice").read_text().replace("dnd1 dn vss vss sky130_fd_pr__nfet_01v8 w=1.2",
                                                                       "dnd1 dn vss vss sky130_fd_pr__nfet_01v8 w=2.4")
    assert gate_widths(cell.splitlines(), "dn") != gate_widths(blocks.Blocks.lockdet_pins(), "dn")


def test_transistor_has_junctions_for_its_width():
    line = blocks.transistor("xa", "d", "g", "vss", "p", 2.0)
    assert line.startswith("xa d g vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ")
    assert "ad=0.58 as=0.58 pd=4.58 ps=4.58" in line
