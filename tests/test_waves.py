"""Waveform table tests."""

from pathlib import Path

import numpy as np
import pytest

from lakcap.waves import read_table, write_table

CASES = Path(__file__).parent / "cases"


# Check a real wrdata file, a 1 kOhm and 1 pF RC driven by a 0 to 1 V step at 1 ns
def test_reads_ngspice_wrdata():
    table = read_table(CASES / "rc_step.txt")
    assert list(table) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(table["time"]) == 214
    assert table["time"][-1] == pytest.approx(4e-9)
    assert table["v(in)"][-1] == pytest.approx(1.0)
    assert table["v(out)"][-1] == pytest.approx(1 - np.exp(-2.95), abs=0.01)
    assert table["i(v1)"][-1] < 0


def test_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    columns = {"time": [0.0, 1e-12, 3e-12], "v(a)": [0.1, -0.2, 1.234567891234]}
    write_table(path, columns)
    table = read_table(path)
    assert list(table) == ["time", "v(a)"]
    np.testing.assert_allclose(table["v(a)"], columns["v(a)"], rtol=1e-11)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    ("0 1\n1 2\n2 3\n", "header"),
    ("time v(a)\n0 1\n1 x\n", "non-numeric"),
    ("time v(a)\n0 1\n1 nan\n", "non-finite"),
    ("time v(a)\n0 1\n1 2 3\n", "cells"),
    ("time v(a)\n0 1\n1\n", "cells"),
    ("time v(a)\n0 1\n", "at least 2"),
    ("time v(a)\n0 1\n2 1\n1 1\n", "does not increase"),
    ("time v(a)\n0 1\n0 1\n", "does not increase"),
    ("time v(a) v(a)\n0 1 1\n1 1 1\n", "repeated"),
])
def test_garbled_input_raises(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(path)


def test_write_rejects_ragged_columns(tmp_path):
    with pytest.raises(ValueError):
        write_table(tmp_path / "t.txt", {"time": [0, 1], "v(a)": [1]})
