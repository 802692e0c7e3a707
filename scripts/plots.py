#!/usr/bin/env python3
"""Datasheet plots from the typical-corner runs."""

import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lakcap import waves  # noqa: E402

RUNS = {
    "pass": ("pass_settle", "Passive gear"),
    "mult": ("mult_settle", "Multiplier gear"),
}


def find(build, name, bench="loop"):
    """The newest file of that name under the typical corner's runs of a bench, from signoff sim or run."""
    found = sorted(Path(build).glob(f"*/spec/{bench}/tt/{name}"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"plots: no {name} under {build}; run 'make loop' first")
    return found[-1]


def lock_transient(build, out, gear):
    stem, title = RUNS[gear]
    errors = np.loadtxt(find(build, f"{stem}_errors.txt"), skiprows=1)
    table = waves.read_table(find(build, f"{stem}.txt"))

    # Draw phase error and control voltage
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".-", markersize=2, linewidth=0.8, label="transistors")

    # Overlay the model on the same step, its edges counted from the first reference edge
    model = np.loadtxt(find(build, f"{gear}_model_errors.txt"), skiprows=1)
    top.plot((model[:, 0] + errors[0, 0]) * 1e6, model[:, 1] * 1e12, linewidth=0.8, label="model")
    top.legend(loc="best", fontsize=8)
    top.axhline(0, color="0.6", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"{title} settling run at tt: transistors with behavioural oscillator and dividers, and the model",
                  fontsize=8)
    step = max(1, len(table["time"]) // 20000)
    bottom.plot(table["time"][::step] * 1e6, table["v(vctrl)"][::step], linewidth=0.6, label="node P")
    bottom.plot(table["time"][::step] * 1e6, table["v(x)"][::step], linewidth=0.8, label="node X")
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="best", fontsize=8)
    figure.tight_layout()
    path = Path(out) / f"lock_{gear}.png"
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}")


def tuning(build, out):
    found = sorted(Path(build).glob("*/spec/vco/tt/*.png"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"plots: no tuning-curve plot under {build}; run 'make blocks' first")
    shutil.copy(found[-1], Path(out) / "vco_tuning.png")
    print(f"plots: copied {found[-1]} to {out}/vco_tuning.png")


def main():
    build, out = sys.argv[1], sys.argv[2]
    tuning(build, out)
    for gear in RUNS:
        lock_transient(build, out, gear)


if __name__ == "__main__":
    main()
