"""Phase error and lock check tests."""

import numpy as np
import pytest

from lakcap.phase import (agreement, correction_sign, cycles_per_period, lock_figure, phase_errors,
                          ringing_cycles, settling)

REF_PERIOD = 6.4e-9


def ref_edges(count=40):
    return 1e-9 + REF_PERIOD * np.arange(count)


def test_late_and_early_feedback():
    ref = ref_edges()
    np.testing.assert_allclose(phase_errors(ref, ref + 10e-12), 10e-12, atol=1e-16)
    np.testing.assert_allclose(phase_errors(ref, ref - 25e-12), -25e-12, atol=1e-16)


def test_pairs_with_the_nearest_edge():
    ref = ref_edges(4)
    fb = np.concatenate(([ref[0] - 3.0e-9], ref + 1e-9, [ref[-1] + 3.3e-9]))
    np.testing.assert_allclose(phase_errors(ref, fb), 1e-9, atol=1e-16)
    fb = np.concatenate((ref[:2] - 3.0e-9, ref[2:] + 3.0e-9))
    np.testing.assert_allclose(phase_errors(ref, fb), [-3e-9, -3e-9, 3e-9, 3e-9],
                               atol=1e-16)


def test_unpaired_reference_edge_raises():
    ref = ref_edges(5)
    with pytest.raises(ValueError, match="no feedback edge"):
        phase_errors(ref, ref[:-1])
    with pytest.raises(ValueError, match="no feedback edge"):
        phase_errors(ref, ref + 3.3e-9)
    with pytest.raises(ValueError, match="no feedback"):
        phase_errors(ref, [])
    with pytest.raises(ValueError):
        phase_errors(ref[:1], ref[:1])
    with pytest.raises(ValueError, match="NaN"):
        phase_errors(ref, np.where(ref > 2e-9, np.nan, ref))


def test_lock_figure_takes_the_largest_error_in_either_order():
    errors = np.zeros(48)
    errors[-16] = -30e-12
    errors[-1] = 12e-12
    errors[-20] = 50e-12
    last, change = lock_figure(errors)
    assert last == pytest.approx(30e-12)
    assert change == pytest.approx(20e-12)

    errors = np.zeros(48)
    errors[-16] = 12e-12
    errors[-1] = -30e-12
    errors[-32] = 8e-12
    last, change = lock_figure(errors)
    assert last == pytest.approx(30e-12)
    assert change == pytest.approx(22e-12)


def test_lock_figure_window_and_length():
    errors = np.concatenate((np.full(8, 40e-12), np.full(8, -5e-12)))
    assert lock_figure(errors, window=8) == pytest.approx((5e-12, 35e-12))
    with pytest.raises(ValueError, match="at least 32"):
        lock_figure(np.zeros(31))
    with pytest.raises(ValueError, match="window"):
        lock_figure(np.zeros(40), window=0)
    with pytest.raises(ValueError, match="NaN"):
        lock_figure(np.full(32, np.nan))


def test_cycles_per_period():
    vco = np.arange(0, 200) * 200e-12 + 13e-12
    fb = vco[5:200:32] + 80e-12
    assert cycles_per_period(vco, fb) == [32] * 6
    assert cycles_per_period(np.delete(vco, 60), fb) == [32, 31, 32, 32, 32, 32]
    assert cycles_per_period(vco[::2], fb) == [16] * 6

    # A feedback edge that falls on a VCO edge does not add or drop a cycle
    assert cycles_per_period(vco, [vco[5] - 3e-12, vco[37] + 0.2e-12]) == [32]
    assert cycles_per_period(vco, [vco[5] + 0.2e-12, vco[37] - 3e-12]) == [32]

    # A period that is no whole number of cycles is not counted
    with pytest.raises(ValueError, match="whole number"):
        cycles_per_period(vco, [vco[5], vco[37] + 80e-12])


def test_cycles_per_period_needs_covering_edges():
    vco = np.arange(0, 200) * 200e-12
    fb = vco[5:200:32] + 80e-12
    with pytest.raises(ValueError, match="span"):
        cycles_per_period(vco[10:], fb)
    with pytest.raises(ValueError, match="span"):
        cycles_per_period(vco[:150], fb)
    with pytest.raises(ValueError, match="at least 2"):
        cycles_per_period(vco, fb[:1])


