"""Tests of the block runs that benches of one corner share."""

import json
import os

import pytest

from lakcap import blockcache


def test_key_skips_comment_lines_and_follows_the_rest(tmp_path):
    model, loop = tmp_path / "model.spice", tmp_path / "loop.spice"
    model.write_text("* The cells of bench model\nr1 a b 1k\n")
    loop.write_text("* The cells of bench loop\nr1 a b 1k\n")
    assert blockcache.inputs_key([model]) == blockcache.inputs_key([loop])
    loop.write_text("* The cells of bench loop\nr1 a b 2k\n")
    assert blockcache.inputs_key([model]) != blockcache.inputs_key([loop])
    assert blockcache.inputs_key([model], "vdd 1.8") != blockcache.inputs_key([model], "vdd 1.71")


def test_second_bench_reads_what_the_first_measured(tmp_path):
    calls = []

    def measure():
        calls.append(1)
        return {"band": 7, "kvco": 124.7e6}

    first = blockcache.shared("k", measure, print, folder=tmp_path, polls=3, pause=0)
    second = blockcache.shared("k", measure, print, folder=tmp_path, polls=3, pause=0)
    assert first == second == {"band": 7, "kvco": 124.7e6}
    assert len(calls) == 1
    assert not (tmp_path / "k.lock").exists()


def test_lock_of_a_dead_bench_is_cleared(tmp_path):
    child = os.fork()
    if child == 0:
        os._exit(0)
    os.waitpid(child, 0)
    (tmp_path / "k.lock").write_text(str(child))
    found = blockcache.shared("k", lambda: {"band": 3}, print, folder=tmp_path, polls=3, pause=0)
    assert found == {"band": 3}
    assert json.loads((tmp_path / "k.json").read_text()) == {"band": 3}


def test_live_lock_that_never_clears_fails_after_its_polls(tmp_path):
    (tmp_path / "k.lock").write_text(str(os.getpid()))
    with pytest.raises(RuntimeError, match="after 3 polls"):
        blockcache.shared("k", lambda: {"band": 3}, print, folder=tmp_path, polls=3, pause=0)


def test_failed_measurement_frees_the_lock_and_stores_nothing(tmp_path):
    def broken():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError, match="ngspice failed"):
        blockcache.shared("k", broken, print, folder=tmp_path, polls=3, pause=0)
    assert not (tmp_path / "k.lock").exists()
    assert not (tmp_path / "k.json").exists()
