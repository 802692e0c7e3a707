"""CPU time by bench and corner from signoff's run folders."""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_total_s\s*=\s*(\S+)\s*$", re.M)
SAMPLE = re.compile(r"_sample_\d+$")


class Unreadable(ValueError):
    pass


def command_seconds(log):
    """The last cpu_total_s that a command bench printed."""
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise Unreadable("no cpu_total_s line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise Unreadable(f"cpu_total_s reads {found[-1]!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise Unreadable(f"cpu_total_s reads {found[-1]!r}")
    return seconds


def deck_seconds(log):
    """ngspice's run time from the command file signoff writes before the start to the log's last write.

    ngspice states no CPU time of its own, and one run is one thread, so this is its wall time, the CPU time
    at most when the machine is loaded.
    """
    started = log.with_name(log.name + ".cmd")
    if not started.is_file():
        raise Unreadable(f"no {started.name} beside it")
    seconds = log.stat().st_mtime - started.stat().st_mtime
    if seconds < 0:
        raise Unreadable("written before it was started")
    return seconds


def run_folders(build):
    """(run, bench, point, folder) for every bench run under signoff's build folder, faults' reruns too."""
    for spec in sorted(Path(build).glob("**/spec")):
        if not spec.is_dir():
            continue
        parts = spec.relative_to(build).parts[:-1]
        run = parts[0] if len(parts) == 1 else f"{parts[0]} fault {parts[2]}" if parts[1:2] == ("faults",) else "/".join(parts)
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                yield run, bench.name, point.name, point


def measure(folder):
    """(seconds, how) of one run folder; raises Unreadable."""
    if (folder / "command.log").is_file():
        return command_seconds(folder / "command.log"), "cpu"
    if (folder / "run.log").is_file():
        return deck_seconds(folder / "run.log"), "wall"
    raise Unreadable("no command.log or run.log")


def table(build, root=None):
    """Rows of (run, bench, corner, runs, minutes, how) and the unreadable logs as (run, bench, point, path, why)."""
    build = Path(build)
    if not build.is_dir():
        raise Unreadable(f"{build} does not exist")
    sums, counts, kinds, unreadable = defaultdict(float), defaultdict(int), defaultdict(set), []
    for run, bench, point, folder in run_folders(build):
        key = (run, bench, SAMPLE.sub("", point))
        try:
            seconds, how = measure(folder)
        except (Unreadable, OSError) as error:
            shown = os.path.relpath(folder, root) if root else folder
            unreadable.append((run, bench, point, str(shown), str(error)))
            continue
        sums[key] += seconds
        counts[key] += 1
        kinds[key].add(how)
    rows = [(*key, counts[key], sums[key] / 60, "+".join(sorted(kinds[key]))) for key in sorted(sums)]
    return rows, unreadable


def render(rows, unreadable):
    lines = ["CPU-minutes by bench and corner, from signoff's run folders",
             "(cpu: the bench's own cpu_total_s; wall: an ngspice deck's run time, which ngspice gives in place of CPU)",
             f"{'run':<32} {'bench':<10} {'corner':<8} {'runs':>4} {'minutes':>8}  how"]
    totals = defaultdict(float)
    for run, bench, corner, count, minutes, how in rows:
        lines.append(f"{run:<32} {bench:<10} {corner:<8} {count:>4} {minutes:>8.1f}  {how}")
        totals[run] += minutes
    for run, bench, point, path, why in unreadable:
        lines.append(f"{run:<32} {bench:<10} {point:<8} {'':>4} {'unreadable':>8}  {path}: {why}")
    for run, minutes in totals.items():
        lines.append(f"{'total ' + run:<57} {minutes:>8.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m lakcap.cputable BUILD_FOLDER")
    print("cputable: reading the run folders", flush=True)
    try:
        rows, unreadable = table(argv[1], root=Path.cwd())
    except Unreadable as error:
        print(f"cputable: {error}")
        return 1
    if not rows and not unreadable:
        print(f"cputable: no bench run under {argv[1]}")
        return 1
    print(render(rows, unreadable))
    return 1 if unreadable else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
