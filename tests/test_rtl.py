"""Tests of the control logic's register codes, synthesis and reset report."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lakcap import gears

ROOT = Path(__file__).parent.parent
REGS = ROOT / "rtl" / "lakcap_regs.sv"
PARAM = re.compile(r"localparam\s+logic\s*\[\d+:0\]\s*(\w+)\s*=\s*(\d+)'d(\d+)\s*;")


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reset_codes(text):
    """Reset codes of the register block as {"pass": {...}, "mult": {...}, "band": n}."""
    values = {}
    for name, width, value in PARAM.findall(text):
        values[name] = int(value)
    codes = {"band": None, "pass": {}, "mult": {}}
    for gear, prefix in (("pass", "PASS"), ("mult", "MULT")):
        for field in ("icp", "rx", "cp"):
            key = f"{prefix}_{field.upper()}"
            if key not in values:
                raise ValueError(f"no localparam {key} in the register block")
            codes[gear][field] = values[key]
    if "BAND_RESET" not in values:
        raise ValueError("no localparam BAND_RESET in the register block")
    codes["band"] = values["BAND_RESET"]
    return codes


# register reset codes

def test_reset_codes_agree_with_gears():
    print("comparing rtl/lakcap_regs.sv with lakcap/gears.py")
    codes = reset_codes(REGS.read_text())
    assert codes["pass"] == gears.GEARS["pass"]
    assert codes["mult"] == gears.GEARS["mult"]
    assert codes["band"] == gears.BAND_RESET


def test_reset_codes_parser_sees_a_changed_code():
    text = REGS.read_text().replace("MULT_RX = 3'd7", "MULT_RX = 3'd6")
    assert reset_codes(text)["mult"]["rx"] == 6
    assert reset_codes(text)["mult"] != gears.GEARS["mult"]


def test_reset_codes_parser_fails_on_a_missing_code():
    text = re.sub(r".*PASS_CP.*\n", "", REGS.read_text())
    with pytest.raises(ValueError):
        reset_codes(text)


# synthesis

@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not installed")
def test_synthesis_has_no_latch_and_no_error(tmp_path):
    print("synthesising lakcap_ctrl with Yosys")
    sources = " ".join(sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang {sources} --top lakcap_ctrl; synth -top lakcap_ctrl; "
              "check -assert; stat")
    env = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, env=env, cwd=tmp_path)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert "ERROR" not in log
    assert not re.search(r"Latch inferred", log)
    assert not re.search(r"\$_?DLATCH|\$_SR_|\$dlatch", log, re.IGNORECASE)
    assert re.search(r"\$_DFF", log), "no flip-flop in the synthesised netlist"


# reset report

def report(values, done=True):
    lines = ["check address 0"] + [f"output {name} {value}" for name, value in values.items()]
    return "\n".join(lines + (["reset test done"] if done else []))


def defined():
    reset = load_bench("reset")
    return reset, {name: "0" for name in reset.OUTPUTS}


def test_reset_report_counts_nothing_when_defined():
    reset, values = defined()
    assert reset.count_unknown(report(values)) == (0, [])


def test_reset_report_counts_each_unknown_output_once():
    reset, values = defined()
    values["band"] = "10x0"
    values["pump_en"] = "z"
    text = report(values) + "\n" + report({"band": "1x00"})
    assert reset.count_unknown(text) == (2, ["band", "pump_en"])


def test_reset_report_fails_on_a_missing_output():
    reset, values = defined()
    del values["park"]
    with pytest.raises(ValueError):
        reset.count_unknown(report(values))


def test_reset_report_fails_on_garbled_or_unfinished_runs():
    reset, values = defined()
    with pytest.raises(ValueError):
        reset.count_unknown(report(values) + "\noutput band 1?00")
    with pytest.raises(ValueError):
        reset.count_unknown(report(values, done=False))
