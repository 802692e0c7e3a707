"""Real-number model: parameters, linear loop, measurements and short runs."""

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lakcap import gears, model
from lakcap.gears import F_REF, N_DIV

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def nominal():
    return json.loads((CASES / "model_nominal.json").read_text())


def rtl_present():
    return any("module lakcap_ctrl" in path.read_text() for path in (model.ROOT / "rtl").glob("*.sv"))


needs_model = pytest.mark.skipif(not rtl_present(), reason="rtl/lakcap_ctrl.sv is not in this tree")


# Parameter file

def test_params_file_holds_every_key(nominal, tmp_path):
    path = model.write_params(nominal, tmp_path / "params.svh")
    text = path.read_text()
    for key in model.KEYS:
        assert f" {key}" in text
    assert float(re.search(r"localparam real c_int = ([^;]+);", text)[1]) == 1e-11
    assert float(re.search(r"    2: icp_up = ([^;]+);", text)[1]) == 150e-6
    assert float(re.search(r"    42: vco_freq = ([^;]+);", text)[1]) == 5.0e9


@pytest.mark.parametrize("change", [
    lambda p: p.pop("div_delay"),
    lambda p: p.__setitem__("cp_leak", float("nan")),
    lambda p: p.__setitem__("icp_dn", p["icp_dn"][:7]),
    lambda p: p.__setitem__("vco_freq", [row[:4] for row in p["vco_freq"]]),
    lambda p: p.__setitem__("rx", "42k"),
    lambda p: p.__setitem__("c_int", -1e-11),
    lambda p: p.__setitem__("cp_width", [25e-12, 50e-12, 250e-12, 1e-9]),
    lambda p: p.__setitem__("cp_width", [0.0, 250e-12, 25e-12, 1e-9]),
    lambda p: p.__setitem__("cp_gain_up", [[1.0, 0.0, 1.0]] * 8),
    lambda p: p.__setitem__("cp_gain_dn", [[1.0, 1.0]] * 8),
    lambda p: p.__setitem__("cp_gain_dn", [[4.0, 0.25, 1.0]] * 8),
    lambda p: p.__setitem__("cp_lock_q", [0.0] * 7),
])
def test_params_file_refuses_bad_input(nominal, tmp_path, change):
    change(nominal)
    with pytest.raises(ValueError):
        model.write_params(nominal, tmp_path / "params.svh")
    assert not (tmp_path / "params.svh").exists()


# Tuning curve and lock point

def test_curve_reproduces_a_straight_table(nominal):
    assert model.curve(nominal, 8, 0.9) == pytest.approx(5.0e9, abs=1.0)
    assert model.curve(nominal, 8, 0.77) == pytest.approx(5.0e9 - 0.13 * 115e6, abs=1.0)
    assert model.curve(nominal, 8, 0.77, derivative=True) == pytest.approx(115e6, rel=1e-9)
    assert model.curve(nominal, 8, 1.6) == pytest.approx(5.0e9 + 0.7 * 115e6, abs=1.0)


def test_lock_point_of_a_higher_band_sits_lower(nominal):
    assert model.lock_volts(nominal, 8) == pytest.approx(0.9, abs=1e-9)
    assert model.lock_volts(nominal, 7) == pytest.approx(0.9 - 50e6 / 115e6, abs=1e-9)
    assert model.lock_volts(nominal, 9) == pytest.approx(0.9 + 50e6 / 115e6, abs=1e-9)


def test_lock_point_out_of_reach_fails(nominal):
    with pytest.raises(ValueError):
        model.lock_volts(nominal, 0)


# Linear loop

def test_open_loop_matches_the_continuous_loop_well_below_the_reference(nominal):
    """At 100 kHz the sampled loop gain is Icp Z(s) Kvco / (s N) with the passive filter's Z."""
    f = 100e3
    gain, _ = model.loop_gain(nominal, "pass", None, 8, [f])
    s = 2j * math.pi * f
    r, c = nominal["rx"][model.gear_codes("pass")["rx"]], nominal["c_int"]
    cp = model.cnode_at(nominal, 0.9)
    z = (1 + s * r * c) / (s * (c + cp) * (1 + s * r * c * cp / (c + cp)))
    expected = gears.pump_current(model.gear_codes("pass")["icp"]) * z * 115e6 / (s * N_DIV)
    assert abs(gain[0]) == pytest.approx(abs(expected), rel=0.02)
    assert abs(np.angle(gain[0] / expected)) < 0.02


