"""CPU table tests."""

import os

import pytest

from lakcap import cputable


def command_run(build, run, bench, point, text):
    folder = build / run / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def deck_run(build, run, bench, point, seconds):
    folder = build / run / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    return folder


def test_command_and_deck_minutes(tmp_path):
    command_run(tmp_path, "lakcap", "loop", "tt", "cpu_pass_settle_s = 700.0\ncpu_total_s = 2400\n")
    deck_run(tmp_path, "lakcap", "vco", "ss", 300)
    rows, unreadable = cputable.table(tmp_path)
    assert unreadable == []
    assert rows == [("lakcap", "loop", "tt", 1, pytest.approx(40.0), "cpu"),
                    ("lakcap", "vco", "ss", 1, pytest.approx(5.0), "wall")]


def test_samples_add_up_in_either_order(tmp_path):
    command_run(tmp_path, "lakcap", "cpbuf", "tt_sample_1", "cpu_total_s = 30\n")
    command_run(tmp_path, "lakcap", "cpbuf", "tt_sample_2", "cpu_total_s = 90\n")
    command_run(tmp_path, "other", "cpbuf", "tt_sample_2", "cpu_total_s = 30\n")
    command_run(tmp_path, "other", "cpbuf", "tt_sample_1", "cpu_total_s = 90\n")
    rows, _ = cputable.table(tmp_path)
    assert [(row[0], row[3], row[4]) for row in rows] == [("lakcap", 2, pytest.approx(2.0)),
                                                           ("other", 2, pytest.approx(2.0))]


def test_fault_reruns_are_named(tmp_path):
    folder = tmp_path / "lakcap" / "faults" / "ry_segment" / "run"
    command_run(folder, "", "model", "tt", "cpu_total_s = 480\n")
    rows, _ = cputable.table(tmp_path)
    assert rows == [("lakcap fault ry_segment", "model", "tt", 1, pytest.approx(8.0), "cpu")]


def test_last_figure_counts(tmp_path):
    command_run(tmp_path, "lakcap", "model", "ff", "cpu_total_s = 60\nmore\ncpu_total_s = 180\n")
    rows, _ = cputable.table(tmp_path)
    assert rows[0][4] == pytest.approx(3.0)


@pytest.mark.parametrize("text", ["no figure here\n", "cpu_total_s = many\n", "cpu_total_s = -5\n",
                                  "cpu_total_s = nan\n"])
def test_garbled_command_log_is_unreadable(tmp_path, text):
    command_run(tmp_path, "lakcap", "model", "tt", text)
    rows, unreadable = cputable.table(tmp_path, root=tmp_path)
    assert rows == []
    assert unreadable[0][:3] == ("lakcap", "model", "tt")
    assert unreadable[0][3] == "lakcap/spec/model/tt"


def test_deck_without_start_is_unreadable(tmp_path):
    folder = deck_run(tmp_path, "lakcap", "pfd", "tt", 10)
    (folder / "run.log.cmd").unlink()
    rows, unreadable = cputable.table(tmp_path)
    assert rows == [] and "run.log.cmd" in unreadable[0][4]


def test_empty_run_folder_is_unreadable(tmp_path):
    (tmp_path / "lakcap" / "spec" / "cp" / "tt").mkdir(parents=True)
    _, unreadable = cputable.table(tmp_path)
    assert len(unreadable) == 1


def test_missing_build_fails(tmp_path):
    with pytest.raises(cputable.Unreadable):
        cputable.table(tmp_path / "nothing")
    assert cputable.main(["cputable", str(tmp_path / "nothing")]) == 1
    assert cputable.main(["cputable", str(tmp_path)]) == 1


def test_render_prints_rows_totals_and_unreadable(tmp_path):
    command_run(tmp_path, "lakcap", "loop", "tt", "cpu_total_s = 600\n")
    command_run(tmp_path, "lakcap", "loop", "ss", "cpu_total_s = 1200\n")
    command_run(tmp_path, "lakcap", "model", "tt", "broken\n")
    text = cputable.render(*cputable.table(tmp_path, root=tmp_path))
    assert "total lakcap" in text and "30.0" in text
    assert "unreadable" in text and "lakcap/spec/model/tt" in text


def test_deck_log_older_than_its_start_is_unreadable(tmp_path):
    deck_run(tmp_path, "lakcap", "pfd", "tt", -10)
    rows, unreadable = cputable.table(tmp_path)
    assert rows == [] and "before" in unreadable[0][4]


def test_path_outside_the_root_is_still_shown(tmp_path):
    command_run(tmp_path / "build", "lakcap", "loop", "ff", "running\n")
    _, unreadable = cputable.table(tmp_path / "build", root=tmp_path / "elsewhere")
    assert unreadable[0][3].endswith("build/lakcap/spec/loop/ff")
