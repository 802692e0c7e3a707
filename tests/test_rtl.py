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
    text = REGS.read_text().replace("MULT_RX = 3'd6", "MULT_RX = 3'd5")
    assert reset_codes(text)["mult"]["rx"] == 5
    assert reset_codes(text)["mult"] != gears.GEARS["mult"]


def test_reset_codes_parser_fails_on_a_missing_code():
    text = re.sub(r".*PASS_CP.*\n", "", REGS.read_text())
    with pytest.raises(ValueError):
        reset_codes(text)


# synthesis

def test_synthesis_has_no_latch_and_no_error(tmp_path):
    print("synthesising lakcap_ctrl with Yosys")
    assert shutil.which("yosys"), "yosys is not installed"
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


# logic bench verdicts

def case_log(name, checks, verdict):
    lines = [f"case {name} start"] + [f"check {name}: {what} {result}" for what, result in checks]
    if verdict:
        lines.append(f"case {name} {verdict}, {len(checks)} checks, 0 failed, 10.0 us simulated")
    return "\n".join(lines)


def test_logic_judge_passes_a_clean_case():
    logic = load_bench("logic")
    text = case_log("cold_lock", [("reaches tracking", "ok"), ("no cal_fail", "ok")], "pass")
    assert logic.judge("cold_lock", text) == ([], True)


def test_logic_judge_counts_failed_checks():
    logic = load_bench("logic")
    text = case_log("cal_fail", [("ends in the failed state", "FAIL"), ("never locked", "ok"),
                                 ("exactly two searches (3)", "FAIL")], "fail")
    failed, passed = logic.judge("cal_fail", text)
    assert not passed
    assert failed == ["ends in the failed state", "exactly two searches (3)"]


def test_logic_judge_fails_a_case_without_its_verdict():
    logic = load_bench("logic")
    text = case_log("override", [("cold lock", "ok")], None)
    assert logic.judge("override", text) == (["no verdict"], False)
    other = case_log("hold_passive", [("cold lock", "ok")], "pass")
    assert logic.judge("override", other)[1] is False


def test_logic_judge_fails_a_contradicting_verdict():
    logic = load_bench("logic")
    assert logic.judge("x", case_log("x", [("a", "FAIL")], "pass"))[1] is False
    assert logic.judge("x", case_log("x", [("a", "ok")], "fail"))[1] is False


def write_curves_table(path, temps=(-40, 27, 125), bands=16, shift=1.0e6):
    rows = ["temp_c band vctrl_v freq_hz"]
    for temp in temps:
        for band in range(bands):
            for volts in (0.4, 0.9, 1.4):
                rows.append(f"{temp} {band} {volts} {5.3e9 - 50e6 * band + 120e6 * (volts - 0.9) + shift * temp:.6e}")
    path.write_text("\n".join(rows) + "\n")


def test_logic_curves_are_interpolated_at_the_model_voltages(tmp_path):
    logic = load_bench("logic")
    path = tmp_path / "curves.txt"
    write_curves_table(path)
    curves = logic.read_curves(path)
    assert curves[-40.0][3][2] == pytest.approx(5.15e9 - 40e6)
    assert curves[125.0][3][1] == pytest.approx(5.15e9 - 30e6 + 125e6)
    assert curves[125.0][0][4] - curves[125.0][0][0] == pytest.approx(120e6)


def test_logic_curves_fail_on_a_missing_temperature_or_band(tmp_path):
    logic = load_bench("logic")
    path = tmp_path / "curves.txt"
    write_curves_table(path, temps=(-40, 27))
    with pytest.raises(ValueError):
        logic.read_curves(path)
    write_curves_table(path, bands=15)
    with pytest.raises(ValueError):
        logic.read_curves(path)


def test_logic_curves_fail_on_a_garbled_table(tmp_path):
    logic = load_bench("logic")
    path = tmp_path / "curves.txt"
    write_curves_table(path)
    path.write_text(path.read_text().replace("5.", "five.", 1))
    with pytest.raises(ValueError):
        logic.read_curves(path)
    path.write_text("band freq_hz\n0 5e9\n")
    with pytest.raises(ValueError):
        logic.read_curves(path)


# divider alignment before acquisition

