import pytest

from lakcap import netlist

HEAD = ".subckt cell a b c vdd vss\n"
TAIL = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()
            found[tuple(sorted((first, second)))] = float(value)
    return found


def test_parallel_fingers_merge_with_source_and_drain_swapped():
    text = HEAD + (
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=1\n"
        "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=7 ps=16 w=2 l=1\n"
    ) + TAIL
    merged = devices(netlist.reduce(text))
    assert len(merged) == 1
    params = dict(field.split("=") for field in merged[0][6:])
    assert float(params["m"]) == 2
    # a is the drain of X1 and the source of X2, so its diffusion is (1 + 7) / 2
    assert merged[0][1] == "a"
    assert float(params["ad"]) == pytest.approx(4.0)
    assert float(params["as"]) == pytest.approx(4.0)
    assert float(params["pd"]) == pytest.approx(10.0)
    assert float(params["ps"]) == pytest.approx(10.0)


def test_merged_fingers_keep_their_mismatch_count():
    text = HEAD + (
        "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "X2 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "X3 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "X4 a h b vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2\n"
        "X5 a h b vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3\n"
    ) + TAIL
    merged = {fields[2]: dict(field.split("=") for field in fields[6:]) for fields in devices(netlist.reduce(text))}
    assert float(merged["g"]["m"]) == 3 and float(merged["g"]["mult"]) == 3
    assert float(merged["h"]["m"]) == 5 and float(merged["h"]["mult"]) == 5


def test_different_widths_or_gates_stay_apart():
    text = HEAD + (
        "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "X2 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=1\n"
        "X3 a c b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n"
        "X4 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3\n"
    ) + TAIL
    merged = devices(netlist.reduce(text))
    assert len(merged) == 3
    counts = sorted(float(dict(f.split("=") for f in d[6:])["m"]) for d in merged)
    assert counts == [1, 1, 4]


def test_dummy_with_every_pin_on_one_net_is_dropped():
    text = HEAD + "X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\nX2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n" + TAIL
    merged = devices(netlist.reduce(text))
    assert [d[0] for d in merged] == ["X2"]


def test_other_devices_pass_unchanged():
    line = "X9 a b vss sky130_fd_pr__res_high_po_0p69 l=14"
    assert line in netlist.reduce(HEAD + line + "\n" + TAIL)


def test_small_coupling_goes_to_ground_at_both_ends():
    text = HEAD + (
        "C1 a b 1e-16\n"
        "C2 b a 0.5e-16\n"
        "C3 a c 5e-15\n"
        "C4 a vss 2e-15\n"
        "C5 c c 1e-15\n"
    ) + TAIL
    caps = capacitors(netlist.reduce(text, couple_min=2e-16))
    assert ("a", "b") not in caps
    assert caps[("a", "c")] == pytest.approx(5e-15)
    assert caps[("a", "vss")] == pytest.approx(2e-15 + 1.5e-16)
    assert caps[("b", "vss")] == pytest.approx(1.5e-16)
    assert ("c", "c") not in caps


def test_without_threshold_every_coupling_stays():
    caps = capacitors(netlist.reduce(HEAD + "C1 a b 1e-16\nC2 b a 2e-16\n" + TAIL))
    assert caps == {("a", "b"): pytest.approx(3e-16)}


@pytest.mark.parametrize("body", [
    "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2\n",
    "X1 a g sky130_fd_pr__nfet_01v8 w=2 l=1\n",
    "C1 a b nan\n",
    "C1 a b\n",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n+ ad=1\n",
])
def test_garbled_lines_fail(body):
    with pytest.raises(ValueError):
        netlist.reduce(HEAD + body + TAIL)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.reduce("X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n")
    with pytest.raises(ValueError):
        netlist.reduce(HEAD + "C1 a b 1e-15\n")
