"""Reference spur from the control ripple."""

from dataclasses import dataclass

import numpy as np

HARMONICS = 5
POINTS_PER_CYCLE = 4096


@dataclass
class Spur:
    dbc: float
    harmonic: int
    amplitudes: np.ndarray
    sidebands: np.ndarray
    drift: float


def _record(t, values):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or values.shape != t.shape or len(t) < 2:
        raise ValueError("time and values must be matching one-dimensional records of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, values


def ripple(t, values, f_ref, start, cycles, harmonics=HARMONICS, points=POINTS_PER_CYCLE):
    """Amplitude at each harmonic of f_ref over `cycles` whole cycles from `start`, drift removed.

    The drift is the slope of the cycle means, so a periodic ripple adds nothing to it. Returns the
    amplitudes (V) of harmonics 1 to `harmonics` and the drift (V/s).
    """
    t, values = _record(t, values)
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"reference frequency {f_ref} is not positive")
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
        raise ValueError(f"need two or more whole cycles, not {cycles!r}")
    if not 1 <= harmonics < points // 2:
        raise ValueError(f"{harmonics} harmonics do not fit {points} points a cycle")
    period = 1.0 / f_ref
    stop = start + cycles * period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"{cycles} cycles from {start:.4e} s run past the record ({t[0]:.4e} to {t[-1]:.4e} s)")

    # Resample whole cycles onto a uniform grid
    grid = start + np.arange(cycles * points) * (period / points)
    samples = np.interp(grid, t, values)

    # Remove the drift of the cycle means
    means = samples.reshape(cycles, points).mean(axis=1)
    centres = start + (np.arange(cycles) + 0.5) * period
    drift = float(np.polyfit(centres, means, 1)[0])
    samples = samples - drift * (grid - start)

    # Take one bin a harmonic, `cycles` bins apart
    spectrum = np.fft.rfft(samples) / len(samples)
    amplitudes = 2 * np.abs(spectrum[cycles * np.arange(1, harmonics + 1)])
    return amplitudes, drift


def sideband_dbc(amplitude, kvco, harmonic, f_ref):
    """Narrowband FM sideband of a tone of `amplitude` volts at harmonic * f_ref on the control."""
    values = np.asarray(amplitude, dtype=float)
    if np.any(~np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"ripple amplitude {amplitude} is not a finite positive figure")
    if not (np.isfinite(kvco) and kvco != 0):
        raise ValueError(f"oscillator gain {kvco} is not usable")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(kvco) * values / (2 * np.asarray(harmonic) * f_ref))


def spur(t, values, f_ref, start, cycles, kvco, harmonics=HARMONICS):
    """Largest sideband of the first harmonics of the ripple on the control node."""
    amplitudes, drift = ripple(t, values, f_ref, start, cycles, harmonics)
    order = np.arange(1, harmonics + 1)
    sidebands = sideband_dbc(amplitudes, kvco, order, f_ref)
    worst = int(np.argmax(sidebands))
    return Spur(float(sidebands[worst]), worst + 1, amplitudes, sidebands, drift)


def gain(volts_low, freq_low, volts_high, freq_high):
    """Oscillator gain (Hz/V) between two points of one band."""
    figures = (volts_low, freq_low, volts_high, freq_high)
    if not all(np.isfinite(value) for value in figures):
        raise ValueError(f"oscillator points {figures} are not all finite")
    if not volts_high > volts_low:
        raise ValueError(f"the points at {volts_low} and {volts_high} V are not in order")
    return (freq_high - freq_low) / (volts_high - volts_low)