def test_linear_loop_on_the_nominal_set(nominal):
    passive = model.linear_loop(nominal, "pass", {"icp": 2})
    mult = model.linear_loop(nominal, "mult")
    assert passive["bw_mhz"] == pytest.approx(5.23, rel=0.02)
    assert passive["peak_db"] == pytest.approx(0.82, abs=0.05)
    assert mult["bw_mhz"] == pytest.approx(2.34, rel=0.02)
    assert mult["peak_db"] == pytest.approx(0.47, abs=0.05)


def test_more_pump_current_widens_the_loop(nominal):
    low = model.linear_loop(nominal, "pass", {"icp": 1})
    high = model.linear_loop(nominal, "pass", {"icp": 3})
    assert high["bw_mhz"] > 1.5 * low["bw_mhz"]


def test_pump_gain_follows_the_side_of_the_static_error(nominal):
    code = model.gear_codes("pass")["icp"]
    nominal["icp_up"] = [1.02 * x for x in nominal["icp_dn"]]
    nominal["cp_leak"] = 0.0
    assert model.pump_gain(nominal, "pass", model.gear_codes("pass")) == pytest.approx(nominal["icp_dn"][code], rel=1e-9)
    nominal["cp_leak"] = -200e-9
    assert model.pump_gain(nominal, "pass", model.gear_codes("pass")) == pytest.approx(nominal["icp_up"][code], rel=1e-9)
    nominal["buf_offset"] = 10e-3
    assert model.pump_gain(nominal, "mult", model.gear_codes("mult")) == pytest.approx(nominal["icp_dn"][1], rel=1e-9)


def test_pump_gain_is_the_slope_at_the_static_width(nominal):
    codes = model.gear_codes("pass", {"icp": 2})
    code = codes["icp"]
    nominal["cp_gain_up"][code] = [1.3, 1.0, 1.0]
    nominal["cp_gain_dn"][code] = [0.8, 1.0, 1.0]

    # 200 nA out of P over a period is 1.28 fC, which UP alone gives in about 6.5 ps
    nominal["cp_leak"] = -200e-9
    side, width = model.static_pulse(nominal, "pass", codes)
    assert side == "up"
    assert nominal["icp_up"][code] * model.pulse_charge(nominal, "up", code, width) == pytest.approx(1.28e-15, rel=1e-6)
    assert width == pytest.approx(6.4895e-12, rel=1e-3)
    assert model.pump_gain(nominal, "pass", codes) == pytest.approx(1.3128 * nominal["icp_up"][code], rel=1e-3)

    # lock pulses that put 5 fC into P leave DN alone to take it back, in about 41 ps
    nominal["cp_leak"] = 0.0
    nominal["cp_lock_q"][code] = 5e-15
    side, width = model.static_pulse(nominal, "pass", codes)
    assert side == "dn"
    assert width == pytest.approx(40.851e-12, rel=1e-3)
    assert model.pump_gain(nominal, "pass", codes) == pytest.approx(0.86039 * nominal["icp_dn"][code], rel=1e-3)


# Pump charge curve

def test_flat_pulse_table_gives_the_dc_charge(nominal):
    for width in (0.0, 10e-12, 25e-12, 400e-12, 2e-9):
        assert model.pulse_charge(nominal, "up", 2, width) == pytest.approx(width, abs=1e-18)
        assert model.pulse_charge(nominal, "dn", 1, width, derivative=True) == pytest.approx(1.0, rel=1e-9)


