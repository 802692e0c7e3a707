"""Phase error and lock checks."""

from typing import NamedTuple

import numpy as np

from lakcap.edges import _series, period_stats

# Peak-to-peak phase error that a settled settling run still shows from its time grid
NOISE_FLOOR = 2e-12


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference time for every reference edge.

    Each reference edge is paired with the nearest feedback edge, which
    must lie within half the mean reference period. Positive means the
    feedback is late. Trim the reference edges to the span the feedback
    covers, because an unpaired reference edge raises.
    """
    ref = _increasing(ref_edges, "reference edges")
    fb = _increasing(fb_edges, "feedback edges")
    if len(fb) == 0:
        raise ValueError("no feedback edges")
    half_period = 0.5 * period_stats(ref)

    # Find the nearest feedback edge on either side
    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    take_before = np.abs(fb[before] - ref) < np.abs(fb[after] - ref)
    nearest = np.where(take_before, before, after)
    errors = fb[nearest] - ref

    # Reject edges with no partner and shared partners
    far = np.flatnonzero(np.abs(errors) >= half_period)
    if len(far):
        edge = far[0]
        raise ValueError(
            f"reference edge {edge} at {ref[edge]:.6e} s has no feedback edge "
            f"within half a period ({half_period:.3e} s)")
    if len(np.unique(nearest)) != len(nearest):
        raise ValueError("one feedback edge is paired with two reference edges")
    return errors


def lock_figure(errors, window=16):
    """Largest |error| over the last window, and its change from the window before.

    Returns (last, abs(last - previous)), where previous is the largest
    |error| over the window just before the last one.
    """
    if not isinstance(window, (int, np.integer)) or window < 1:
        raise ValueError(f"window must be a positive integer, not {window!r}")
    errors = _series(errors, "phase errors")
    if len(errors) < 2 * window:
        raise ValueError(f"{len(errors)} errors, need at least {2 * window}")
    last = float(np.max(np.abs(errors[-window:])))
    previous = float(np.max(np.abs(errors[-2 * window:-window])))
    return last, abs(last - previous)


class Settling(NamedTuple):
    mean: float
    ripple: float
    ripple_before: float
    settled: bool


def settling(errors, window, limit=10e-12, floor=NOISE_FLOOR):
    """Judge a phase-error record settled on its last window against the window before.

    The window must be longer than the slowest ringing of the loop. The record has settled when the
    peak-to-peak error over the last window is under limit and smaller than over the window before,
    or under floor, the run-to-run noise of a settled record, where the two windows no longer differ
    by more than that noise. The mean of the last window is the static error.
    """
    if not isinstance(window, (int, np.integer)) or window < 2:
        raise ValueError(f"window must be an integer of at least 2, not {window!r}")
    errors = _series(errors, "phase errors")
    if len(errors) < 2 * window:
        raise ValueError(f"{len(errors)} errors, need at least {2 * window} for two windows")
    last, before = errors[-window:], errors[-2 * window:-window]
    ripple, ripple_before = float(np.ptp(last)), float(np.ptp(before))
    return Settling(float(np.mean(last)), ripple, ripple_before,
                    ripple < limit and (ripple < ripple_before or ripple < floor))


def ringing_cycles(errors, least=NOISE_FLOOR):
    """Longest ringing period of a step response, in reference cycles, or 0 where it does not ring.

    The turning points are those the record leaves by at least least, so that a slow monotonic tail and
    the noise of a settled record do not count. A ringing half period runs between two turning points.
    """
    errors = _series(errors, "phase errors")
    if len(errors) < 8:
        raise ValueError(f"{len(errors)} errors, too few to find a ringing period")
    turns, extreme, extreme_at, rising = [], errors[0], 0, None
    for index, value in enumerate(errors):
        if rising is None:
            if abs(value - errors[0]) >= least:
                rising = value > errors[0]
                extreme, extreme_at = value, index
            continue
        if (value > extreme) == rising and value != extreme:
            extreme, extreme_at = value, index
        elif abs(value - extreme) >= least:
            turns.append(extreme_at)
            rising = not rising
            extreme, extreme_at = value, index
    if len(turns) < 2:
        return 0
    return int(2 * np.max(np.diff(turns)))


def agreement(measured, model, step):
    """Largest difference of two phase-step records, cycle by cycle from the step, as a share of the step.

    Both records must begin with the step itself, so that their cycles line up.
    """
    measured = _series(measured, "measured phase errors")
    model = _series(model, "model phase errors")
    step = float(step)
    if step == 0 or not np.isfinite(step):
        raise ValueError("the step must be finite and not zero")
    for name, record in (("measured", measured), ("model", model)):
        if len(record) < 2:
            raise ValueError(f"the {name} record has fewer than 2 cycles")
        if abs(record[0] - step) > 0.25 * abs(step):
            raise ValueError(f"the {name} record starts at {record[0]:.3e} s, not at the step of {step:.3e} s")
    count = min(len(measured), len(model))
    return float(np.max(np.abs(measured[:count] - model[:count])) / abs(step))


def cycles_per_period(vco_edges, fb_edges):
    """Number of VCO cycles in each feedback period.

    Each feedback edge is placed on the VCO's cycle count by interpolating
    between the VCO edges around it, and a period holds the difference,
    rounded. Counting edges inside the period would be off by one whenever
    the divider delay puts a feedback edge on a VCO edge. A period that is
    not within a quarter cycle of a whole number raises.
    """
    vco = _increasing(vco_edges, "VCO edges")
    fb = _increasing(fb_edges, "feedback edges")
    if len(fb) < 2:
        raise ValueError(f"{len(fb)} feedback edges, need at least 2")
    if len(vco) < 2 or vco[0] > fb[0] or vco[-1] < fb[-1]:
        raise ValueError("VCO edges do not span the feedback edges")
    cycles = np.diff(np.interp(fb, vco, np.arange(len(vco))))
    counts = np.rint(cycles)
    odd = np.flatnonzero(np.abs(cycles - counts) > 0.25)
    if len(odd):
        raise ValueError(f"feedback period {odd[0]} holds {cycles[odd[0]]:.2f} VCO cycles, not a whole number")
    return [int(count) for count in counts]


def correction_sign(v_before, v_after, offset_sign, kvco_sign):
    """+1 when node P moved the way that reduces the phase offset, else -1.

    offset_sign is +1 for feedback late, which needs a faster VCO, so with
    kvco_sign +1 node P must rise.
    """
    for name, value in (("offset_sign", offset_sign), ("kvco_sign", kvco_sign)):
        if value not in (1, -1):
            raise ValueError(f"{name} must be +1 or -1, not {value!r}")
    move = _series([v_before, v_after], "node P voltages")
    change = move[1] - move[0]
    if change == 0:
        raise ValueError("node P did not move")
    wanted = offset_sign * kvco_sign
    return 1 if np.sign(change) == wanted else -1


def _increasing(values, name):
    array = _series(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} do not increase")
    return array
