import subprocess
import sys

import pytest

from lakcap import lanes


def stubs(text):
    return lanes.read(text)


def test_rising_stub_takes_the_lower_lane():
    # p rises from the row below at x 1.0, q falls from the row above at x 1.2
    found = lanes.assign(stubs("p 1.0 A\np 5.0 A\nq 1.2 B\nq 6.0 B\n"))
    assert found["p"] < found["q"]


def test_swapped_sides_swap_the_order():
    found = lanes.assign(stubs("p 1.0 B\np 5.0 B\nq 1.2 A\nq 6.0 A\n"))
    assert found["q"] < found["p"]


def test_stubs_apart_share_a_lane_and_overlapping_runs_do_not():
    apart = lanes.assign(stubs("p 1.0 A\np 2.0 A\nq 4.0 B\nq 5.0 B\n"))
    assert apart["p"] == apart["q"] == 0
    overlap = lanes.assign(stubs("p 1.0 A\np 5.0 A\nq 2.0 A\nq 6.0 A\n"))
    assert sorted(overlap.values()) == [0, 1]


def test_near_limit_is_exact():
    assert lanes.constraints(stubs("p 1.0 A\nq 1.41 B\n"))["q"] == {"p"}
    assert lanes.constraints(stubs("p 1.0 A\nq 1.43 B\n"))["q"] == set()


def test_pins_keep_three_lanes_apart():
    found = lanes.assign(stubs("a 1 A\na 2 A\nb 5 A\nb 6 A\nc 9 A\nc 10 A\n"), pins={"a", "b"})
    assert abs(found["a"] - found["b"]) >= 3
    assert found["c"] == 0


def test_cycle_fails():
    with pytest.raises(ValueError, match="p q"):
        lanes.assign(stubs("p 1.0 A\nq 1.2 B\nq 5.0 A\np 5.1 B\n"))


@pytest.mark.parametrize("bad", ["p 1.0\n", "p one A\n", "p 1.0 C\n", ""])
def test_garbled_or_empty_input_fails(bad):
    with pytest.raises(ValueError):
        lanes.read(bad)


def test_absent_pin_fails():
    with pytest.raises(ValueError, match="vctrl"):
        lanes.assign(stubs("p 1.0 A\n"), pins={"vctrl"})


def test_command_fails_without_its_file(tmp_path):
    path = tmp_path / "cell.stubs"
    path.write_text("p 1.0 A\nq 1.2 B\n")
    done = subprocess.run([sys.executable, "-m", "lakcap.lanes", str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:3] == ["lanes = 2", "p 0", "q 1"]
    missing = subprocess.run([sys.executable, "-m", "lakcap.lanes", str(tmp_path / "none")],
                             capture_output=True, text=True)
    assert missing.returncode != 0


def test_quiet_net_keeps_its_neighbour_lanes_free_over_its_span():
    text = "q 1.0 A\nq 4.0 A\na 2.0 A\na 3.0 A\nb 1.5 A\nb 3.5 A\nc 9.0 A\nc 10.0 A\n"
    plain = lanes.assign(stubs(text))
    quiet = lanes.assign(stubs(text), quiet={"q"})
    overlapping = [net for net in "ab" if abs(quiet[net] - quiet["q"]) <= 1]
    assert overlapping == []
    assert max(quiet.values()) > max(plain.values())


def test_command_takes_quiet_nets(tmp_path):
    path = tmp_path / "cell.stubs"
    path.write_text("q 1.0 A\nq 4.0 A\na 2.0 A\na 3.0 A\n")
    done = subprocess.run([sys.executable, "-m", "lakcap.lanes", str(path), "--quiet", "q"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    found = dict(line.split() for line in done.stdout.split("\n")[1:] if line)
    assert abs(int(found["q"]) - int(found["a"])) >= 2