def test_pulse_charge_of_a_known_table(nominal):
    """Values of the spline in its moment form, with no curvature at zero width and the last gain at 1 ns."""
    nominal["cp_gain_up"][2] = [1.3, 1.0, 1.0]
    nominal["cp_gain_dn"][2] = [0.8, 1.0, 1.0]

    def up(ps, derivative=False):
        return model.pulse_charge(nominal, "up", 2, ps * 1e-12, derivative) * (1 if derivative else 1e12)

    def dn(ps, derivative=False):
        return model.pulse_charge(nominal, "dn", 2, ps * 1e-12, derivative) * (1 if derivative else 1e12)

    # the measured points stay where they are
    assert (up(25), up(250), up(1000)) == pytest.approx((32.5, 257.5, 1007.5), rel=1e-12)
    assert (dn(25), dn(250), dn(1000)) == pytest.approx((20.0, 245.0, 995.0), rel=1e-12)

    # between them
    assert (up(10), up(100)) == pytest.approx((13.13466, 118.14885), rel=1e-5)
    assert (dn(10), dn(100)) == pytest.approx((7.91023, 87.90076), rel=1e-5)
    assert up(25, True) == pytest.approx(1.26794, rel=1e-4)
    assert dn(25, True) == pytest.approx(0.82137, rel=1e-4)

    # no step in the slope at a knot, and the last gain past the last one
    for knot in (25, 250, 1000):
        assert up(knot - 1e-6, True) == pytest.approx(up(knot + 1e-6, True), abs=1e-6)
        assert dn(knot - 1e-6, True) == pytest.approx(dn(knot + 1e-6, True), abs=1e-6)
    assert up(1500, True) == pytest.approx(1.0, rel=1e-12)
    assert up(1500) == pytest.approx(1507.5, rel=1e-12)


@pytest.mark.parametrize("side, width, gains", [
    ("both", 10e-12, [1.0, 1.0, 1.0]),
    ("up", -1e-12, [1.0, 1.0, 1.0]),
    ("up", float("nan"), [1.0, 1.0, 1.0]),
    ("up", 10e-12, [1.0, -1.0, 1.0]),
    ("up", 10e-12, [1.0, 1.0]),
    ("up", 10e-12, [5.0, 0.21, 5.0]),
])
def test_pulse_charge_refuses_bad_input(nominal, side, width, gains):
    nominal["cp_gain_up"][2] = gains
    with pytest.raises(ValueError):
        model.pulse_charge(nominal, side, 2, width)


def test_bad_gear_or_code_fails(nominal):
    with pytest.raises(ValueError):
        model.linear_loop(nominal, "fast")
    with pytest.raises(ValueError):
        model.linear_loop(nominal, "pass", {"icp": 8})


# Measurements

def test_response_figures_of_known_responses():
    freqs = np.geomspace(0.1e6, 20e6, 40)
    first_order = -10 * np.log10(1 + (freqs / 3e6) ** 2)
    bw, peak = model.response_figures(freqs, first_order)
    assert bw == pytest.approx(3e6 * math.sqrt(10 ** 0.3 - 1), rel=0.01)
    assert peak == pytest.approx(first_order[0], abs=1e-9)

    # second order with damping 0.3 peaks at 1 / (2 z sqrt(1 - z^2))
    zeta, fn = 0.3, 2e6
    u = freqs / fn
    second = -10 * np.log10((1 - u ** 2) ** 2 + (2 * zeta * u) ** 2)
    bw, peak = model.response_figures(freqs, second)
    assert peak == pytest.approx(20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2))), abs=0.05)
    assert bw > fn


@pytest.mark.parametrize("freqs, gains", [
    ([1e6, 2e6], [0.0, -4.0]),
    ([1e6, 3e6, 2e6], [0.0, -1.0, -4.0]),
    ([1e6, 2e6, 3e6], [0.0, float("nan"), -4.0]),
    ([1e6, 2e6, 3e6], [0.0, -1.0, -2.0]),
])
def test_response_figures_refuse_bad_input(freqs, gains):
    with pytest.raises(ValueError):
        model.response_figures(freqs, gains)


def test_measured_transfer_of_a_scaled_delayed_copy():
    window = 512
    k = np.arange(window + 100)
    ref = 2e-12 * np.sin(2 * np.pi * 9 * k / window)
    fb = 0.5 * 2e-12 * np.sin(2 * np.pi * 9 * (k - 3) / window)
    gain = model.measured_transfer(ref, fb, [9], window)[0]
    assert abs(gain) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(gain) == pytest.approx(-2 * np.pi * 9 * 3 / window, abs=1e-6)
    with pytest.raises(ValueError):
        model.measured_transfer(ref[:100], fb[:100], [9], window)


