"""Tests of the VCO tuning table helpers."""

import importlib.util
from pathlib import Path

import pytest

from lakcap import tuning

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def line_band(f_start, slope, voltages=(0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4)):
    return [(v, f_start + slope * (v - 0.4)) for v in voltages]


def write(tmp_path, table, name="table.txt"):
    path = tmp_path / name
    tuning.write_table(table, path)
    return path


def load_post():
    spec = importlib.util.spec_from_file_location("vco_post", ROOT / "benches" / "vco_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# reading

def test_read_good_case():
    print("reading the three-band case")
    table = tuning.read_table(CASES / "vco_good.txt")
    assert sorted(table) == [0, 1, 2]
    assert table[1] == [(0.4, 4.90e9), (0.9, 4.95e9), (1.4, 5.00e9)]


def test_round_trip(tmp_path):
    table = {0: line_band(5.0e9, 150e6), 1: line_band(4.9e9, 140e6)}
    again = tuning.read_table(write(tmp_path, table))
    assert again.keys() == table.keys()
    assert again[1][-1][1] == pytest.approx(4.9e9 + 140e6, rel=1e-6)


@pytest.mark.parametrize("name", ["vco_garbled.txt", "vco_nan.txt", "vco_noheader.txt"])
def test_bad_case_raises(name):
    print(f"checking that {name} is refused")
    with pytest.raises(ValueError):
        tuning.read_table(CASES / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        tuning.read_table(tmp_path / "absent.txt")


def test_empty_and_gapped_tables_raise(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("band vctrl_v freq_hz\n")
    with pytest.raises(ValueError):
        tuning.read_table(empty)
    with pytest.raises(ValueError):
        tuning.read_table(write(tmp_path, {0: line_band(5.0e9, 1e8), 2: line_band(4.9e9, 1e8)}))


def test_short_row_and_negative_frequency_raise(tmp_path):
    for text in ["band vctrl_v freq_hz\n0 0.4\n", "band vctrl_v freq_hz\n0 0.4 -5e9\n0 1.4 5e9\n"]:
        path = tmp_path / "bad.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            tuning.read_table(path)


# coverage and overlap

def test_f_low_and_f_high():
    table = tuning.read_table(CASES / "vco_good.txt")
    assert tuning.f_low(table) == pytest.approx(4.80e9)
    assert tuning.f_high(table) == pytest.approx(5.10e9)


def test_window_must_be_spanned():
    with pytest.raises(ValueError):
        tuning.span([(0.4, 5.0e9), (1.0, 5.1e9)])


def test_points_outside_window_are_ignored():
    points = [(0.2, 4.0e9), (0.4, 5.0e9), (1.4, 5.1e9), (1.6, 6.0e9)]
    assert tuning.span(points) == (5.0e9, 5.1e9)


def test_overlap_is_share_of_narrower_band():
    assert tuning.overlap((0.0, 10.0), (6.0, 20.0)) == pytest.approx(0.4)
    assert tuning.overlap((6.0, 20.0), (0.0, 10.0)) == pytest.approx(0.4)


def test_gap_gives_negative_overlap():
    assert tuning.overlap((0.0, 10.0), (12.0, 20.0)) == pytest.approx(-0.25)
    assert tuning.overlap((12.0, 20.0), (0.0, 10.0)) == pytest.approx(-0.25)


def test_overlap_min_finds_worst_first_and_last():
    # bands falling in frequency with the code, spans of 150 MHz
    steps_first = [130e6, 50e6]    # overlaps 20/150 then 100/150
    steps_last = [50e6, 130e6]
    for steps, worst in [(steps_first, 0), (steps_last, 1)]:
        table, start = {}, 5.2e9
        for band in range(3):
            table[band] = line_band(start, 150e6)
            if band < 2:
                start -= steps[band]
        shares = tuning.overlaps(table)
        assert min(shares, key=shares.get) == worst
        assert tuning.overlap_min(table) == pytest.approx(20 / 150)


def test_overlap_min_negative_for_a_gap():
    table = {0: line_band(5.2e9, 100e6), 1: line_band(5.0e9, 100e6), 2: line_band(4.95e9, 100e6)}
    assert tuning.overlap_min(table) == pytest.approx(-1.0)


def test_overlap_min_needs_two_bands():
    with pytest.raises(ValueError):
        tuning.overlap_min({0: line_band(5.0e9, 1e8)})


# gain

def test_kvco_known_slope_and_sign():
    assert tuning.kvco(line_band(5.0e9, 150e6)) == pytest.approx(150e6)
    assert tuning.kvco(line_band(5.0e9, -150e6)) == pytest.approx(-150e6)


def test_kvco_spread_both_orders():
    rising = [(0.4, 5.0e9), (0.9, 5.05e9), (1.4, 5.15e9)]      # 100 then 200 MHz/V
    falling = [(0.4, 5.0e9), (0.9, 5.1e9), (1.4, 5.15e9)]      # 200 then 100 MHz/V
    for points in (rising, falling):
        assert tuning.kvco(points) == pytest.approx(150e6)
        assert tuning.kvco_spread(points) == pytest.approx(1 / 3)


def test_kvco_spread_flat_band_is_zero():
    assert tuning.kvco_spread(line_band(5.0e9, 150e6)) == pytest.approx(0.0, abs=1e-9)


def test_kvco_spread_of_dead_band_raises():
    with pytest.raises(ValueError):
        tuning.kvco_spread(line_band(5.0e9, 0.0))


# band choice

def test_nearest_band_and_vctrl():
    table = tuning.read_table(CASES / "vco_good.txt")
    assert tuning.nearest_band(table, 4.96e9) == 1
    assert tuning.nearest_band(table, 5.04e9) == 0
    assert tuning.vctrl_for(table[1], 4.96e9) == pytest.approx(1.0)
    assert tuning.vctrl_for(table[2], 5.0e9) is None


def test_frequency_at_outside_raises():
    with pytest.raises(ValueError):
        tuning.frequency_at(line_band(5.0e9, 1e8), 1.6)


# post script

def test_post_reads_node_capacitance(tmp_path):
    post = load_post()
    path = tmp_path / "cnode.txt"
    path.write_text("band vctrl_v cnode_f\n7 0.4 3.1e-13\n7 0.9 2.0e-13\n7 1.4 1.2e-13\n")
    found = post.read_cnode(path, 7)
    assert found[0.9] == pytest.approx(2.0e-13)
    with pytest.raises(ValueError):
        post.read_cnode(path, 6)


@pytest.mark.parametrize("rows", ["7 0.4 3.1e-13\n7 0.9 2.0e-13\n", "7 0.4 3.1e-13\n7 0.9 nan\n7 1.4 1e-13\n", "7 0.4 3e-13\n7 0.9\n"])
def test_post_refuses_incomplete_capacitance(tmp_path, rows):
    post = load_post()
    path = tmp_path / "cnode.txt"
    path.write_text("band vctrl_v cnode_f\n" + rows)
    with pytest.raises(ValueError):
        post.read_cnode(path, 7)


def test_post_reads_wave_figures(tmp_path):
    print("reading a complete centre-band run")
    post = load_post()
    path = tmp_path / "wave.txt"
    path.write_text("name value\namp_v 0.49\npeak_v 1.75\ncm_v 1.2\nidd_ma 6.1\nsettle_mhz -0.8\n")
    found = post.read_wave(path)
    assert found["amp_v"] == pytest.approx(0.49)
    assert found["settle_mhz"] == pytest.approx(-0.8)


@pytest.mark.parametrize("rows", ["amp_v nan\n", "amp_v 0.49\npeak_v 1.75\ncm_v 1.2\nidd_ma 6.1\n", "amp_v 0.49 1\n",
                                  "amp_v 0\npeak_v 1.6\ncm_v 1.2\nidd_ma 6.1\nsettle_mhz 0\n"])
def test_post_refuses_bad_wave_table(tmp_path, rows):
    print("checking that a failed or incomplete centre-band run is refused")
    post = load_post()
    path = tmp_path / "wave.txt"
    path.write_text("name value\n" + rows)
    with pytest.raises(ValueError):
        post.read_wave(path)


def test_post_refuses_missing_wave_table(tmp_path):
    post = load_post()
    with pytest.raises(OSError):
        post.read_wave(tmp_path / "absent.txt")


# lock point

def test_lock_point_known_slope():
    print("placing the lock point on a curve of 100, 200, 100 and 40 MHz/V segments")
    points = [(0.4, 4.900e9), (0.65, 4.925e9), (0.9, 4.975e9), (1.15, 5.000e9), (1.4, 5.010e9)]
    vctrl, slope = tuning.lock_point(points, 4.95e9)
    assert vctrl == pytest.approx(0.775)
    assert slope == pytest.approx(200e6)
    vctrl, slope = tuning.lock_point(points, 4.9875e9)
    assert vctrl == pytest.approx(1.025)
    assert slope == pytest.approx(100e6)
    vctrl, slope = tuning.lock_point(points, 4.9125e9)
    assert vctrl == pytest.approx(0.525)
    assert slope == pytest.approx(100e6)


def test_lock_point_between_midpoints_and_outside():
    points = [(0.4, 4.90e9), (0.9, 4.95e9), (1.4, 5.05e9)]     # 100 then 200 MHz/V, midpoints 0.65 and 1.15
    _, slope = tuning.lock_point(points, 4.975e9)               # at 1.025 V
    assert slope == pytest.approx(100e6 + 100e6 * (1.025 - 0.65) / 0.5)
    assert tuning.lock_point(points, 5.2e9) == (None, None)
    assert tuning.lock_point(points, 4.8e9) == (None, None)


# stress and drift tables

def test_post_stress_picks_largest_in_both_orders(tmp_path):
    print("finding the largest terminal-pair voltage")
    post = load_post()
    path = tmp_path / "stress.txt"
    for rows, worst in [("band0 tank 1.80\nband15 switch_gd 1.90\n", ("band15", "switch_gd")),
                        ("band0 tank 1.90\nband15 switch_gd 1.80\n", ("band0", "tank"))]:
        path.write_text("case device volts\n" + rows)
        volts, case, device = post.read_stress(path)
        assert volts == pytest.approx(1.90)
        assert (case, device) == worst


@pytest.mark.parametrize("rows", ["band0 tank 1.8\n", "band0 tank nan\nband15 tank 1.8\n", "band0 tank\nband15 tank 1.8\n"])
def test_post_refuses_bad_stress_table(tmp_path, rows):
    post = load_post()
    path = tmp_path / "stress.txt"
    path.write_text("case device volts\n" + rows)
    with pytest.raises(ValueError):
        post.read_stress(path)


def test_post_reads_drift(tmp_path):
    print("reading the centre band at three temperatures")
    post = load_post()
    path = tmp_path / "drift.txt"
    path.write_text("temp_c band freq_hz\n-40 7 5.004e9\n27 7 5.000e9\n125 7 4.990e9\n")
    found = post.read_drift(path, 7)
    assert max(found.values()) - min(found.values()) == pytest.approx(14e6)
    assert found[-40] == pytest.approx(5.004e9)
    with pytest.raises(ValueError):
        post.read_drift(path, 8)


@pytest.mark.parametrize("rows", ["-40 7 5e9\n125 7 5e9\n", "-40 7 5e9\n27 7 nan\n125 7 5e9\n", "-40 7\n27 7 5e9\n125 7 5e9\n"])
def test_post_refuses_bad_drift_table(tmp_path, rows):
    post = load_post()
    path = tmp_path / "drift.txt"
    path.write_text("temp_c band freq_hz\n" + rows)
    with pytest.raises(ValueError):
        post.read_drift(path, 7)


def test_post_points_centre_band_needs_all_five():
    post = load_post()
    edges = {band: [(0.4, 4.80e9 + band * 0.04e9), (0.9, 4.90e9 + band * 0.04e9), (1.4, 5.00e9 + band * 0.04e9)]
             for band in range(4)}
    table = {band: list(points) for band, points in edges.items()}
    table[2] = sorted(table[2] + [(0.65, 4.94e9), (1.15, 5.02e9)])
    assert post.check_points(table) == 2
    with pytest.raises(ValueError, match="all five|expected points at"):
        post.check_points(edges)
    table[1] = [point for point in table[1] if point[0] != 1.4]
    with pytest.raises(ValueError, match="band 1"):
        post.check_points(table)
