#!/usr/bin/env python3
"""Filter area in the multiplier gear against a passive filter of the same response."""

import argparse
import pathlib
import re
import sys

# Footprint of one 0.69 um high-resistance poly leg in an array of the kit's Magic generator
# (res_high_po_0p69, nx 8, guard ring on): 1.3175 um of pitch, l plus 5.82 um of height.
LEG_PITCH_UM = 1.3175
LEG_HEAD_UM = 5.82

# Effective capacitance of the multiplier, RY = RX / 4
MULTIPLY = 5


def parse_value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def filter_parts(text, name="lf"):
    """MIM areas and ladder legs of one subcircuit: (mims, legs) as {instance: um2}, {instance: (ladder, l)}."""
    mims, legs = {}, {}
    inside = False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        instance = words[0]
        if any("cap_mim" in word for word in words):
            mims[instance] = parse_value(params["w"]) * parse_value(params["l"])
        elif any("res_high_po_0p69" in word for word in words):
            ladder = "RX" if instance.startswith("xrx") else "RY" if instance.startswith("xry") else None
            if ladder:
                legs[instance] = (ladder, parse_value(params["l"]))
    if not mims or not legs:
        raise ValueError(f"subcircuit {name} has no MIM or no RX/RY leg")
    return mims, legs


def leg_area(length):
    return LEG_PITCH_UM * (length + LEG_HEAD_UM)


def gds_area(path, cell):
    """Bounding-box area of a cell in a GDS, um2."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    found = layout.cell(cell)
    if found is None:
        raise ValueError(f"{path} has no cell {cell}")
    box = found.dbbox()
    return box.width(), box.height()


def budget(mims, legs, buffer_um2, main="xc"):
    """Areas of the multiplier-gear filter and of the passive filter with the same response."""
    if main not in mims:
        raise ValueError(f"the filter has no main capacitor {main}")
    ladders = {"RX": 0.0, "RY": 0.0}
    for ladder, length in legs.values():
        ladders[ladder] += leg_area(length)
    other_mim = sum(area for instance, area in mims.items() if instance != main)
    multiplier = {"main MIM": mims[main], "other MIM": other_mim, "RX ladder": ladders["RX"],
                  "RY ladder": ladders["RY"], "buffer": buffer_um2}
    passive = {"main MIM": MULTIPLY * mims[main], "other MIM": other_mim, "RX ladder": ladders["RX"],
               "RY ladder": 0.0, "buffer": 0.0}
    return multiplier, passive


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="circuits/lf.spice")
    parser.add_argument("--gds", default="build/layout/cpbuf.gds")
    args = parser.parse_args()

    print(f"filter_area: reading {args.netlist} and {args.gds}")
    mims, legs = filter_parts(pathlib.Path(args.netlist).read_text())
    width, height = gds_area(args.gds, "cmbuf")
    multiplier, passive = budget(mims, legs, width * height)
    print(f"buffer bounding box: {width:.2f} x {height:.2f} um")
    print(f"{'part':<10} {'multiplier gear':>16} {'passive':>10}")
    for part in multiplier:
        print(f"{part:<10} {multiplier[part]:>16.0f} {passive[part]:>10.0f}")
    total_mult, total_pass = sum(multiplier.values()), sum(passive.values())
    print(f"{'total':<10} {total_mult:>16.0f} {total_pass:>10.0f}")
    print(f"filter_mult_um2 = {total_mult:.0f}")
    print(f"filter_pass_um2 = {total_pass:.0f}")
    print(f"filter_ratio = {total_mult / total_pass:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"filter_area: {error}", file=sys.stderr)
        sys.exit(1)
