"""Wiring capacitance of nets in an extracted netlist."""

import math
import sys


def wiring(text, nets):
    """Sum every capacitor that touches each net, to ground and to other nets alike, in farads."""
    totals = {net: 0.0 for net in nets}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        name = fields[0].lower()
        if name.startswith(".subckt"):
            seen.update(fields[2:])
            continue
        if name.startswith("."):
            continue
        if name.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"line {number}: capacitor without two nodes and a value: {line!r}")
            first, second, value = fields[1], fields[2], fields[3]
            try:
                farads = float(value)
            except ValueError:
                raise ValueError(f"line {number}: unreadable capacitance {value!r}") from None
            if not math.isfinite(farads) or farads < 0:
                raise ValueError(f"line {number}: capacitance {value!r} out of range")
            seen.update((first, second))
            for net in {first, second}:
                if net in totals:
                    totals[net] += farads
            continue
        seen.update(field for field in fields[1:] if "=" not in field)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"nets not in the netlist: {', '.join(missing)}")
    return totals


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m lakcap.wiring NETLIST NET...", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as file:
            text = file.read()
        totals = wiring(text, argv[2:])
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for net, farads in totals.items():
        print(f"wiring_{net}_fF = {farads * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