def test_worst_in_both_orders():
    assert model.worst([1.2, 0.7]) == 1.2
    assert model.worst([0.7, 1.2]) == 1.2
    cases = [{"relock_us": 0.9}, {"relock_us": 1.1}]
    assert model.worst(cases, key=lambda c: c["relock_us"])["relock_us"] == 1.1
    assert model.worst(cases[::-1], key=lambda c: c["relock_us"])["relock_us"] == 1.1
    with pytest.raises(ValueError):
        model.worst([])


# Printed output

def test_output_parser_takes_known_lines():
    records = model.parse_output("start 12.5\nref 3 19.3 0.9\nfb 19.31\nevent locked 100.0 1\nupdates = 7\nend\n")
    assert records["ref"] == [("3", "19.3", "0.9")]
    assert model.figures(records) == {"updates": 7.0}


@pytest.mark.parametrize("text", ["ref 3 19.3 0.9\n", "ref 3 19.3 0.9\nVCD info: dumping\nend\n", "",
                                  "updates = nan\nend\n"])
def test_output_parser_refuses_garbled_or_cut_output(text):
    with pytest.raises(ValueError):
        model.parse_output(text)


def test_relock_times_from_events():
    events = [("gear", 1e-6, 1.0), ("outage", 2e-6, 0.90), ("locked", 2.05e-6, 0.0), ("gear", 2.05e-6, 0.0),
              ("return", 2.2e-6, 0.85), ("locked", 2.9e-6, 1.0), ("relock", 2.91e-6, 1.0)]
    (time_s, droop), = model.relock_times(events)
    assert time_s == pytest.approx(0.7e-6)
    assert droop == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        model.relock_times(events[:5])


def dropout_events(start, gap, relock_s, falls=True):
    """Events of one case whose lock still reads high at the return, as the model bench prints them."""
    back = start + gap + 6.4e-9
    events = [("outage", start, 0.80), ("return", back, 0.83)]
    if falls:
        events += [("locked", back + 0.1e-6, 0.0), ("gear", back + 0.11e-6, 0.0), ("locked", back + relock_s, 1.0)]
    return events + [("relock", back + relock_s + 1e-9, 1.0), ("track", back + relock_s + 0.3e-6, 1.0)]


def test_relock_times_of_a_dropout_run_to_the_lock_after_its_fall():
    events = [("gear", 1e-6, 1.0)] + dropout_events(3e-6, 6.4e-9, 0.71e-6) + dropout_events(8e-6, 12.8e-9, 0.93e-6)
    times = model.relock_times(events)
    assert [time_s for time_s, _ in times] == pytest.approx([0.71e-6, 0.93e-6])


def test_relock_times_fail_when_lock_never_falls_after_a_dropout():
    events = [("gear", 1e-6, 1.0)] + dropout_events(3e-6, 6.4e-9, 0.71e-6, falls=False)
    with pytest.raises(ValueError):
        model.relock_times(events)
    # A later case's lock must not stand in for it
    events += dropout_events(8e-6, 200e-9, 0.70e-6)
    with pytest.raises(ValueError):
        model.relock_times(events)


def fake_relock_bench(seconds_by_outage_ns, calls):
    """A stand-in for run_bench that prints one dropout a case, relocking in the time given for its gap."""
    def run(params, folder, bench, settings, tables):
        calls.append((Path(folder).name, settings["case_count"], tables))
        events = [("gear", 1e-6, 1.0)]
        for i, (outage_ns, phase) in enumerate(zip(tables["outage_ns"], tables["case_phase"])):
            gap = (outage_ns + phase * 6.4) * 1e-9
            events += dropout_events(5e-6 + 10e-6 * i, gap, seconds_by_outage_ns[round(outage_ns, 1)])
        text = [f"event {name} {t * 1e9:.6f} {value:g}" for name, t, value in events]
        return model.parse_output("\n".join(text + ["end"])), 1.0
    return run