ALIGN_RESULT = re.compile(r"^result (\w+) (-?\d+)$")


def align_results(text):
    """Counts of the alignment testbench as {name: int}; an unfinished or garbled run fails."""
    if "align test done" not in text:
        raise ValueError("the alignment testbench did not finish")
    results = {}
    for line in text.splitlines():
        if line.startswith("result "):
            match = ALIGN_RESULT.match(line.strip())
            if not match:
                raise ValueError(f"unreadable result line {line!r}")
            results[match.group(1)] = int(match.group(2))
    names = ["restart_pulses", "held_cycles", "released_cycles", "unparked_cycles", "pump_started"]
    missing = [name for name in names if name not in results]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    return results


def run_case(tmp_path, name):
    """A testbench of tests/cases with the whole of rtl/ in Icarus; returns what it printed."""
    image = tmp_path / f"{name}.vvp"
    sources = [ROOT / "tests" / "cases" / f"{name}.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout


def test_pump_starts_after_div16_is_released_in_phase(tmp_path):
    print("running the alignment testbench in Icarus")
    results = align_results(run_case(tmp_path, "align_tb"))
    print(results)
    assert results == {"restart_pulses": 1, "held_cycles": 2, "released_cycles": 4, "unparked_cycles": 0,
                       "pump_started": 1}


def test_align_results_fail_on_missing_or_garbled_lines():
    good = "\n".join(["result restart_pulses 1", "result held_cycles 2", "result released_cycles 4",
                      "result unparked_cycles 0", "result pump_started 1", "align test done"])
    assert align_results(good)["released_cycles"] == 4
    with pytest.raises(ValueError):
        align_results(good.replace("result held_cycles 2\n", ""))
    with pytest.raises(ValueError):
        align_results(good.replace("held_cycles 2", "held_cycles two"))
    with pytest.raises(ValueError):
        align_results(good.replace("align test done", ""))


# band search between two bands near equal distance

SEARCH_RESULT = re.compile(r"^result above=(\d+) phase=(\d+) kept=(\d+) cal_fail=([01]) weighted=(\d+) "
                           r"expected=(\d+\.\d+)$")


def search_results(text):
    """Runs of the search testbench as dicts; an unfinished, garbled or short run fails."""
    if "search test done" not in text:
        raise ValueError("the search testbench did not finish")
    runs = []
    for line in text.splitlines():
        if line.startswith("result "):
            match = SEARCH_RESULT.match(line.strip())
            if not match:
                raise ValueError(f"unreadable result line {line!r}")
            above, phase, kept, cal_fail, weighted, expected = match.groups()
            runs.append({"above_khz": int(above), "phase": int(phase), "kept": int(kept),
                         "cal_fail": int(cal_fail), "weighted": int(weighted), "expected": float(expected)})
    if len(runs) != 16:
        raise ValueError(f"expected 16 searches, found {len(runs)}")
    return runs


def test_search_keeps_the_nearer_band_within_a_count(tmp_path):
    print("running the search testbench in Icarus")
    runs = search_results(run_case(tmp_path, "search_tb"))
    for result in runs:
        print(result)
    # Expect the nearer band, with band 6 16.6 or 23.5 MHz above the target and band 7 40.1 MHz below it
    assert all(result["kept"] == (6 if result["above_khz"] == 16600 else 7) for result in runs)
    assert all(result["cal_fail"] == 0 for result in runs)
    # Compare band 7's weighted count with 32 times its exact count, to half a count
    assert all(abs(result["weighted"] - result["expected"]) < 16 for result in runs)


def test_search_results_fail_on_missing_or_garbled_lines():
    line = "result above=16600 phase={} kept=6 cal_fail=0 weighted=16300 expected=16307.0"
    good = "\n".join([line.format(phase) for phase in range(16)] + ["search test done"])
    assert search_results(good)[3]["weighted"] == 16300
    with pytest.raises(ValueError):
        search_results(good.replace(line.format(5) + "\n", ""))
    with pytest.raises(ValueError):
        search_results(good.replace("kept=6 cal_fail=0 weighted=16300 expected=16307.0\nsearch", "kept=six\nsearch"))
    with pytest.raises(ValueError):
        search_results(good.replace("search test done", ""))
