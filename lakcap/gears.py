"""Gear codes and loop constants."""

F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 32
F_TARGET = F_REF * N_DIV

# reset codes of the two register columns
GEARS = {
    "pass": {"icp": 3, "rx": 1, "cp": 0},
    "mult": {"icp": 1, "rx": 6, "cp": 3},
}

BAND_RESET = 8


def pump_current(code):
    """Nominal pump current of a code, 50 uA a unit."""
    if not isinstance(code, int) or not 0 <= code <= 7:
        raise ValueError(f"pump code must be an integer 0 to 7, not {code!r}")
    return (code + 1) * 50e-6
