#!/usr/bin/env python3
"""Reset test: run the control logic in Icarus from power-up and count unknown outputs."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = ["reg_rdata", "cfg_clk", "locked", "band", "icp", "rx", "cp",
           "cp_pre", "buf_en", "ry_en", "pump_en", "park", "restart"]
LINE = re.compile(r"^output (\w+) ([01xzXZ]+)$")


def count_unknown(text):
    """Number of outputs that read X or Z at any check, from the testbench's report."""
    if "reset test done" not in text:
        raise ValueError("the testbench did not finish")
    seen = {}
    for line in text.splitlines():
        if not line.startswith("output "):
            continue
        match = LINE.match(line.strip())
        if not match or match.group(1) not in OUTPUTS:
            raise ValueError(f"unreadable report line {line!r}")
        name, value = match.groups()
        seen[name] = seen.get(name, False) or bool(re.search("[xzXZ]", value))
    missing = [name for name in OUTPUTS if name not in seen]
    if missing:
        raise ValueError(f"no report of {', '.join(missing)}")
    return sum(seen.values()), [name for name in OUTPUTS if seen[name]]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    print("compiling the logic and the reset testbench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "reset_tb.sv"), *sources],
                   check=True)
    print("running from power-up", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    count, names = count_unknown(run.stdout)
    if names:
        print(f"unknown after reset: {', '.join(names)}")
    print(f"unknown_outputs = {count}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_total_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (subprocess.CalledProcessError, ValueError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