@pytest.mark.parametrize("slow_missing", [True, False])
def test_relock_runs_one_and_two_missing_edges_and_takes_the_worst(monkeypatch, slow_missing):
    seconds = {200.0: 0.80e-6, 6.4: 0.70e-6, 12.8: 0.70e-6}
    seconds[12.8 if slow_missing else 200.0] = 1.20e-6
    calls = []
    monkeypatch.setattr(model, "run_bench", fake_relock_bench(seconds, calls))
    result = model.relock({}, folder="unused", outages=(200e-9,), phases=(0.0, 0.5))
    missing_run = [call for call in calls if call[0] == "missing"]
    assert len(calls) == 2 and len(missing_run) == 1
    _, count, tables = missing_run[0]
    assert count == 2
    assert tables["outage_ns"] == pytest.approx([6.4, 12.8])
    assert tables["case_phase"] == pytest.approx([model.MISSING_PHASE] * 2)
    assert result["relock_us"] == pytest.approx(1.20)
    slowest = max(result["cases"], key=lambda case: case["relock_us"])
    assert slowest["missing"] == (2 if slow_missing else 0)
    # The droop comes from the outages alone
    assert result["droop_v"] == pytest.approx(0.03)
    assert [case["droop_v"] for case in result["cases"] if case["missing"]] == [None, None]


def test_relock_fails_when_a_missing_edge_case_does_not_run(monkeypatch):
    calls = []
    run = fake_relock_bench({200.0: 0.8e-6, 6.4: 0.7e-6, 12.8: 0.7e-6}, calls)

    def short(params, folder, bench, settings, tables):
        if Path(folder).name == "missing":
            tables = {key: values[:1] for key, values in tables.items()}
        return run(params, folder, bench, settings, tables)
    monkeypatch.setattr(model, "run_bench", short)
    with pytest.raises(ValueError):
        model.relock({}, folder="unused", outages=(200e-9,), phases=(0.0,))
    with pytest.raises(ValueError):
        model.relock({}, folder="unused", outages=(), missing=())
    with pytest.raises(ValueError):
        model.relock({}, folder="unused", missing=(0,))


def test_cold_lock_time_from_events():
    events = [("release", 20e-9, None), ("gear", 10.1e-6, 1.0), ("track", 10.11e-6, 1.0), ("held", 12e-6, 1.0)]
    assert model.cold_lock_time(events) == pytest.approx(10.1e-6 - 20e-9)
    with pytest.raises(ValueError):
        model.cold_lock_time(events[:3] + [("held", 12e-6, 0.0)])


# Model runs

def test_missing_control_logic_fails(nominal, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "CTRL_SOURCES", [tmp_path / "none.sv"])
    with pytest.raises(FileNotFoundError):
        model.step_response(nominal, "pass", folder=tmp_path / "run", stop_s=0.1e-6)


@needs_model
def test_missing_edge_returning_late_relocks_from_a_restarted_divider(nominal, tmp_path):
    print("running one missing edge in the model, returning late at the slowest phase")
    result = model.relock(nominal, folder=tmp_path / "relock", outages=(), missing=(1,))
    (case,) = result["cases"]
    print(case)
    # Expect about 0.7 us from a restarted div16, where the shifted phase itself took 1.24 us
    assert case["missing"] == 1 and case["phase"] == model.MISSING_PHASE
    assert 0.4 < case["relock_us"] < 1.0


@needs_model
def test_step_is_corrected_in_the_right_direction(nominal, tmp_path):
    result = model.step_response(nominal, "pass", step_s=0.5e-9, stop_s=1.0e-6, folder=tmp_path / "step")
    errors = result["errors_s"]
    assert errors[0] == pytest.approx(0.5e-9, abs=20e-12)
    assert result["vctrl"][3] > result["vctrl"][0]
    assert abs(errors[-1]) < 0.1 * errors[0]


@needs_model
def test_pulse_gain_scales_the_first_correction(nominal, tmp_path):
    full = model.step_response(nominal, "pass", step_s=0.5e-9, stop_s=0.1e-6, folder=tmp_path / "full")
    nominal["cp_gain_up"] = [[0.5, 0.5, 0.5]] * 8
    half = model.step_response(nominal, "pass", step_s=0.5e-9, stop_s=0.1e-6, folder=tmp_path / "half")
    moved_full = full["vctrl"][1] - full["vctrl"][0]
    moved_half = half["vctrl"][1] - half["vctrl"][0]
    print(f"first move {moved_full * 1e3:.3f} mV with the DC current, {moved_half * 1e3:.3f} mV at half")
    assert moved_full > 0
    assert moved_half / moved_full == pytest.approx(0.5, abs=0.05)


