"""Spur bench choice tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("pfdcp", Path(__file__).resolve().parent.parent / "benches" / "pfdcp.py")
pfdcp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pfdcp)


def table(first, step):
    return {band: first + step * band for band in range(16)}


class Counter:
    def __init__(self, freqs):
        self.freqs, self.calls, self.bands = freqs, 0, []

    def __call__(self, bands):
        self.calls += 1
        self.bands += sorted(bands)
        return {band: self.freqs[band] for band in bands}


@pytest.mark.parametrize("first, step, expected", [(5.105e9, -40e6, 3), (4.60e9, 45e6, 9), (5.31e9, -40e6, 8)])
def test_nearest_band_is_found(first, step, expected):
    print(f"pfdcp: bands from {first / 1e9:.3f} GHz in {step / 1e6:+.0f} MHz steps")
    measure = Counter(table(first, step))
    band, freq = pfdcp.nearest_band(measure)
    assert band == expected
    assert freq == measure.freqs[expected]
    assert measure.calls <= 3
    assert len(measure.bands) == len(set(measure.bands))


@pytest.mark.parametrize("low, high, expected", [(4.995e9, 5.010e9, 3), (4.985e9, 5.004e9, 2)])
def test_nearer_of_two_bracketing_bands(low, high, expected):
    freqs = table(5.09e9, -45e6)
    freqs[2], freqs[3] = high, low
    band, _ = pfdcp.nearest_band(Counter(freqs))
    assert band == expected


def test_band_at_the_end_of_the_range():
    band, _ = pfdcp.nearest_band(Counter(table(4.90e9, -40e6)))
    assert band == 0
    band, _ = pfdcp.nearest_band(Counter(table(4.40e9, 40e6)))
    assert band == 15


def test_search_is_bounded():
    # A band 9 only 10 MHz above band 8 sends the first guess to the end of the range
    freqs = table(4.60e9, 40e6)
    freqs[9] = 4.93e9
    measure = Counter(freqs)
    assert pfdcp.nearest_band(measure) == (10, freqs[10])
    assert measure.calls <= 1 + pfdcp.SEARCH_ROUNDS
    with pytest.raises(RuntimeError):
        pfdcp.nearest_band(Counter(freqs), rounds=1)


def test_flat_or_missing_bands_fail():
    with pytest.raises(RuntimeError):
        pfdcp.nearest_band(Counter({band: 5.0e9 for band in range(16)}))
    freqs = table(5.105e9, -40e6)
    freqs[3] = float("nan")
    with pytest.raises(RuntimeError):
        pfdcp.nearest_band(Counter(freqs))
    with pytest.raises(RuntimeError):
        pfdcp.nearest_band(lambda bands: {band: 5.0e9 + band for band in bands if band != 3} | {8: 4.76e9, 9: 4.72e9})


@pytest.mark.parametrize("offsets, expected", [
    ({0.4: -384e-12, 0.9: 3e-12, 1.4: 575e-12}, 1.4),
    ({0.4: -575e-12, 0.9: 3e-12, 1.4: 384e-12}, 0.4),
    ({0.4: 10e-12, 0.9: -30e-12, 1.4: 20e-12}, 0.9),
])
def test_worst_voltage_by_size_of_offset(offsets, expected):
    assert pfdcp.worst_volts(offsets) == expected


def test_unusable_offsets_fail():
    with pytest.raises(RuntimeError):
        pfdcp.worst_volts({0.4: 1e-12, 0.9: 2e-12})
    with pytest.raises(RuntimeError):
        pfdcp.worst_volts({0.4: 1e-12, 0.9: np.nan, 1.4: 2e-12})
    with pytest.raises(RuntimeError):
        pfdcp.worst_volts({0.4: 1e-12, 0.9: 2e-12, 1.4: 2e-9})


def ripple_record(cycles, offset=20e-12, volts=0.9):
    """Detector pins and node P over whole cycles, with a 1 mV ripple at the reference rate."""
    t = np.arange(0.0, pfdcp.FIRST_EDGE + cycles * pfdcp.T_REF, 10e-12)
    phase = (t - pfdcp.FIRST_EDGE) / pfdcp.T_REF
    square = lambda shift: np.where((phase - shift) % 1.0 < 0.5, 1.8, 0.0) * (t >= pfdcp.FIRST_EDGE + shift * pfdcp.T_REF)  # noqa: E731
    pulse = lambda shift: np.where((phase - shift) % 1.0 < 0.05, 1.8, 0.0) * (t >= pfdcp.FIRST_EDGE)  # noqa: E731
    return {"time": t, "v(ref)": square(0.0), "v(fb)": square(offset / pfdcp.T_REF), "v(up)": pulse(0.0),
            "v(dn)": pulse(offset / pfdcp.T_REF), "v(p)": volts + 1e-3 * np.sin(2 * np.pi * phase)}


def test_ripple_is_analysed_after_the_settling_cycles():
    bench = pfdcp.Bench.__new__(pfdcp.Bench)
    bench.vdd = 1.8
    cycles = pfdcp.SETTLE_CYCLES + pfdcp.RECORD_CYCLES + 1
    t, p, start = bench.judge("pass", ripple_record(cycles), 0.9, 20e-12)
    edge = pfdcp.FIRST_EDGE + pfdcp.SETTLE_CYCLES * pfdcp.T_REF
    assert abs(start - (edge - pfdcp.WINDOW_LEAD)) < 20e-12
    assert start + pfdcp.RECORD_CYCLES * pfdcp.T_REF <= t[-1]
    amplitude = pfdcp.spur.spur(t, p, pfdcp.F_REF, start, pfdcp.RECORD_CYCLES, 1e8).amplitudes[0]
    assert abs(amplitude - 1e-3) < 2e-5


def test_short_ripple_record_fails():
    bench = pfdcp.Bench.__new__(pfdcp.Bench)
    bench.vdd = 1.8
    cycles = pfdcp.SETTLE_CYCLES + pfdcp.RECORD_CYCLES
    with pytest.raises(RuntimeError, match="edges"):
        bench.judge("pass", ripple_record(cycles), 0.9, 20e-12)
