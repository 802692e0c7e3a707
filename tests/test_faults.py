import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_planted_fault_applies_and_says_so(patch):
    text = patch.read_text()
    assert text.lower().startswith("# deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_a_patch_that_misses_its_file_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    lines = PATCHES[0].read_text().splitlines(keepends=True)
    removed = next(index for index, line in enumerate(lines) if line.startswith("-") and not line.startswith("---"))
    lines[removed] = "-nokit " + lines[removed][1:]
    broken.write_text("".join(lines))
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(broken)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