@pytest.mark.parametrize("before, after, offset, kvco, sign", [
    (0.90, 0.91, 1, 1, 1),
    (0.90, 0.89, 1, 1, -1),
    (0.90, 0.89, -1, 1, 1),
    (0.90, 0.91, -1, 1, -1),
    (0.90, 0.89, 1, -1, 1),
    (0.90, 0.91, -1, -1, 1),
])
def test_correction_sign(before, after, offset, kvco, sign):
    assert correction_sign(before, after, offset, kvco) == sign


def test_correction_sign_rejects_bad_input():
    with pytest.raises(ValueError, match="did not move"):
        correction_sign(0.9, 0.9, 1, 1)
    with pytest.raises(ValueError, match="offset_sign"):
        correction_sign(0.9, 1.0, 0, 1)
    with pytest.raises(ValueError, match="kvco_sign"):
        correction_sign(0.9, 1.0, 1, 2)
    with pytest.raises(ValueError, match="NaN"):
        correction_sign(np.nan, 1.0, 1, 1)


# Settling judgement

def ringing(cycles, amplitude, period, decay, static=12e-12):
    """A phase step response that rings about a static error, decaying by decay each ringing period."""
    k = np.arange(cycles)
    return static + amplitude * np.exp(np.log(decay) * k / period) * np.cos(2 * np.pi * k / period)


def test_ringing_record_fails():
    # The ss passive case of the first loop: 147 ps peak to peak, period 36 cycles, 15 % lost a period
    errors = ringing(190, 200e-12, 36, 0.85)
    judged = settling(errors, 48)
    assert not judged.settled
    assert judged.ripple > 10e-12
    assert judged.ripple < judged.ripple_before


def test_settled_record_passes_with_its_mean_as_static_error():
    errors = ringing(190, 500e-12, 36, 0.1)
    judged = settling(errors, 48)
    assert judged.settled
    assert judged.mean == pytest.approx(12e-12, abs=0.5e-12)
    assert judged.ripple < 10e-12


def test_small_ripple_that_grows_fails():
    # Unequal windows in both orders: growing fails, decaying passes
    quiet, louder = np.full(48, 5e-12), np.full(48, 5e-12)
    quiet[::2] += 2e-12
    louder[::2] += 6e-12
    assert not settling(np.concatenate((quiet, louder)), 48).settled
    assert settling(np.concatenate((louder, quiet)), 48).settled


def test_flat_record_at_the_noise_floor_passes_in_both_orders():
    # The ff multiplier run of the drawn cell's schematic: 1.26 ps, then 1.27 ps over the last window
    first, second = np.full(101, -22.6e-12), np.full(101, -22.6e-12)
    first[::7] += 1.26e-12
    second[::5] += 1.27e-12
    assert settling(np.concatenate((first, second)), 101).settled
    assert settling(np.concatenate((second, first)), 101).settled


def test_steady_ripple_above_the_noise_floor_fails():
    # A ring that holds 3 ps peak to peak over both windows has not decayed
    steady = np.full(96, 5e-12)
    steady[::2] += 3e-12
    assert not settling(steady, 48).settled


def test_settling_window_and_length():
    with pytest.raises(ValueError, match="two windows"):
        settling(np.zeros(95), 48)
    with pytest.raises(ValueError, match="window"):
        settling(np.zeros(100), 1)
    with pytest.raises(ValueError, match="NaN"):
        settling(np.full(100, np.nan), 48)


# Model against transistors

def test_agreement_is_the_largest_difference_over_the_step():
    step = 0.5e-9
    measured = step * np.exp(-np.arange(100) / 20)
    model = measured.copy()
    model[30] += 40e-12
    assert agreement(measured, model, step) == pytest.approx(0.08)
    assert agreement(model, measured, step) == pytest.approx(0.08)
    assert agreement(measured, model[:50], step) == pytest.approx(0.08)


def test_agreement_needs_records_that_start_at_the_step():
    step = 0.5e-9
    record = step * np.exp(-np.arange(100) / 20)
    with pytest.raises(ValueError, match="starts at"):
        agreement(record[10:], record, step)
    with pytest.raises(ValueError, match="starts at"):
        agreement(record, -record, step)
    with pytest.raises(ValueError, match="fewer than 2"):
        agreement(record[:1], record, step)


def test_ringing_period_of_a_step_response():
    assert ringing_cycles(ringing(300, 500e-12, 36, 0.3)) == pytest.approx(36, rel=0.1)
    assert ringing_cycles(ringing(300, 500e-12, 80, 0.3)) == pytest.approx(80, rel=0.1)
    assert ringing_cycles(500e-12 * np.exp(-np.arange(300) / 30)) == 0
    with pytest.raises(ValueError, match="too few"):
        ringing_cycles(np.zeros(4))
