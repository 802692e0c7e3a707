"""VCO bench figures from the tuning and node capacitance tables."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lakcap import tuning  # noqa: E402

TARGET_HZ = 5.0e9
CNODE_POINTS = {0.4: "cnode_04_ff", 0.9: "cnode_09_ff", 1.4: "cnode_14_ff"}
MODEL_VOLTS = (0.4, 0.65, 0.9, 1.15, 1.4)
EDGE_VOLTS = (0.4, 0.9, 1.4)


def read_cnode(path, band):
    """{vctrl: farads} for the given band; every point must be present and positive."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["band", "vctrl_v", "cnode_f"]:
        raise ValueError(f"{path}: missing header")
    found = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise ValueError(f"{path}: garbled row {fields}")
        value = float(fields[2])
        if int(fields[0]) != band:
            raise ValueError(f"{path}: measured in band {fields[0]}, not in band {band}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: no valid capacitance at {fields[1]} V")
        found[round(float(fields[1]), 3)] = value
    missing = [v for v in CNODE_POINTS if v not in found]
    if missing:
        raise ValueError(f"{path}: no capacitance at {missing} V")
    return found


WAVE_FIGURES = ["amp_v", "peak_v", "cm_v", "idd_ma", "settle_mhz"]
STRESS_CASES = ["band0", "band15"]
DRIFT_TEMPS = [-40, 27, 125]


def read_wave(path):
    """{name: value} of the centre-band run; every figure must be present and finite."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["name", "value"]:
        raise ValueError(f"{path}: missing header")
    found = {}
    for fields in lines[1:]:
        if len(fields) != 2:
            raise ValueError(f"{path}: garbled row {fields}")
        value = float(fields[1])
        if not math.isfinite(value):
            raise ValueError(f"{path}: no valid value for {fields[0]}")
        found[fields[0]] = value
    missing = [name for name in WAVE_FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {missing}")
    if found["amp_v"] <= 0 or found["idd_ma"] <= 0:
        raise ValueError(f"{path}: the oscillator did not run")
    return found


def read_stress(path):
    """(volts, case, device) of the largest terminal-pair voltage; both band cases must be present and finite."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["case", "device", "volts"]:
        raise ValueError(f"{path}: missing header")
    rows = []
    for fields in lines[1:]:
        if len(fields) != 3:
            raise ValueError(f"{path}: garbled row {fields}")
        value = float(fields[2])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: no valid voltage for {fields[0]} {fields[1]}")
        rows.append((value, fields[0], fields[1]))
    missing = [case for case in STRESS_CASES if case not in {row[1] for row in rows}]
    if missing:
        raise ValueError(f"{path}: no stress run for {missing}")
    return max(rows)


def read_drift(path, band):
    """{temp_c: freq_hz} of the centre band; every temperature must be present and finite."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["temp_c", "band", "freq_hz"]:
        raise ValueError(f"{path}: missing header")
    found = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise ValueError(f"{path}: garbled row {fields}")
        if int(fields[1]) != band:
            raise ValueError(f"{path}: run in band {fields[1]}, not in band {band}")
        value = float(fields[2])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: no valid frequency at {fields[0]} C")
        found[round(float(fields[0]))] = value
    missing = [temp for temp in DRIFT_TEMPS if temp not in found]
    if missing:
        raise ValueError(f"{path}: no frequency at {missing} C")
    return found


def analysis_seconds(path):
    """Last 'Total analysis time' that ngspice logged, or None."""
    if not Path(path).exists():
        return None
    times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", Path(path).read_text(errors="replace"))
    return float(times[-1]) if times else None


def plot(table, center, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=90)
    for band, points in table.items():
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], marker=".", linewidth=1.6 if band == center else 0.8,
                  color="C3" if band == center else "C0")
        axes.annotate(str(band), (points[-1][0], points[-1][1] / 1e9), fontsize=6, xytext=(3, -2), textcoords="offset points")
    axes.axhspan(4.9, 5.1, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO bands at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def check_points(table):
    """The band nearest the target, after checking that every band has the window's ends and middle and
    that band all five model points."""
    for band, points in table.items():
        if not set(EDGE_VOLTS) <= {round(v, 3) for v, _ in points}:
            raise ValueError(f"band {band}: expected points at {EDGE_VOLTS} V at least")
    center = tuning.nearest_band(table, TARGET_HZ)
    if [round(v, 3) for v, _ in table[center]] != list(MODEL_VOLTS):
        raise ValueError(f"band {center}, nearest {TARGET_HZ / 1e9} GHz: expected points at {MODEL_VOLTS} V")
    return center


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading tables in {folder}")
    table = tuning.read_table(folder / "vco_table.txt")
    if sorted(table) != list(range(16)):
        raise ValueError(f"expected bands 0 to 15, found {sorted(table)}")
    center = check_points(table)
    cnode = read_cnode(folder / "vco_cnode.txt", center)

    # figures over every band
    print(f"f_low_ghz = {tuning.f_low(table) / 1e9:.4f}")
    print(f"f_high_ghz = {tuning.f_high(table) / 1e9:.4f}")
    print(f"overlap_min = {tuning.overlap_min(table):.3f}")
    for band, points in table.items():
        print(f"kvco_b{band} = {tuning.kvco(points) / 1e6:.1f}")
    steps = [tuning.frequency_at(table[band], 0.9) - tuning.frequency_at(table[band + 1], 0.9) for band in range(15)]
    print(f"step_min_mhz = {min(steps) / 1e6:.1f}")
    print(f"step_max_mhz = {max(steps) / 1e6:.1f}")

    # figures of the band nearest 5.0 GHz
    print(f"band_center = {center}")
    print(f"kvco_spread_pct = {100 * tuning.kvco_spread(table[center]):.1f}")
    vctrl, slope = tuning.lock_point(table[center], TARGET_HZ)
    if vctrl is None:
        raise ValueError(f"band {center} does not reach {TARGET_HZ / 1e9} GHz inside the window")
    print(f"vctrl_lock_v = {vctrl:.3f}")
    print(f"kvco_lock_mhz_v = {slope / 1e6:.1f}")
    for point, name in CNODE_POINTS.items():
        print(f"{name} = {cnode[point] * 1e15:.1f}")
    print(f"cnode_max_ff = {max(cnode.values()) * 1e15:.1f}")
    wave = read_wave(folder / "vco_wave.txt")
    print(f"amp_v = {wave['amp_v']:.3f}")
    print(f"peak_v = {wave['peak_v']:.3f}")
    print(f"cm_v = {wave['cm_v']:.3f}")
    print(f"idd_ma = {wave['idd_ma']:.2f}")
    print(f"settle_mhz = {wave['settle_mhz']:.2f}")

    # device stress and temperature drift
    volts, case, device = read_stress(folder / "vco_stress.txt")
    print(f"largest terminal-pair voltage: {device} in {case}")
    print(f"stress_v = {volts:.3f}")
    drift = read_drift(folder / "vco_drift.txt", center)
    for temp, freq in drift.items():
        print(f"band {center} at 0.9 V and {temp} C: {freq / 1e9:.4f} GHz")
    print(f"drift_mhz = {(max(drift.values()) - min(drift.values())) / 1e6:.2f}")
    seconds = analysis_seconds(folder / "run.log")
    if seconds is not None:
        print(f"analysis_s = {seconds:.0f}")

    tuning.write_table(table, folder / "vco_tuning.txt")
    plot(table, center, folder / "vco_tuning.png")
    print(f"wrote {folder / 'vco_tuning.txt'} and {folder / 'vco_tuning.png'}")


if __name__ == "__main__":
    main()
