"""Waveform tables."""

import math
from pathlib import Path

import numpy as np


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from column name to a float array, the scale (time) first.
    Write with `set numdgt=12` or more, because the default 8 digits can
    print two close time points as one value, which is rejected here.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Check the header
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of column names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in {names}")

    # Parse the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.empty((len(rows), len(names)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} cells, header has {len(names)}")
        for column, cell in enumerate(fields):
            try:
                value = float(cell)
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric cell {cell!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: non-finite cell {cell!r}")
            data[number - 2, column] = value

    # Check the scale
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise ValueError(f"{path}:{row}: {names[0]} does not increase")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def write_table(path, columns):
    """Write columns (name to sequence, scale first) in the wrdata layout."""
    if not columns:
        raise ValueError("no columns to write")
    names = list(columns)
    arrays = [np.asarray(columns[name], dtype=float) for name in names]
    length = len(arrays[0])
    for name, array in zip(names, arrays):
        if array.ndim != 1 or len(array) != length:
            raise ValueError(f"column {name!r} is not 1-D of length {length}")
        if any(char.isspace() for char in name) or not name:
            raise ValueError(f"column name {name!r} is empty or has whitespace")
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<20}" for name in names).rstrip() + "\n")
        for row in zip(*arrays):
            stream.write(" ".join(f"{value: .12e}" for value in row) + "\n")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
