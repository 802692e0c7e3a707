"""Pulse-pair count of the detector bench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pfd.sp"
TSTART, TREF, SUPPLY = 1e-9, 6.4e-9, 1.8


def pair_block():
    """The bench's own counting block, from its comment to the end of its if."""
    lines = BENCH.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip().startswith("* count UP/DN pulse pairs"))
    stop = next(i for i in range(start, len(lines)) if lines[i].strip().startswith('echo "pairs_per_edge'))
    stop = next(i for i in range(stop, len(lines)) if lines[i].strip() == "end")
    return lines[start:stop + 1]


def knots(pulses):
    """PWL knots of pulses given as (rise, fall) times, 40 ps edges, low elsewhere."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise, 0.0), (rise + 40e-12, SUPPLY)]
        if fall is not None:
            points += [(fall, SUPPLY), (fall + 40e-12, 0.0)]
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def count(tmp_path, up, dn, probe="v(up)"):
    """Run the counting block on given UP and DN pulses and return pairs_per_edge, or None."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    block = "\n".join(pair_block()).replace("v(up)", probe)
    deck = f"""pair count test
vpfd vpfd 0 {SUPPLY}
vup up 0 pwl({knots(up)})
vdn dn 0 pwl({knots(dn)})
rup up 0 1k
rdn dn 0 1k
.control
set num_threads=1
let case = 1
let tstart = {TSTART}
let tref = {TREF}
tran 10p 58n 0 50p
let vm = 0.5*mean(v(vpfd))
set vmid = "$&vm"
{block}
quit
.endc
.end
"""
    path = tmp_path / "pairs.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^pairs_per_edge = (\S+)", run.stdout, re.M)
    return float(found[-1]) if found and run.returncode == 0 else None


def edge(k, delay=0.3e-9, width=0.4e-9):
    return (TSTART + k * TREF + delay, TSTART + k * TREF + delay + width)


def test_every_edge_gives_a_pair(tmp_path):
    pulses = [edge(k) for k in range(9)]
    assert count(tmp_path, pulses, pulses) == pytest.approx(1.0)


def test_first_edge_alone(tmp_path):
    assert count(tmp_path, [edge(0)], [edge(0)]) == pytest.approx(1 / 9, abs=1e-4)


def test_dn_on_even_edges_only(tmp_path):
    up = [edge(k) for k in range(9)]
    dn = [edge(k) for k in range(0, 9, 2)]
    assert count(tmp_path, up, dn) == pytest.approx(5 / 9, abs=1e-4)
    assert count(tmp_path, dn, up) == pytest.approx(5 / 9, abs=1e-4)


def test_stuck_pulse_is_no_pair(tmp_path):
    up = [edge(k) for k in range(4)] + [(edge(4)[0], None)]
    dn = [edge(k) for k in range(9)]
    assert count(tmp_path, up, dn) == pytest.approx(4 / 9, abs=1e-4)


def test_pulses_after_the_half_period_are_no_pairs(tmp_path):
    late = [edge(k, delay=4e-9) for k in range(9)]
    assert count(tmp_path, late, late) == pytest.approx(0.0, abs=1e-9)


def test_missing_node_fails(tmp_path):
    # A measure on a missing node keeps the preset 9, which is never a pair, so the row reads no pass
    pulses = [edge(k) for k in range(9)]
    result = count(tmp_path, pulses, pulses, probe="v(nokit)")
    assert result is None or result < 1
