"""Extracted netlist reduced for simulation."""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

DIFFUSION = ("ad", "as", "pd", "ps")


def parse_params(fields):
    params = {}
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep or not key:
            raise ValueError(f"unreadable parameter {field!r}")
        params[key.lower()] = value
    return params


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def reduce(text, couple_min=0.0, ground="vss", supplies=("vss", "vdd")):
    """Merge parallel transistors into one with m, drop those with every pin on one net, sum parallel capacitors.

    Transistors are parallel when their gate, body, model, width and length agree and their channel joins the
    same two nets; a source and drain given the other way round swap their diffusion figures. The merged
    device takes the mean diffusion figures and m, which ngspice multiplies back, so the currents and
    junction capacitances equal those of the separate fingers. It also takes mult, the kit's own count of
    fingers, which divides each draw of the mismatch model by the root of the gate area. With m alone the
    merged fingers would share one draw of a single finger's size, far wider than the drawn fingers'. A
    net's capacitors to either supply become one to ground, which holds while the supplies are constant,
    and coupling capacitors under couple_min farads between two signal nets go to ground at both ends,
    which keeps the capacitance that each net sees.
    """
    supplies = set(supplies)
    head, tail, others = [], [], []
    transistors = {}
    order = []
    capacitors = defaultdict(float)
    inside = False
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            (others if inside else head).append(line)
            continue
        if stripped.startswith("+"):
            raise ValueError(f"line {number_}: continuation lines are not read")
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ValueError(f"line {number_}: a second .subckt inside the first")
            inside = True
            head.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise ValueError(f"line {number_}: .ends without .subckt")
            inside = False
            tail.append(line)
            continue
        if not inside:
            raise ValueError(f"line {number_}: element outside a subcircuit: {stripped[:40]}")
        fields = stripped.split()
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) != 4:
                raise ValueError(f"line {number_}: capacitor without two nets and a value")
            _, first, second, value = fields
            if first != second:
                capacitors[tuple(sorted((first, second)))] += number(value)
            continue
        model = next((field for field in fields[1:] if "=" not in field and "fet" in field), None)
        if kind == "X" and model is not None:
            if len(fields) < 6 or fields[5] != model:
                raise ValueError(f"line {number_}: transistor without four nets before its model")
            name, drain, gate, source, body = fields[:5]
            params = parse_params(fields[6:])
            if "w" not in params or "l" not in params:
                raise ValueError(f"line {number_}: transistor without w and l")
            count = number(params.pop("m", "1"))
            fingers = number(params.pop("mult", "1"))
            if drain == gate == source == body:
                continue
            if drain > source:
                drain, source = source, drain
                for one, other in (("ad", "as"), ("pd", "ps")):
                    if one in params or other in params:
                        params[one], params[other] = params.get(other, "0"), params.get(one, "0")
            key = (model, drain, gate, source, body, number(params["w"]), number(params["l"]))
            if key not in transistors:
                transistors[key] = {"name": name, "count": 0.0, "fingers": 0.0, "sums": defaultdict(float),
                                    "params": params}
                order.append(key)
            entry = transistors[key]
            entry["count"] += count
            entry["fingers"] += fingers
            for item in DIFFUSION:
                entry["sums"][item] += count * number(params.get(item, "0"))
            continue
        others.append(line)
    if inside or not head or not tail:
        raise ValueError("the netlist holds no complete subcircuit")

    lines = list(head) + others
    for key in order:
        model, drain, gate, source, body, _, _ = key
        entry = transistors[key]
        params = dict(entry["params"])
        for item in DIFFUSION:
            params[item] = f"{entry['sums'][item] / entry['count']:.6g}"
        params["mult"] = f"{entry['fingers']:g}"
        params["m"] = f"{entry['count']:g}"
        text_params = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{entry['name']} {drain} {gate} {source} {body} {model} {text_params}")

    grounded = defaultdict(float)
    coupled = {}
    for (first, second), value in capacitors.items():
        if first in supplies and second in supplies:
            coupled[(first, second)] = value
        elif first in supplies or second in supplies:
            grounded[second if first in supplies else first] += value
        elif value < couple_min:
            grounded[first] += value
            grounded[second] += value
        else:
            coupled[(first, second)] = value
    for index, ((first, second), value) in enumerate(coupled.items()):
        lines.append(f"Cc{index} {first} {second} {value:.6g}")
    for index, (net, value) in enumerate(grounded.items()):
        lines.append(f"Cg{index} {net} {ground} {value:.6g}")
    return "\n".join(lines + tail) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: python3 -m lakcap.netlist IN OUT [COUPLE_MIN_F]")
    source, target = Path(argv[1]), Path(argv[2])
    couple_min = float(argv[3]) if len(argv) == 4 else 0.0
    text = source.read_text()
    reduced = reduce(text, couple_min)
    target.write_text(reduced)
    before = len(re.findall(r"^\s*[Xx]", text, re.M)), len(re.findall(r"^\s*[Cc]", text, re.M))
    after = len(re.findall(r"^\s*[Xx]", reduced, re.M)), len(re.findall(r"^\s*[Cc]", reduced, re.M))
    print(f"netlist: {source.name}: {before[0]} devices and {before[1]} capacitors reduced to "
          f"{after[0]} and {after[1]}")


if __name__ == "__main__":
    main(sys.argv)
