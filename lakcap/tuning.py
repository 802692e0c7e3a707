"""VCO tuning tables: band coverage, overlap and gain."""

import math
from pathlib import Path

HEADER = ["band", "vctrl_v", "freq_hz"]
WINDOW = (0.4, 1.4)


def read_table(path):
    """Return {band: [(vctrl_v, freq_hz), ...]} sorted by vctrl, from a whitespace table with a header line."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: the first line must be '{' '.join(HEADER)}'")
    table = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 fields, got {len(fields)}")
        try:
            band, vctrl, freq = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable row {' '.join(fields)!r}") from None
        if not (math.isfinite(vctrl) and math.isfinite(freq)) or freq <= 0 or band < 0:
            raise ValueError(f"{path}:{number}: no valid frequency in {' '.join(fields)!r}")
        points = table.setdefault(band, [])
        if any(abs(vctrl - seen) < 1e-9 for seen, _ in points):
            raise ValueError(f"{path}:{number}: band {band} has vctrl {vctrl} twice")
        points.append((vctrl, freq))
    if not table:
        raise ValueError(f"{path}: the table has no rows")
    bands = sorted(table)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"{path}: bands are not contiguous: {bands}")
    return {band: sorted(points) for band, points in sorted(table.items())}


def in_window(points, window=WINDOW):
    """Keep the points inside the control window, which must reach both of its ends."""
    low, high = window
    kept = [(v, f) for v, f in points if low - 1e-9 <= v <= high + 1e-9]
    if len(kept) < 2 or abs(kept[0][0] - low) > 1e-6 or abs(kept[-1][0] - high) > 1e-6:
        raise ValueError(f"the points do not span the window {low} to {high} V")
    return kept


def span(points, window=WINDOW):
    """Lowest and highest frequency of one band over the window."""
    freqs = [f for _, f in in_window(points, window)]
    return min(freqs), max(freqs)


def f_low(table, window=WINDOW):
    return min(span(points, window)[0] for points in table.values())


def f_high(table, window=WINDOW):
    return max(span(points, window)[1] for points in table.values())


def overlap(first, second):
    """Overlap of two (low, high) ranges as a share of the narrower one; negative for a gap."""
    width = min(first[1] - first[0], second[1] - second[0])
    if width <= 0:
        raise ValueError("a band has no tuning range")
    return (min(first[1], second[1]) - max(first[0], second[0])) / width


def overlaps(table, window=WINDOW):
    """{band: overlap of band and band + 1}."""
    bands = sorted(table)
    return {band: overlap(span(table[band], window), span(table[band + 1], window)) for band in bands[:-1]}


def overlap_min(table, window=WINDOW):
    shares = overlaps(table, window)
    if not shares:
        raise ValueError("overlap needs at least two bands")
    return min(shares.values())


def kvco(points, window=WINDOW):
    """Mean slope over the window, in Hz/V."""
    kept = in_window(points, window)
    (v_first, f_first), (v_last, f_last) = kept[0], kept[-1]
    return (f_last - f_first) / (v_last - v_first)


def kvco_spread(points, window=WINDOW):
    """Largest deviation of a segment slope from the mean slope, as a share of the mean."""
    kept = in_window(points, window)
    mean = kvco(points, window)
    if mean == 0:
        raise ValueError("the band does not tune")
    slopes = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(kept, kept[1:])]
    return max(abs(slope - mean) for slope in slopes) / abs(mean)


def frequency_at(points, vctrl):
    """Linear interpolation of one band's curve."""
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if v1 - 1e-9 <= vctrl <= v2 + 1e-9:
            return f1 + (f2 - f1) * (vctrl - v1) / (v2 - v1)
    raise ValueError(f"vctrl {vctrl} V is outside the table")


def nearest_band(table, target_hz, vctrl=0.9):
    """The band whose frequency at vctrl is nearest the target; the lower band wins a tie."""
    return min(sorted(table), key=lambda band: abs(frequency_at(table[band], vctrl) - target_hz))


def vctrl_for(points, target_hz):
    """Control voltage that gives the target on a rising curve, or None where the band can't reach it."""
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if min(f1, f2) <= target_hz <= max(f1, f2) and f1 != f2:
            return v1 + (v2 - v1) * (target_hz - f1) / (f2 - f1)
    return None


def lock_point(points, target_hz):
    """(vctrl, Kvco) where a band reaches the target; Kvco is the segment slope interpolated between segment midpoints."""
    vctrl = vctrl_for(points, target_hz)
    if vctrl is None:
        return None, None
    middles = [(v1 + v2) / 2 for (v1, _), (v2, _) in zip(points, points[1:])]
    slopes = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points, points[1:])]
    if vctrl <= middles[0]:
        return vctrl, slopes[0]
    if vctrl >= middles[-1]:
        return vctrl, slopes[-1]
    for (m1, s1), (m2, s2) in zip(zip(middles, slopes), zip(middles[1:], slopes[1:])):
        if m1 <= vctrl <= m2:
            return vctrl, s1 + (s2 - s1) * (vctrl - m1) / (m2 - m1)
    raise ValueError(f"vctrl {vctrl} V could not be placed between segment midpoints")


def write_table(table, path):
    rows = [" ".join(HEADER)] + [f"{band} {v:.3f} {f:.6e}" for band, points in table.items() for v, f in points]
    Path(path).write_text("\n".join(rows) + "\n")
