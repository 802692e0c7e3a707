#!/usr/bin/env python3
"""Static phase error bench of the pump and buffer."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lakcap import blocks, static  # noqa: E402


def main():
    sim = blocks.Simulator.from_environment()
    print(f"detector, pump and buffer, and filter in the multiplier gear at {', '.join(map(str, static.VOLTS))} V",
          flush=True)
    try:
        results = static.StaticBench(sim, "mult").search(static.VOLTS)
    finally:
        print(f"cpu_total_s = {sum(sim.cpu.values()):.1f}", flush=True)

    # Positive is fb late
    offsets = {volts: result.offset for volts, result in results.items()}
    for volts, offset in offsets.items():
        print(f"static_phase_{round(volts * 10):02d}_ps = {offset * 1e12:.2f}")
    volts, offset = static.worst(offsets)
    print(f"static_phase_worst_v = {volts}")
    print(f"static_phase_ps = {offset * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"cpbuf: {error}", file=sys.stderr)
        sys.exit(1)