def test_model_pump_delivers_the_smooth_charge(nominal, tmp_path):
    """UP and DN alone for 10, 25 and 100 ps, each followed by the overlap, on the table of the test above."""
    nominal["cp_gain_up"][2] = [1.3, 1.0, 1.0]
    nominal["cp_gain_dn"][2] = [0.8, 1.0, 1.0]
    nominal["cp_lock_q"][2] = 1.5e-15
    model.write_params(nominal, tmp_path / "params.svh")
    image = tmp_path / "cp_charge.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(image), str(CASES / "cp_charge_tb.sv"),
                    str(model.MODEL_DIR / "cp.sv")], check=True)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    charges = model.figures(model.parse_output(ran.stdout))
    print(" ".join(f"{name} {value * 1e15:.4f} fC" for name, value in sorted(charges.items())))
    for k, (up_ps, dn_ps) in enumerate([(13.13466, 7.91023), (32.5, 20.0), (118.14885, 87.90076)]):
        assert charges[f"up{k}"] == pytest.approx(nominal["icp_up"][2] * up_ps * 1e-12, rel=1e-5)
        assert charges[f"dn{k}"] == pytest.approx(nominal["icp_dn"][2] * dn_ps * 1e-12, rel=1e-5)


@needs_model
def test_lock_charge_moves_the_static_error(nominal, tmp_path):
    # 1.5 fC into P on every lock cycle must be taken back by DN alone, 7.5 ps at 200 uA
    nominal["cp_leak"] = 0.0
    base = model.step_response(nominal, "pass", step_s=0.1e-9, stop_s=1.5e-6, folder=tmp_path / "base")
    nominal["cp_lock_q"] = [1.5e-15] * 8
    moved = model.step_response(nominal, "pass", step_s=0.1e-9, stop_s=1.5e-6, folder=tmp_path / "moved")
    shift = np.mean(moved["errors_s"][-16:]) - np.mean(base["errors_s"][-16:])
    print(f"static error moved by {shift * 1e12:.2f} ps")
    assert shift == pytest.approx(-1.5e-15 / nominal["icp_dn"][model.gear_codes("pass")["icp"]], abs=2e-12)


@needs_model
@pytest.mark.parametrize("case, gear", [("nominal", "pass"), ("nominal", "mult"), ("slow", "mult")])
def test_model_transfer_agrees_with_the_linear_loop(case, gear, tmp_path):
    params = json.loads((CASES / f"model_{case}.json").read_text())
    result = model.transfer(params, gear, folder=tmp_path / gear)
    assert result["bw_mhz"] == pytest.approx(result["linear_bw_mhz"], rel=0.10)
    assert result["peak_db"] == pytest.approx(result["linear_peak_db"], rel=0.10, abs=0.05)
    assert np.max(np.abs(result["model_db"] - result["linear_db"])) < 0.1


@pytest.mark.parametrize("offset_ps, skip, flags, misses", [
    (0, -1, 0, 0),
    (150, -1, 0, 0),
    (-150, -1, 9, 0),
    (300, -1, 9, 0),
    (-60, -1, 0, 0),
    (0, 4, 2, 1),
])
def test_lock_detector_thresholds_each_way(nominal, tmp_path, offset_ps, skip, flags, misses):
    """A 150 ps lag passes the 200 ps lag threshold and a 150 ps lead fails the 100 ps one."""
    nominal["lockdet_lead"] = 100e-12
    nominal["lockdet_lag"] = 200e-12
    model.write_params(nominal, tmp_path / "params.svh")
    image = tmp_path / "lockdet.vvp"
    sources = [CASES / "lockdet_tb.sv", model.MODEL_DIR / "pfd.sv", model.MODEL_DIR / "lockdet.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), f"-DOFFSET={offset_ps}", f"-DSKIP={skip}",
                    "-o", str(image)] + [str(path) for path in sources], check=True)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    counts = model.figures(model.parse_output(ran.stdout))
    assert counts == {"flags": flags, "misses": misses}
