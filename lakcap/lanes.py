"""Run order in a wiring channel between two device rows."""

import sys
from collections import defaultdict

# closest centres of two met2 via pads of different nets, um
NEAR = 0.42
# room between two runs that share a lane, um
GAP = 0.6


def read(text):
    """Stub records of a channel: net, x in um and side (A from the row below, B from above, S a run end)."""
    stubs = defaultdict(list)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[2] not in ("A", "B", "S"):
            raise ValueError(f"line {number}: expected 'net x A|B|S', found {line!r}")
        try:
            x = float(fields[1])
        except ValueError:
            raise ValueError(f"line {number}: unreadable x {fields[1]!r}") from None
        stubs[fields[0]].append((x, fields[2]))
    if not stubs:
        raise ValueError("no stubs in the channel")
    return stubs


def constraints(stubs, near=NEAR):
    """below[q] holds every net whose run must lie under q's run.

    A stub from the row below rises to its own run and one from the row above falls to its own, so
    where a rising stub of p stands within near of a falling stub of q, p's run must be the lower.
    """
    below = defaultdict(set)
    for p, p_stubs in stubs.items():
        for q, q_stubs in stubs.items():
            if p == q:
                continue
            if any(ps == "A" and qs == "B" and abs(px - qx) < near for px, ps in p_stubs for qx, qs in q_stubs):
                below[q].add(p)
    return below


def cycles(nets, below):
    """Groups of nets that must each lie under another of the group."""
    index, low, stack, on, groups = {}, {}, [], set(), []

    def visit(net):
        index[net] = low[net] = len(index)
        stack.append(net)
        on.add(net)
        for other in sorted(below[net]):
            if other not in index:
                visit(other)
                low[net] = min(low[net], low[other])
            elif other in on:
                low[net] = min(low[net], index[other])
        if low[net] == index[net]:
            group = []
            while True:
                other = stack.pop()
                on.discard(other)
                group.append(other)
                if other == net:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for net in sorted(nets):
        if net not in index:
            visit(net)
    return groups


def assign(stubs, pins=(), pin_lanes=3, near=NEAR, quiet=()):
    """Lane of every net from the row below up, lanes shared where the runs stand apart.

    A quiet net has no run beside it on the lanes next to its own, over its own span.
    """
    absent = sorted((set(pins) | set(quiet)) - set(stubs))
    if absent:
        raise ValueError("pins or quiet nets without stubs in the channel: " + " ".join(absent))
    below = constraints(stubs, near)
    loops = cycles(stubs, below)
    if loops:
        raise ValueError("stubs that no order can keep apart: " + "; ".join(" ".join(group) for group in loops))
    span = {net: (min(x for x, _ in found), max(x for x, _ in found)) for net, found in stubs.items()}
    lanes = {}
    left = set(stubs)
    lane = 0

    def apart(first, second):
        return span[first][1] + GAP < span[second][0] or span[second][1] + GAP < span[first][0]

    while left:
        ready = sorted((net for net in left if below[net] <= set(lanes)), key=lambda net: (span[net][0], net))
        taken = []
        for net in ready:
            start, end = span[net]
            if any(not (end + GAP < other_start or other_end + GAP < start) for other_start, other_end in taken):
                continue
            if net in pins and any(abs(lane - lanes[pin]) < pin_lanes for pin in pins if pin in lanes):
                continue
            beside = [other for other, other_lane in lanes.items() if other_lane == lane - 1]
            if any(not apart(net, other) for other in beside if other in quiet or net in quiet):
                continue
            if net in quiet and any(not apart(net, other) for other in ready if lanes.get(other) == lane):
                continue
            taken.append((start, end))
            lanes[net] = lane
        left -= set(lanes)
        lane += 1
        if lane > 4 * len(stubs) + pin_lanes * len(pins):
            raise ValueError("no lane found for " + " ".join(sorted(left)))
    return lanes


def main(argv):
    quiet = {argv[index + 1] for index, word in enumerate(argv[:-1]) if word == "--quiet"}
    words = [word for index, word in enumerate(argv) if word != "--quiet" and (index == 0 or argv[index - 1] != "--quiet")]
    if len(words) < 2:
        print("usage: python3 -m lakcap.lanes STUBS [PIN...] [--quiet NET]...", file=sys.stderr)
        return 2
    try:
        with open(words[1]) as file:
            lanes = assign(read(file.read()), pins=set(words[2:]), quiet=quiet)
    except (OSError, ValueError) as error:
        print(f"lanes: {error}", file=sys.stderr)
        return 1
    print(f"lanes = {max(lanes.values()) + 1}")
    for net, lane in sorted(lanes.items(), key=lambda item: (item[1], item[0])):
        print(f"{net} {lane}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
