"""Supply power."""

import numpy as np

from lakcap.edges import _series


def mean_power(t, i_supply, vdd, t_start, t_stop):
    """Time-average power drawn from the supply over [t_start, t_stop], in W.

    vdd is a number or a waveform on the same time points.
    """
    t = _series(t, "t")
    current = _series(i_supply, "supply current")
    if len(t) != len(current):
        raise ValueError(f"t has {len(t)} points, supply current has {len(current)}")
    if len(t) < 2:
        raise ValueError("need at least 2 points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not increase")
    voltage = _series(np.broadcast_to(np.asarray(vdd, dtype=float), t.shape), "vdd")
    t_start, t_stop = float(t_start), float(t_stop)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(
            f"window {t_start:.4e} to {t_stop:.4e} s is empty or outside "
            f"{t[0]:.4e} to {t[-1]:.4e} s")

    # ngspice's i(vsource) is negative when the supply delivers current, so negate it
    power = -voltage * current

    # Integrate over the window, ends interpolated
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, power)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t_stop - t_start))
