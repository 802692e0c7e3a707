import subprocess
import sys

import pytest

from lakcap import wiring

NETLIST = """* extracted
.subckt cell vctrl dump vss
X1 dump vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C1 vctrl vss 2e-15
C2 dump vctrl 3e-15
C3 vss dump 10e-15
.ends cell
"""


def test_sums_ground_and_coupling_on_both_nets():
    totals = wiring.wiring(NETLIST, ["vctrl", "dump"])
    assert totals["vctrl"] == pytest.approx(5e-15)
    assert totals["dump"] == pytest.approx(13e-15)


def test_node_order_of_a_capacitor_does_not_matter():
    swapped = NETLIST.replace("C1 vctrl vss", "C1 vss vctrl").replace("C2 dump vctrl", "C2 vctrl dump")
    assert wiring.wiring(swapped, ["vctrl", "dump"]) == pytest.approx(wiring.wiring(NETLIST, ["vctrl", "dump"]))


def test_net_with_no_capacitor_is_zero_when_it_exists():
    assert wiring.wiring(NETLIST + "C4 dump vss 1e-15\n", ["vctrl"])["vctrl"] == pytest.approx(5e-15)
    text = NETLIST.replace("C1 vctrl vss 2e-15\n", "").replace("C2 dump vctrl 3e-15\n", "")
    assert wiring.wiring(text, ["vctrl"])["vctrl"] == 0.0


@pytest.mark.parametrize("bad", [
    "C5 vctrl vss two\n",
    "C5 vctrl 1e-15\n",
    "C5 vctrl vss nan\n",
    "+ 1e-15\n",
])
def test_garbled_capacitor_line_fails(bad):
    with pytest.raises(ValueError):
        wiring.wiring(NETLIST + bad, ["vctrl"])


def test_missing_net_fails():
    with pytest.raises(ValueError, match="rep"):
        wiring.wiring(NETLIST, ["vctrl", "rep"])


def test_command_prints_figures_and_fails_without_its_file(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    done = subprocess.run([sys.executable, "-m", "lakcap.wiring", str(path), "vctrl", "dump"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["wiring_vctrl_fF = 5.00", "wiring_dump_fF = 13.00"]
    missing = subprocess.run([sys.executable, "-m", "lakcap.wiring", str(tmp_path / "none.spice"), "vctrl"],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    assert missing.stdout == ""
