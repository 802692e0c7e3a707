"""Filter area budget."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import filter_area  # noqa: E402

CASE = pathlib.Path(__file__).parent / "cases" / "lf_area.spice"


def test_known_areas():
    mims, legs = filter_area.filter_parts(CASE.read_text())
    assert mims == {"xc": pytest.approx(100.0), "xcp0": pytest.approx(6.0)}
    multiplier, passive = filter_area.budget(mims, legs, 40.0)
    assert multiplier["RX ladder"] == pytest.approx(1.3175 * 15.82)
    assert multiplier["RY ladder"] == pytest.approx(1.3175 * 10.0)
    assert sum(multiplier.values()) == pytest.approx(100 + 6 + 1.3175 * 25.82 + 40)
    assert passive["main MIM"] == pytest.approx(500.0)
    assert sum(passive.values()) == pytest.approx(500 + 6 + 1.3175 * 15.82)


def test_delay_capacitor_left_out():
    mims, _ = filter_area.filter_parts(CASE.read_text())
    assert "xc" in mims and mims["xc"] == pytest.approx(100.0)


def test_missing_filter_fails():
    with pytest.raises(ValueError):
        filter_area.filter_parts(CASE.read_text(), name="nolf")


def test_garbled_size_fails():
    text = CASE.read_text().replace("w=10 l=10", "w=ten l=10")
    with pytest.raises(ValueError):
        filter_area.filter_parts(text)
