"""Threshold crossings and periods."""

import numpy as np


def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated.

    direction is "rise" or "fall". Only a true sign change counts, so a
    waveform that touches the level and turns back gives no crossing. A
    run of samples exactly at the level is crossed at its midpoint.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    t = _series(t, "t")
    v = _series(v, "v")
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} points, v has {len(v)}")
    if len(t) < 2:
        raise ValueError("need at least 2 points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not increase")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"level is not finite: {level}")

    # Pair each off-level sample with the next off-level one
    offset = v - level
    sign = np.sign(offset)
    index = np.flatnonzero(sign != 0)
    if len(index) < 2:
        return np.empty(0)
    first, second = index[:-1], index[1:]
    wanted = 1 if direction == "rise" else -1
    change = (sign[first] == -wanted) & (sign[second] == wanted)
    first, second = first[change], second[change]

    # Interpolate adjacent pairs, take the midpoint of an on-level run
    times = np.empty(len(first))
    adjacent = second == first + 1
    a, b = first[adjacent], second[adjacent]
    times[adjacent] = t[a] - offset[a] * (t[b] - t[a]) / (offset[b] - offset[a])
    a, b = first[~adjacent], second[~adjacent]
    times[~adjacent] = 0.5 * (t[a + 1] + t[b - 1])
    return times


def period_stats(times):
    """Mean period of a train of edge times."""
    times = _series(times, "edge times")
    if len(times) < 2:
        raise ValueError(f"{len(times)} edges, need at least 2 for a period")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times do not increase")
    return float((times[-1] - times[0]) / (len(times) - 1))


def frequency(times):
    """Mean frequency of a train of edge times."""
    return 1.0 / period_stats(times)


def _series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} is not 1-D")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array
