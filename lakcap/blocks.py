"""Block measurements for the real-number model."""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from lakcap import edges, gears, waves

ROOT = Path(__file__).resolve().parent.parent

MODEL_VOLTS = (0.4, 0.65, 0.9, 1.15, 1.4)
PARK_VOLTS = 0.9
CNODE_VOLTS = (0.4, 0.9, 1.4)
STEP_PS = 4
KICK_VOLTS = 0.05

# Oscillator points: one start-up each, the slow bias nodes held at their operating point until HOLD_NS
# The level ladders and the tail mirror's gate take 50 to 100 ns to recover from the start-up, and none of them
# carries a DC current in steady oscillation, so their settled values are the operating point's. With them held
# the count from 4 ns lies within about 1 MHz of a count 90 ns on (the vco bench's settle_mhz).
HOLD_NS = 3.0
COUNT_FROM_NS = 4.0
COUNT_NS = 2.0
HELD_NODES = ("xvco.vlev1", "xvco.vlev2", "xvco.vlev3", "xvco.vtemp", "xvco.vtref1", "xvco.vtref2", "xvco.vtref3",
              "ibias_vco")

# Current kick that starts the tank from its operating point
KICK = "0 1m 50p 20p 20p 100p 1"

# Start-up reaches 90 % of its swing in 1.2 to 2 ns at the corners; the last 3 ns give the final swing
STARTUP_NS = 12

# Node capacitance run: the vco bench's ramp first, then settled ramps of both signs
RAMP_VOLTS = 0.1
VCO_BENCH_TIMES = (6e-9, 10e-9, 3.5e-9, 6.5e-9)
SETTLED_TIMES = (20e-9, 23e-9, 26e-9, 29e-9, 32e-9, 35e-9)
CNODE_CYCLES = 10

# The node's current is averaged over whole cycles, so 25 steps a cycle move it by under 1 %
NODE_STEP_PS = 8

# Detector offsets, coarse sweep then a fine one inside the bracket
COARSE_PS = tuple(range(50, 251, 50))
FINE_STEPS = 5
LOCK_CYCLES = 3

# Pump pulses: net widths of UP or DN alone, and the lock cycles that give the reference charge
PULSE_WIDTHS_PS = (0, 25, 250, 1000)
PULSE_LOCK_CYCLES = 2

# A 50 ps step moved the charge of a cycle by up to 5 fC against a 10 ps step; 20 ps keeps it within 0.4 fC.
PULSE_STEP_PS = 20

# Divider drive, the target and a slower copy that fixes which input edge makes each fb edge
DIVIDER_SLOW = 0.8

# Edges are interpolated between time points, so 8 ps steps move both divider delays by under 1 ps
DIVIDER_STEP_PS = 8

# The buffer's phase lag is read here and its single pole placed to match it
LAG_HZ = 10e6

# Buffer enable and bias start-up records, about twice the slowest settling (ss)
ENABLE_NS = 250
BIAS_START_NS = 1200


def log(text):
    print(f"blocks: {text}", flush=True)


class Simulator:
    """ngspice runs in one folder through the corner's header and cell netlist."""

    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = Path(header), Path(netlist), Path(folder), float(vdd)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        text = self.netlist.read_text()
        text += "\n" + (ROOT / "circuits" / "pll.spice").read_text()
        self.ports = subckt_ports(text)
        self.defined = set(self.ports)

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set; run this bench through signoff") from None

    def preamble(self, title, kit_cells=()):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 f'.include "{ROOT}/circuits/pll.spice"']
        for cell in kit_cells:
            if cell not in self.defined:
                lines += kit_cell(cell)
        return lines + ["vdd vdd 0 {vdd}", "vss vss 0 0"]

    def instance(self, name, cell, nets):
        """One instance, its ports connected by name, so a port added to a cell must be given a net."""
        if cell not in self.ports:
            raise RuntimeError(f"no subcircuit {cell} in the netlist")
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise RuntimeError(f"{name}: no net for port {', '.join(missing)} of {cell}")
        return f"{name} " + " ".join(nets[port] for port in self.ports[cell]) + f" {cell}"

    def has_port(self, cell, port):
        return port in self.ports.get(cell, [])

    def run(self, name, lines):
        """Run one deck; return the log text. Any ngspice error fails the run."""
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + [".end", ""]))
        logfile = self.folder / f"{name}.log"
        start = time.monotonic()
        with open(logfile, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        text = logfile.read_text(errors="replace")
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        print(f"cpu_{name}_s = {self.cpu[name]:.1f}", flush=True)
        log(f"{name}: {time.monotonic() - start:.0f} s wall")
        bad = ngspice_errors(text)
        if process.returncode != 0 or bad:
            raise RuntimeError(f"{name}: ngspice failed ({process.returncode}): {'; '.join(bad[:3])}")
        return text

    def session(self, name, lines):
        """One ngspice process that keeps this circuit for several runs, see Session."""
        return Session(self, name, lines)

    def control(self, body):
        return [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
                *body, ".endc"]

    def level(self, bit):
        return f"{self.vdd if bit else 0:.4f}"


class Session:
    """ngspice in pipe mode, holding one circuit for several runs of the same deck.

    Each run sends its commands and reads the output up to a marker, so the kit's models are expanded
    once for all of them. Every run prints its own CPU time, read from the process between runs. On
    close the deck NAME.sp is rewritten with every command sent, so it replays the session in batch mode.
    """

    def __init__(self, simulator, name, lines):
        self.sim, self.name, self.lines = simulator, name, list(lines)
        self.sent, self.runs = [], []
        folder = simulator.folder
        (folder / f"{name}.cir").write_text("\n".join(self.lines + [".end", ""]))
        self.logfile = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.ticks = os.sysconf("SC_CLK_TCK")
        self.used = 0.0
        self.count = 0
        self.exchange(["set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
                       f"source {name}.cir"])

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close()

    def cpu_seconds(self):
        """User and system time of the ngspice process so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / self.ticks

    def exchange(self, commands):
        """Send commands, return the output up to the marker; any ngspice error fails."""
        self.count += 1
        marker = f"@@{self.name}_{self.count}"
        self.sent += commands
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.logfile.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.logfile.flush()
            raise RuntimeError(f"{self.name}: ngspice ended ({self.process.wait()}) before {marker}")
        self.logfile.flush()
        text = "".join(output)
        bad = ngspice_errors(text) + [line for line in output if "no such command" in line]
        if bad:
            raise RuntimeError(f"{self.name}: ngspice failed: {'; '.join(bad[:3])}")
        return text

    def run(self, name, commands):
        """One run in this session, with its CPU time printed as that of run NAME."""
        start = time.monotonic()
        text = self.exchange(commands)
        now = self.cpu_seconds()
        self.sim.cpu[name] = now - self.used
        self.used = now
        self.runs.append(name)
        print(f"cpu_{name}_s = {self.sim.cpu[name]:.1f}", flush=True)
        log(f"{name}: {time.monotonic() - start:.0f} s wall")
        return text

    def close(self):
        """Quit ngspice, count what the last run left, and write the replay deck."""
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
            for line in self.process.stdout:
                self.logfile.write(line)
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            if self.runs:
                self.sim.cpu[self.runs[-1]] += max(usage.ru_utime + usage.ru_stime - self.used, 0.0)
        self.logfile.close()
        commands = [command for command in self.sent if not command.startswith("source ")]
        (self.sim.folder / f"{self.name}.sp").write_text(
            "\n".join(self.lines + [".control", *commands, ".endc", ".end", ""]))


def ngspice_errors(text):
    """Lines of ngspice output that report a failure."""
    return [line for line in text.splitlines()
            if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|no such vector|Unable to open|measure.*failed", line)]


def subckt_ports(text):
    """{name: [ports]} of every subcircuit in a netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def kit_cell(name):
    """A standard cell's subcircuit from the kit, for a load that no listed cell brings along."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    found = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise RuntimeError(f"the kit has no cell {name}")
    return found[0].splitlines()


def transistor(name, drain, gate, source, kind, width):
    """A 1.8 V kit transistor of minimum length with its body on its rail and junctions for its width."""
    body = "vss" if kind == "n" else "vdd"
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}fet_01v8 w={width:g} l=0.15 "
            f"ad={area:.3g} as={area:.3g} pd={perimeter:.3g} ps={perimeter:.3g}")


def pump_alone(nets):
    """Nets of a cpbuf instance whose buffer is off and unbiased, for the pump's own runs."""
    return {"x": "vss", "bo": "vss", "buf_en": "vss", "ibias_buf": "vss", "vdd": "vdd", "vss": "vss", **nets}


def buffer_alone(nets):
    """Nets of a cpbuf instance whose pump is off and unbiased, for the buffer's own runs."""
    idle = {"up": "vss", "upb": "vdd", "dn": "vss", "dnb": "vdd", "p": "vss", "cp_en": "vss", "i2": "vss",
            "i1": "vss", "i0": "vss", "iref_cp": "vss", "vdd": "vdd", "vss": "vss"}
    return idle | nets


def read_record(path):
    """A wrdata table, without the repeated last row that ngspice can print at the stop time."""
    path = Path(path)
    if path.is_file():
        rows = [line for line in path.read_text().splitlines() if line.split()]
        if len(rows) > 3 and rows[-1].split()[0] == rows[-2].split()[0]:
            path.write_text("\n".join(rows[:-1]) + "\n")
    return waves.read_table(path)


def read_values(path, names):
    """{name: value} from 'name value' lines; every name must be there and finite."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RuntimeError(f"{path}:{number}: expected 'name value', found {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise RuntimeError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not np.isfinite(value):
            raise RuntimeError(f"{path}:{number}: {fields[0]} is not finite")
        found[fields[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"{path}: no value for {', '.join(missing)}")
    return found


# Analysis of the records

def cycle_windows(t, vdiff, start, stop, cycles=None):
    """First and last rising crossing of vdiff inside [start, stop], holding whole cycles."""
    rising = edges.crossings(t, vdiff, 0.0, "rise")
    inside = rising[(rising >= start) & (rising <= stop)]
    if cycles is not None:
        inside = inside[:cycles + 1]
        if len(inside) < cycles + 1:
            raise RuntimeError(f"{len(inside) - 1} whole cycles from {start:.3e} s, expected {cycles}")
    if len(inside) < 3:
        raise RuntimeError(f"fewer than two whole cycles between {start:.3e} and {stop:.3e} s")
    return float(inside[0]), float(inside[-1])


def mean_over(t, values, start, stop):
    """Time average from start to stop, ends interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise RuntimeError(f"no samples between {start:.3e} and {stop:.3e} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.interp(times, t, values)
    return float(np.trapezoid(samples, times) / (stop - start))


def frequency_between(t, vdiff, start, stop):
    first, last = cycle_windows(t, vdiff, start, stop)
    rising = edges.crossings(t, vdiff, 0.0, "rise")
    count = int(np.sum((rising >= first) & (rising <= last))) - 1
    return count / (last - first)


def hold_elements(nodes):
    """Switches that hold each node at a source of its own while the control hold is high."""
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"vheld{index} held{index} 0 0", f"sheld{index} held{index} {node} hold 0 holdswitch"]
    return lines + ["vhold hold 0 pwl(0 0 1 0)", ".model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13"]


def hold_values(nodes):
    """Commands that set each hold source to its node's operating point, with the switches open, and close the
    switches from the start of every later run until HOLD_NS."""
    body = ["alter @vhold[pwl] = [ 0 0 1 0 ]", "save " + " ".join(f"v({node})" for node in nodes), "op"]
    for index, node in enumerate(nodes):
        body += [f"let held{index} = v({node})", f"alter vheld{index} dc = $&held{index}"]
    release = HOLD_NS * 1e-9
    return body + ["destroy all", f"alter @vhold[pwl] = [ 0 1 {release:.4e} 1 {release + 50e-12:.4e} 0 ]"]


def measured_bands(at_park):
    """The band nearest the target at the park voltage, where the search counts, and its neighbours."""
    if len(at_park) == 0 or not all(np.isfinite(freq) and freq > 0 for freq in at_park.values()):
        raise RuntimeError(f"no usable frequency at the park voltage: {at_park}")
    nearest = min(at_park, key=lambda band: abs(at_park[band] - gears.F_TARGET))
    return [band for band in (nearest - 1, nearest, nearest + 1) if band in at_park]


def shifted_curves(table, at_park):
    """Every band's curve: the measured ones, and for each other band the nearest measured curve moved onto
    its own point at the park voltage. Only the band search reads those bands, and only at the park voltage."""
    curves = dict(table)
    for band, freq in at_park.items():
        if band in table:
            continue
        nearest = min(table, key=lambda other: (abs(other - band), other))
        volts, freqs = zip(*table[nearest])
        offset = freq - float(np.interp(PARK_VOLTS, volts, freqs))
        curves[band] = [(volts_, freq_ + offset) for volts_, freq_ in table[nearest]]
    return curves


def vco_bench_capacitance(t, current, vdiff, ramp_start, ramp_stop, base_from, ramp_from, swing):
    """The vco bench's figure: charge over ten whole cycles on the flat and on the rising ramp."""
    slope = swing / (ramp_stop - ramp_start)
    base = cycle_windows(t, vdiff, base_from, ramp_start, CNODE_CYCLES)
    ramp = cycle_windows(t, vdiff, ramp_from, ramp_stop, CNODE_CYCLES)
    i_base = mean_over(t, current, *base)
    i_ramp = mean_over(t, current, *ramp)
    return -(i_ramp - i_base) / slope


def settled_capacitance(t, current, vdiff, times, swing, margin=0.5e-9):
    """Capacitance from a falling and a rising ramp after settling, each against the flats on both sides.

    times are the edges of flat, fall, flat, rise and flat. ngspice's source current is negative while
    the source charges the node, so a rising ramp draws a negative current.
    """
    if len(times) != 6 or np.any(np.diff(times) <= 0):
        raise ValueError("times must be six increasing edges of flat, fall, flat, rise and flat")
    windows = [cycle_windows(t, vdiff, times[k] + margin, times[k + 1] - margin) for k in range(5)]
    flat_a, fall, flat_b, rise, flat_c = [mean_over(t, current, *window) for window in windows]
    slope = swing / (times[2] - times[1])

    # Interpolate each ramp's baseline in time between its neighbouring flats
    def baseline(before, after, window_before, window_after, window):
        centre = lambda window: 0.5 * (window[0] + window[1])  # noqa: E731
        share = (centre(window) - centre(window_before)) / (centre(window_after) - centre(window_before))
        return before + share * (after - before)

    fall_cap = (fall - baseline(flat_a, flat_b, windows[0], windows[2], windows[1])) / slope
    rise_cap = -(rise - baseline(flat_b, flat_c, windows[2], windows[4], windows[3])) / slope
    return 0.5 * (fall_cap + rise_cap), fall_cap, rise_cap


def startup_time(t, vdiff, stop, share=0.9, tail=3e-9):
    """First time the swing reaches share of its mean over the last tail of the run."""
    envelope_times = np.arange(t[0], stop - 0.2e-9, 0.2e-9)
    envelope = np.array([np.max(np.abs(vdiff[(t >= a) & (t < a + 0.2e-9)])) for a in envelope_times])
    final = float(np.mean(envelope[envelope_times >= stop - tail]))
    if not final > 0.1:
        raise RuntimeError(f"the oscillator reached only {final:.3f} V of swing")
    reached = np.flatnonzero(envelope >= share * final)
    return float(envelope_times[reached[0]])


def threshold(offsets, flagged):
    """Smallest offset flagged, where every larger offset is flagged and every smaller one is not."""
    offsets = np.asarray(offsets, dtype=float)
    flagged = np.asarray(flagged, dtype=bool)
    if offsets.ndim != 1 or len(offsets) != len(flagged) or len(offsets) < 2:
        raise ValueError("offsets and flags must be matching lists of two or more")
    order = np.argsort(offsets)
    offsets, flagged = offsets[order], flagged[order]
    if not flagged[-1]:
        raise RuntimeError(f"the largest offset {offsets[-1] * 1e12:.0f} ps is not flagged")
    if flagged[0]:
        raise RuntimeError(f"the smallest offset {offsets[0] * 1e12:.0f} ps is already flagged")
    first = int(np.argmax(flagged))
    if not np.all(flagged[first:]):
        raise RuntimeError("flags do not rise monotonically with the offset")
    return float(offsets[first]), float(offsets[first - 1])


def divider_delay(in_same, fb_same, in_slowed, fb_slowed, after, edges_per_fb=2 * gears.N_DIV):
    """Input edge to fb edge, from two copies that see one input until `after`, then two input periods.

    The input edges are the crossings of both polarities, because the dividers act on either, and the
    copies count them alike up to `after`. For an fb edge caused later, the input edge whose delay is the
    same in both copies is the one that caused it. The last two fb edges must name edges edges_per_fb apart.
    """
    in_same, fb_same = np.asarray(in_same, float), np.asarray(fb_same, float)
    in_slowed, fb_slowed = np.asarray(in_slowed, float), np.asarray(fb_slowed, float)
    count = min(len(fb_same), len(fb_slowed), len(in_same), len(in_slowed))
    if count < 3 or min(len(in_same), len(in_slowed)) < edges_per_fb:
        raise RuntimeError("too few edges to place the divider delay")
    edges_count = min(len(in_same), len(in_slowed))
    apart = in_slowed[:edges_count] - in_same[:edges_count]
    if np.max(np.abs(apart[in_same[:edges_count] < after])) > 1e-12:
        raise RuntimeError("the two copies' inputs differ before they are meant to")
    step = np.max(np.diff(apart))
    delays, indices = [], []
    for j in (count - 2, count - 1):
        if j >= len(fb_same) or j >= len(fb_slowed):
            raise RuntimeError("the copies gave different numbers of fb edges")
        mismatch = np.abs((fb_slowed[j] - in_slowed[:edges_count]) - (fb_same[j] - in_same[:edges_count]))
        causes = (in_same[:edges_count] < fb_same[j]) & (in_same[:edges_count] > after)
        if not np.any(causes):
            raise RuntimeError(f"fb edge {j} has no input edge after the copies part")
        index = int(np.flatnonzero(causes)[np.argmin(mismatch[causes])])
        # The delay itself moves with the input period by up to 11 ps at ss, so the bound is just under
        # half the step, where the nearest edge is still the only one that fits.
        if mismatch[index] > 0.45 * step:
            raise RuntimeError(f"fb edge {j}: no input edge gives the same delay in both copies")
        delays.append(fb_same[j] - in_same[index])
        indices.append(index)
    if indices[1] - indices[0] != edges_per_fb:
        raise RuntimeError(f"consecutive fb edges come from input edges {indices}, not {edges_per_fb} apart")
    return float(np.mean(delays))


def settled_time(t, values, start, final, tolerance):
    """First time after start from which values stay within tolerance of final."""
    outside = np.flatnonzero((t >= start) & (np.abs(values - final) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise RuntimeError("the record never settles within its tolerance")
    return float(t[last + 1] - start)


def cycle_charges(t, current, starts, period, lead):
    """Charge into P over each reference cycle, from `lead` before its edge to `lead` before the next."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if len(t) != len(current) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise RuntimeError("the pump record is not an increasing time series")
    charges = []
    for start in starts:
        low, high = start - lead, start - lead + period
        if low < t[0] or high > t[-1]:
            raise RuntimeError(f"the cycle at {start:.4e} s is outside the record")
        charges.append(mean_over(t, current, low, high) * period)
    return charges


def pulse_gains(widths, up_charges, dn_charges, icp_up, icp_dn):
    """Delivered current over DC current between consecutive net widths, UP alone then DN alone.

    The charges are net of the lock cycle's and positive for either side, the first width is zero
    and its charges are taken as zero.
    """
    widths = np.asarray(widths, dtype=float)
    if len(widths) < 2 or widths[0] != 0 or np.any(np.diff(widths) <= 0):
        raise ValueError(f"pulse widths must start at zero and increase: {widths}")
    gains = []
    for charges, icp, side in ((up_charges, icp_up, "UP"), (dn_charges, icp_dn, "DN")):
        charges = np.concatenate(([0.0], np.asarray(charges, dtype=float)))
        if len(charges) != len(widths):
            raise ValueError(f"{side}: {len(charges) - 1} charges for {len(widths) - 1} widths")
        if not icp > 0:
            raise ValueError(f"{side}: DC current {icp} is not positive")
        segment = np.diff(charges) / (icp * np.diff(widths))
        if np.any(segment <= 0.2) or np.any(segment > 5):
            raise RuntimeError(f"{side} alone delivers {np.round(segment, 3)} of its DC current between "
                               f"{widths * 1e12} ps, which no working pump gives")
        gains.append([float(value) for value in segment])
    return gains


def corner_factor(value, low, high, name):
    if not low < value < high:
        raise RuntimeError(f"{name} of {value:.4g} is outside {low:.4g} to {high:.4g}")
    return value


class Blocks:
    """Block runs at one corner and the model's parameters made from them."""

    def __init__(self, simulator):
        self.sim = simulator
        self.vdd = simulator.vdd
        self.params = {"vdd": self.vdd}
        self.results = {}

    # Oscillator

    def oscillator_loads(self, prefix="", div16=True):
        """The oscillator with its real loads: dividers, output buffer, trunk and logic, fed by the bias cell.

        Without div16, div2 drives only its wire and the bias line ends in a diode. div16 is more than half
        the deck's devices, and the tank sees it only through div2, so runs that measure the tank leave it out.
        """
        sim = self.sim
        lines = [
            sim.instance("xbias", "bias", {"en": "vdd", "iref_cp": "iref_cp", "ibias_buf": "ibias_buf",
                                           "ibias_vco": "ibias_vco", "ibias_div2": "ibias_div2",
                                           "ibias_div16": "ibias_div16", "ibias_out": "ibias_out",
                                           "vdd": "vdd", "vss": "vss"}),
            sim.instance("xvco", "vco", {"outp": "vco_p", "outn": "vco_n", "vctrl": "vctrl", "b3": "b3", "b2": "b2",
                                         "b1": "b1", "b0": "b0", "ibias": "ibias_vco", "vdd": "vdd", "vss": "vss"}),
            sim.instance("xdiv2", "div2", {"inp": "vco_p", "inn": "vco_n", "outp": "div_p", "outn": "div_n",
                                           "ibias": "ibias_div2", "vdd": "vdd", "vss": "vss"}),
            sim.instance("xdiv16", "div16", {"inp": "div_p", "inn": "div_n", "fb": "fb", "tap": "tap",
                                             "restart": "vss", "ref": "vss", "ibias": "ibias_div16",
                                             "vdd": "vdd", "vss": "vss"}),
            sim.instance("xoutbuf", "outbuf", {"inp": "vco_p", "inn": "vco_n", "clk_p": "clk_p", "clk_n": "clk_n",
                                               "ibias": "ibias_out", "vdd": "vdd", "vss": "vss"}),
            *trunk(),
            "cw_vco_p vco_p vss 15f", "cw_vco_n vco_n vss 15f", "cw_div_p div_p vss 10f", "cw_div_n div_n vss 10f",
            *self.light_loads("fb", "tap"),
            "xmref_diode iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1",
            "xmbuf_diode ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1",
        ]
        if not div16:
            lines = [line for line in lines if not line.startswith(("xdiv16 ", "cw_fb ", "cw_tap "))]
            lines.append("xmdiv16_diode ibias_div16 ibias_div16 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1")
        return lines

    def feedback_loads(self, fb, tap):
        """The input pins that fb meets in the top: the detector's input inverter, the half cell, the lock
        detector's missing-edge flip-flop, and the tap's search-counter flip-flop."""
        sim = self.sim
        lines = [f"cw_{fb} {fb} vss 20f",
                 f"x{fb}_pfd_in {fb} vss vss vdd vdd {fb}_n sky130_fd_sc_hd__inv_1",
                 f"x{fb}_half {fb} {fb}_half vdd vss half"]
        if sim.has_port("lockdet", "fb"):
            lines.append(f"x{fb}_miss {fb} vss vss vss vdd vdd {fb}_miss sky130_fd_sc_hd__dfxtp_1")
        if sim.has_port("div16", "tap"):
            lines += [f"x{tap}_load {tap} vss vss vss vdd vdd {tap}_q sky130_fd_sc_hd__dfxtp_1", f"cw_{tap} {tap} vss 20f"]
        return lines

    def light_loads(self, fb, tap):
        """Kit inverters on fb and the tap; the tank does not see past div16, so its own loads can be light."""
        return [f"cw_{net} {net} vss 20f\nx{net}_load {net} vss vss vdd vdd {net}_b sky130_fd_sc_hd__inv_2"
                for net in (fb, tap) if net == fb or self.sim.has_port("div16", "tap")]

    def band_sources(self, band):
        return [f"vb{bit} b{bit} 0 {self.sim.level((band >> bit) & 1)}" for bit in range(4)]

    def tuning(self):
        """Every band at the park voltage, then whole curves of the band nearest the target and its neighbours."""
        sim = self.sim
        lines = sim.preamble("oscillator tuning") + self.oscillator_loads()
        # Start from the operating point with a current kick, as the vco bench does. KLU fails from this
        # operating point.
        lines += [f"vctrl vctrl 0 pwl(0 {PARK_VOLTS} 1 {PARK_VOLTS})", *self.band_sources(0),
                  f"ikick vco_p vco_n pulse({KICK})", *hold_elements(HELD_NODES)]
        stop = (COUNT_FROM_NS + COUNT_NS + 0.5) * 1e-9
        window = (COUNT_FROM_NS * 1e-9, (COUNT_FROM_NS + COUNT_NS) * 1e-9)
        with sim.session("tuning", lines) as session:
            body = [*hold_values(HELD_NODES), "save v(vco_p) v(vco_n)"]
            for band in range(16):
                body += self.band_alters(band)
                body += [f"tran {STEP_PS}p {stop:.6e} 0 {STEP_PS}p", "let diff = v(vco_p) - v(vco_n)",
                         f"wrdata park_{band}.txt diff", "destroy all"]
            session.run("tuning_park", body)
            at_park = {}
            for band in range(16):
                record = waves.read_table(sim.folder / f"park_{band}.txt")
                at_park[band] = frequency_between(record["time"], record["diff"], *window)

            # Whole curves where the loop can lock
            whole = measured_bands(at_park)
            body = []
            for band in whole:
                body += self.band_alters(band)
                for index, volts in enumerate(MODEL_VOLTS):
                    body += [f"alter @vctrl[pwl] = [ 0 {volts:.3f} 1 {volts:.3f} ]",
                             f"tran {STEP_PS}p {stop:.6e} 0 {STEP_PS}p", "let diff = v(vco_p) - v(vco_n)",
                             "let mid = 0.5*(v(vco_p) + v(vco_n))", f"wrdata tuning_{band}_{index}.txt diff mid",
                             "destroy all"]
            session.run("tuning", body)

        table, swing = {}, {}
        for band in whole:
            freqs = []
            for index in range(len(MODEL_VOLTS)):
                record = waves.read_table(sim.folder / f"tuning_{band}_{index}.txt")
                freqs.append(frequency_between(record["time"], record["diff"], *window))
            if np.any(np.diff(freqs) <= 0):
                raise RuntimeError(f"band {band}: frequency does not rise with vctrl: {freqs}")
            table[band] = list(zip(MODEL_VOLTS, freqs))
            t, diff = record["time"], record["diff"]
            last = (t >= window[0]) & (t <= window[1])
            swing[band] = (0.5 * (np.max(diff[last]) - np.min(diff[last])), float(np.mean(record["mid"][last])))
        self.table, self.swing = table, swing
        curves = shifted_curves(table, at_park)
        self.params["vco_volts"] = list(MODEL_VOLTS)
        self.params["vco_freq"] = [[f for _, f in curves[band]] for band in range(16)]
        log("tuning: " + ", ".join(f"band {band} {at_park[band] / 1e9:.3f} GHz" for band in (0, 15))
            + f" at {PARK_VOLTS} V, whole curves of bands {whole}")

    def band_alters(self, band):
        return [f"alter vb{bit} dc={self.sim.level((band >> bit) & 1)}" for bit in range(4)]

    def oscillator(self):
        """Start-up in the reset band, then the load on vctrl in the lock band, in one session of the
        oscillator without div16."""
        sim = self.sim
        # KLU fails at the first time point from this operating point, so this deck keeps the default solver.
        lines = sim.preamble("oscillator start-up and load on vctrl") + self.oscillator_loads(div16=False)
        lines += ["vctrl vctrl 0 pwl(0 0.9 1 0.9)", *self.band_sources(gears.BAND_RESET),
                  "ikick vco_p vco_n pulse(0 1m 100p 50p 50p 100p 1)", ".save v(vco_p) v(vco_n) i(vctrl)"]
        with sim.session("oscillator", lines) as session:
            self.startup(session)
            self.node_capacitance(session)

    def startup(self, session):
        """Oscillator start-up in the reset band at the park voltage, from its operating point and a small kick."""
        sim = self.sim
        body = [f"tran {STEP_PS}p {STARTUP_NS}n 0 {STEP_PS}p", "let diff = v(vco_p) - v(vco_n)",
                "wrdata startup.txt diff", "destroy all"]
        session.run("startup", body)
        record = waves.read_table(sim.folder / "startup.txt")
        self.params["vco_startup"] = startup_time(record["time"], record["diff"], STARTUP_NS * 1e-9)

    def lock_point(self):
        """The band whose 5.0 GHz point lies nearest the middle of the window, its curve and lock voltage."""
        best = None
        for band, points in self.table.items():
            volts = np.array([v for v, _ in points])
            freqs = np.array([f for _, f in points])
            if not freqs[0] <= gears.F_TARGET <= freqs[-1]:
                continue
            lock = float(np.interp(gears.F_TARGET, freqs, volts))
            if best is None or abs(lock - 0.9) < abs(best[1] - 0.9):
                best = (band, lock)
        if best is None:
            raise RuntimeError("no band reaches the target inside the window")
        band, lock = best
        volts = np.array([v for v, _ in self.table[band]])
        freqs = np.array([f for _, f in self.table[band]])
        slopes = np.diff(freqs) / np.diff(volts)
        kvco = float(np.interp(lock, (volts[:-1] + volts[1:]) / 2, slopes))
        self.band, self.lock_volts, self.kvco, self.curve = band, lock, kvco, (volts, freqs)

    def node_capacitance(self, session):
        """Oscillator load on vctrl in the lock band, settled, beside the vco bench's own figure.

        It starts from the operating point with the tuning run's kick. An initial condition of vdd on the tank
        pulls the varactor levels low through the coupling capacitors for longer than the run.
        """
        sim = self.sim
        volts = CNODE_VOLTS
        ramp_start, ramp_stop = VCO_BENCH_TIMES[:2]
        times = SETTLED_TIMES
        body = [*self.band_alters(self.band), f"alter @ikick[pulse] = [ {KICK} ]"]
        for index, centre in enumerate(volts):
            low, high = centre - RAMP_VOLTS / 2, centre + RAMP_VOLTS / 2
            knots = [(0, low), (ramp_start, low), (ramp_stop, high), (times[1], high), (times[2], low),
                     (times[3], low), (times[4], high), (times[5], high)]
            pwl = " ".join(f"{when:.4e} {level:.4f}" for when, level in knots)
            body += [f"alter @vctrl[pwl] = [ {pwl} ]", f"tran {NODE_STEP_PS}p {times[5]:.6e} 0 {NODE_STEP_PS}p",
                     "let diff = v(vco_p) - v(vco_n)", f"wrdata cnode_{index}.txt diff i(vctrl)", "destroy all"]
        session.run("oscillator_node", body)

        found = {}
        for index, centre in enumerate(volts):
            record = read_record(sim.folder / f"cnode_{index}.txt")
            t, diff, current = record["time"], record["diff"], record["i(vctrl)"]
            bench = vco_bench_capacitance(t, current, diff, ramp_start, ramp_stop, VCO_BENCH_TIMES[2],
                                          VCO_BENCH_TIMES[3], RAMP_VOLTS)
            settled, falling, rising = settled_capacitance(t, current, diff, times, RAMP_VOLTS)
            if not 1e-15 < settled < 2e-12:
                raise RuntimeError(f"oscillator load on vctrl of {settled:.3g} F at {centre} V is not believable")
            found[centre] = (settled, bench, falling, rising)
        self.cnode_vco = found
        return found

    def cnode_at_lock(self):
        """The oscillator's settled load at the lock voltage, a quadratic through the three points."""
        volts = np.array(CNODE_VOLTS)
        values = np.array([self.cnode_vco[v][0] for v in CNODE_VOLTS])
        return float(np.polyval(np.polyfit(volts, values, 2), self.lock_volts))

    # Filter, pump and wires on node P

    def filter_nets(self, codes, ry_en, cp_pre="vss", park="vss", p="p", x="x", bo="bo"):
        level = lambda bit: "vdd" if bit else "vss"  # noqa: E731
        return {"p": p, "x": x, "bo": bo, "r2": level(codes["rx"] >> 2 & 1), "r1": level(codes["rx"] >> 1 & 1),
                "r0": level(codes["rx"] & 1), "ry_en": level(ry_en), "c1": level(codes["cp"] >> 1 & 1),
                "c0": level(codes["cp"] & 1), "cp_pre": cp_pre, "park": park, "vdd": "vdd", "vss": "vss"}

    def static(self):
        """DC and AC runs of pump and filter: currents, resistances and capacitances."""
        self.static_values = {**self.pump(), **self.filter()}
        return self.static_values

    def pump(self):
        """Pump current per code from the bias cell's reference, its leakage when disabled, its load on P."""
        sim, vdd = self.sim, self.vdd
        lines = sim.preamble("pump, DC and AC")
        lines += [sim.instance("xbias", "bias", {"en": "vdd", "iref_cp": "iref_cp", "ibias_buf": "ibias_buf",
                                                 "ibias_vco": "ibias_vco", "ibias_div2": "ibias_div2",
                                                 "ibias_div16": "ibias_div16", "ibias_out": "ibias_out",
                                                 "vdd": "vdd", "vss": "vss"}),
                  *[f"xm{net}_diode {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
                    for net in ("ibias_buf", "ibias_vco", "ibias_div2", "ibias_div16", "ibias_out")],
                  sim.instance("xcpbuf", "cpbuf", pump_alone({"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "p": "p",
                                                           "cp_en": "en", "i2": "i2", "i1": "i1", "i0": "i0",
                                                           "iref_cp": "iref_cp"})),
                  "vp p 0 dc 0.9 ac 0", "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
                  f"ven en 0 {vdd}", "vi2 i2 0 0", "vi1 i1 0 0", "vi0 i0 0 0"]
        body = [f"echo \"vdd_v {vdd}\" > pump.txt"]

        # disabled at the lock voltage, then its load on P in the passive code
        passive = gears.GEARS["pass"]["icp"]
        body += [f"alter vi{bit} dc={sim.level(passive >> bit & 1)}" for bit in range(3)]
        body += ["alter ven dc=0", f"alter vp dc={self.lock_volts:.4f}", "op",
                 "echo \"pump_leak $&i(vp)\" >> pump.txt", f"alter ven dc={vdd}", "alter vp acmag=1"]
        for volts in CNODE_VOLTS:
            body += [f"alter vp dc={volts}", "ac lin 1 10meg 10meg", "let yp = imag(i(vp))",
                     f"echo \"pump_cnode_{volts} $&yp\" >> pump.txt", "destroy all"]
        body += ["alter vp acmag=0", "alter vp dc=0.9"]

        # current per code, UP then DN
        # Source stepping reaches these operating points several times faster than gmin stepping and gives the
        # same currents within 1e-5, but it leaves the disabled pump's leakage wrong, so it is set only here.
        body += ["option gminsteps=0"]
        for code in range(8):
            body += [f"alter vi{bit} dc={sim.level(code >> bit & 1)}" for bit in range(3)]
            body += [f"alter vup dc={vdd}", "alter vupb dc=0", "op", f"echo \"icp_up_{code} $&i(vp)\" >> pump.txt",
                     "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0", "op",
                     f"echo \"icp_dn_{code} $&i(vp)\" >> pump.txt", "alter vdn dc=0", f"alter vdnb dc={vdd}"]
        sim.run("pump", lines + sim.control(body))
        names = ([f"icp_{way}_{code}" for way in ("up", "dn") for code in range(8)] + ["pump_leak"]
                 + [f"pump_cnode_{volts}" for volts in CNODE_VOLTS])
        return read_values(sim.folder / "pump.txt", names)

    def filter(self):
        """RX and RY per code, capacitances on P and X, park divider and leakage, every node held."""
        sim, vdd = self.sim, self.vdd
        passive, mult = gears.GEARS["pass"], gears.GEARS["mult"]
        nets = self.filter_nets(passive, 0)
        nets.update({"r2": "r2", "r1": "r1", "r0": "r0", "ry_en": "ry_en", "c1": "c1", "c0": "c0", "park": "park"})

        # The buffer's bias comes from a bench current here, because the bias cell's start-up state sends
        # every operating point of this large deck through gmin stepping.
        lines = sim.preamble("filter, DC and AC")
        lines += [sim.instance("xlf", "lf", nets),
                  sim.instance("xcpbuf", "cpbuf", buffer_alone({"x": "x", "bo": "bo", "buf_en": "vss",
                                                               "ibias_buf": "ibias_buf"})),
                  "ibias vdd ibias_buf 20u",
                  "vp p 0 dc 0.9 ac 0", "vx x 0 dc 0.9 ac 0", "vbo bo 0 dc 0.9",
                  "vr2 r2 0 0", "vr1 r1 0 0", "vr0 r0 0 0", "vry ry_en 0 0", "vc1 c1 0 0", "vc0 c0 0 0",
                  "vpark park 0 0"]
        body = [f"echo \"vdd_v {vdd}\" > filter.txt"]

        # RX and RY per code, 10 mV across each
        body += [f"alter vry dc={vdd}", "alter vx dc=0.91", "alter vbo dc=0.89"]
        for code in range(8):
            body += [f"alter vr{bit} dc={sim.level(code >> bit & 1)}" for bit in range(3)]
            body += ["op", f"echo \"rx_current_{code} $&i(vx)\" >> filter.txt",
                     f"echo \"ry_current_{code} $&i(vbo)\" >> filter.txt"]
        body += ["alter vry dc=0", "alter vx dc=0.9", "alter vbo dc=0.9"]
        body += [f"alter vr{bit} dc={sim.level(passive['rx'] >> bit & 1)}" for bit in range(3)]

        # leakage into P at the lock voltage; what leaks from X reaches P through RX
        lock = f"{self.lock_volts:.4f}"
        body += [f"alter vp dc={lock}", f"alter vx dc={lock}", f"alter vbo dc={lock}", "op",
                 "let leak = i(vp) + i(vx)", "echo \"filter_leak $&leak\" >> filter.txt"]

        # park divider at two voltages
        body += [f"alter vpark dc={vdd}"]
        for name, volts in (("park_low", 0.8), ("park_high", 1.0)):
            body += [f"alter vp dc={volts}", f"alter vx dc={volts}", f"alter vbo dc={volts}", "op",
                     f"echo \"{name} $&i(vp)\" >> filter.txt"]
        body += ["alter vpark dc=0", "alter vp acmag=1"]

        # P with the bank off at the three points, x and bo held
        for volts in CNODE_VOLTS:
            body += [f"alter vp dc={volts}", f"alter vx dc={volts}", f"alter vbo dc={volts}",
                     "ac lin 1 10meg 10meg", "let yp = imag(i(vp))", f"echo \"cnode_{volts} $&yp\" >> filter.txt",
                     "destroy all"]

        # RY closed in the multiplier code, then each Cp segment in the passive code
        body += ["alter vp dc=0.9", "alter vx dc=0.9", "alter vbo dc=0.9"]
        body += [f"alter vr{bit} dc={sim.level(mult['rx'] >> bit & 1)}" for bit in range(3)]
        for name, setting in (("ry_open", "alter vry dc=0"), ("ry_closed", f"alter vry dc={vdd}")):
            body += [setting, "ac lin 1 10meg 10meg", "let yp = imag(i(vp))",
                     f"echo \"{name} $&yp\" >> filter.txt", "destroy all"]
        body += ["alter vry dc=0"]
        body += [f"alter vr{bit} dc={sim.level(passive['rx'] >> bit & 1)}" for bit in range(3)]
        for name, c1, c0 in (("bank_off", 0, 0), ("bank_1", 0, 1), ("bank_2", 1, 0)):
            body += [f"alter vc1 dc={sim.level(c1)}", f"alter vc0 dc={sim.level(c0)}", "ac lin 1 10meg 10meg",
                     "let yp = imag(i(vp))", f"echo \"{name} $&yp\" >> filter.txt", "destroy all"]

        # integrating capacitor from X, P held
        body += ["alter vc1 dc=0", "alter vc0 dc=0", "alter vp acmag=0", "alter vx acmag=1", "ac lin 1 1meg 1meg",
                 "let yx = imag(i(vx))", "echo \"c_int $&yx\" >> filter.txt", "destroy all"]
        sim.run("filter", lines + sim.control(body))
        names = ([f"{kind}_current_{code}" for kind in ("rx", "ry") for code in range(8)]
                 + ["filter_leak", "park_low", "park_high", "ry_open", "ry_closed", "bank_off", "bank_1", "bank_2",
                    "c_int"] + [f"cnode_{volts}" for volts in CNODE_VOLTS])
        return read_values(sim.folder / "filter.txt", names)

    def buffer(self):
        """Buffer offset and follower bandwidth with its multiplier-gear load, enable time, bias start-up."""
        sim, vdd = self.sim, self.vdd
        mult = gears.GEARS["mult"]
        filter_nets = self.filter_nets(mult, 1, cp_pre="pre", p="p")
        filter_nets["ry_en"] = "ry"
        lines = sim.preamble("buffer and bias")
        lines += [sim.instance("xbias", "bias", {"en": "bias_en", "iref_cp": "iref_cp", "ibias_buf": "ibias_buf",
                                                 "ibias_vco": "ibias_vco", "ibias_div2": "ibias_div2",
                                                 "ibias_div16": "ibias_div16", "ibias_out": "ibias_out",
                                                 "vdd": "vdd", "vss": "vss"}),
                  "vmeter iref_cp iref_cp_d 0",
                  *[f"xm{net}_diode {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
                    for net in ("iref_cp_d", "ibias_vco", "ibias_div2", "ibias_div16", "ibias_out")],
                  sim.instance("xcpbuf", "cpbuf", buffer_alone({"x": "x", "bo": "bo", "buf_en": "buf_en",
                                                               "ibias_buf": "ibias_buf"})),
                  sim.instance("xlf", "lf", filter_nets),
                  "vx x 0 dc 0.9 ac 1", "vp p 0 0.9", "cw_bo bo vss 10f", "cw_x x vss 10f",
                  f"vbias_en bias_en_src 0 pwl(0 {vdd} 1 {vdd})",
                  "xbias_drv bias_en_src vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2",
                  f"vbuf_en buf_en_src 0 pwl(0 {vdd} 1 {vdd})",
                  "xbuf_drv buf_en_src vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2",
                  "vpre pre 0 0", f"vry ry 0 {vdd}", ".save v(bo) v(x) v(buf_en) i(vmeter)"]
        # 10 MHz is the 81st point of the sweep, so one AC run gives both the bandwidth and the phase lag there
        body = ["op", "let offset = v(bo) - v(x)", "echo \"offset $&offset\" > buffer.txt",
                "ac dec 40 1e5 1e10", "let gain = abs(v(bo))", "let target = gain[0]/sqrt(2)",
                "meas ac bandwidth when gain=target fall=1", "echo \"bandwidth $&bandwidth\" >> buffer.txt",
                "let lag = -cph(v(bo))[80]", "let lag_freq = real(frequency[80])",
                "echo \"lag $&lag\" >> buffer.txt", "echo \"lag_freq $&lag_freq\" >> buffer.txt", "destroy all",

                # enable with the precharge on and RY open, as at the gear shift
                f"alter @vbuf_en[pwl] = [ 0 0 5n 0 5.06n {vdd} ]", f"alter vpre dc={vdd}", "alter vry dc=0",
                f"tran 0.1n {ENABLE_NS}n 0 0.5n", "wrdata buffer_enable.txt v(bo) v(x) v(buf_en)", "destroy all",

                # bias from its enable, the buffer on
                f"alter @vbuf_en[pwl] = [ 0 {vdd} 1 {vdd} ]", "alter vpre dc=0", f"alter vry dc={vdd}",
                f"alter @vbias_en[pwl] = [ 0 0 10n 0 10.06n {vdd} ]",
                f"tran 0.5n {BIAS_START_NS}n 0 5n", "wrdata bias_start.txt i(vmeter)", "destroy all"]
        sim.run("buffer", lines + sim.control(body))

        values = read_values(sim.folder / "buffer.txt", ["offset", "bandwidth", "lag", "lag_freq"])
        if abs(values["lag_freq"] / LAG_HZ - 1) > 1e-6:
            raise RuntimeError(f"the buffer's phase lag was read at {values['lag_freq']:.6g} Hz, not {LAG_HZ:.6g} Hz")
        if not 0 < values["lag"] < np.pi / 2:
            raise RuntimeError(f"the buffer's phase lag at 10 MHz is {values['lag']:.3f} rad")

        # The follower's magnitude dips and peaks near 100 MHz with its load, so the model's single pole
        # is the one with the same phase lag at 10 MHz, not the -3 dB point.
        pole = LAG_HZ / np.tan(values["lag"])
        self.buffer_bandwidth = values["bandwidth"]
        enable = waves.read_table(sim.folder / "buffer_enable.txt")
        t = enable["time"]
        rise = edges.crossings(t, enable["v(buf_en)"], vdd / 2, "rise")
        if len(rise) != 1:
            raise RuntimeError("the buffer enable edge was not found")
        error = enable["v(bo)"] - enable["v(x)"] - values["offset"]
        enable_time = settled_time(t, error, rise[0], 0.0, 5e-3)
        start = waves.read_table(sim.folder / "bias_start.txt")
        t, current = start["time"], start["i(vmeter)"]
        final = mean_over(t, current, t[-1] * 0.9, t[-1])
        if not final > 1e-6:
            raise RuntimeError(f"the bias cell settles at {final:.3g} A of pump reference")
        startup = settled_time(t, current, 10e-9, final, 0.05 * abs(final))
        self.params.update({"buf_offset": values["offset"], "buf_bw": pole, "buf_enable": enable_time,
                            "bias_startup": startup})

    @staticmethod
    def lockdet_pins():
        """The lock detector's input pins on UP and DN: its first delay stage and a sampler's data pair each.

        The samplers themselves cost more to simulate than the detector and pump, and only their pins
        load the detector. DN also carries the missing-edge flip-flop's D pin, taken as 2 fF.
        """
        lines = []
        for net in ("up", "dn"):
            for stage, (width_n, width_p) in (("delay", (1.2, 2.4)), ("sample", (1.0, 2.0))):
                lines += [transistor(f"x{net}_{stage}_n", f"{net}_{stage}", net, "vss", "n", width_n),
                          transistor(f"x{net}_{stage}_p", f"{net}_{stage}", net, "vdd", "p", width_p)]
        return lines + ["cup_pins up vss 2f", "cdn_pins dn vss 4f"]

    def pulse_charge(self):
        """Charge a pulse delivers against its net width, at both gear codes, through the detector.

        P is held at the lock voltage. After lock cycles fb is late, then early, by each width in turn, one
        cycle each, and every cycle's charge is taken less the lock cycle's.
        """
        sim, vdd, period = self.sim, self.vdd, gears.T_REF
        widths = [w * 1e-12 for w in PULSE_WIDTHS_PS[1:]]
        offsets = [0.0] * PULSE_LOCK_CYCLES + [sign * w for w in widths for sign in (1, -1)]
        ref, fb, starts = [], [], []
        now = 3e-9
        for offset in offsets:
            ref += pulse_knots(now, period, vdd)
            fb += pulse_knots(now + offset, period, vdd)
            starts.append(now)
            now += period
        stop = now - 1.9e-9
        bias = {"en": "vdd", "iref_cp": "iref_cp", "ibias_buf": "ibias_buf", "ibias_vco": "ibias_vco",
                "ibias_div2": "ibias_div2", "ibias_div16": "ibias_div16", "ibias_out": "ibias_out",
                "vdd": "vdd", "vss": "vss"}
        lines = sim.preamble("pump pulses through the detector")
        lines += [sim.instance("xbias", "bias", bias),
                  *[f"xm{net}_diode {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
                    for net in ("ibias_buf", "ibias_vco", "ibias_div2", "ibias_div16", "ibias_out")],
                  *self.driven_detector(ref, fb),
                  *self.lockdet_pins(),
                  *[f"cw_{net} {net} vss 10f" for net in ("up", "upb", "dn", "dnb")],
                  sim.instance("xcpbuf", "cpbuf", pump_alone({"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "p": "p",
                                                           "cp_en": "vdd", "i2": "i2", "i1": "i1", "i0": "i0",
                                                           "iref_cp": "iref_cp"})),
                  f"vp p 0 {self.lock_volts:.4f}", "vi2 i2 0 0", "vi1 i1 0 0", "vi0 i0 0 0",
                  ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0", ".save i(vp)", ".option klu"]
        codes = sorted({gears.GEARS[gear]["icp"] for gear in ("pass", "mult")})
        body = []
        for code in codes:
            body += [f"alter vi{bit} dc={sim.level(code >> bit & 1)}" for bit in range(3)]
            body += [f"tran 5p {stop:.6e} 0 {PULSE_STEP_PS}p", f"wrdata pulse_{code}.txt i(vp)",
                     "destroy all"]
        sim.run("pump_pulses", lines + sim.control(body))

        # UP's charge with fb late, DN's with fb early, each less the last lock cycle's
        # The first lock cycle still carries the start from the operating point, so it is not used.
        values = self.static_values
        found = {}
        for code in codes:
            record = waves.read_table(sim.folder / f"pulse_{code}.txt")
            charges = cycle_charges(record["time"], record["i(vp)"], starts, period, 2e-9)
            lock = charges[PULSE_LOCK_CYCLES - 1]
            late = [charges[PULSE_LOCK_CYCLES + 2 * k] - lock for k in range(len(widths))]
            early = [lock - charges[PULSE_LOCK_CYCLES + 2 * k + 1] for k in range(len(widths))]
            found[code] = (lock, *pulse_gains([0.0] + widths, late, early, values[f"icp_up_{code}"],
                                              -values[f"icp_dn_{code}"]))
            log(f"pump pulses, code {code}: lock {lock * 1e15:.2f} fC, UP " +
                " ".join(f"{g:.3f}" for g in found[code][1]) + ", DN " + " ".join(f"{g:.3f}" for g in found[code][2]))

        # codes with no run of their own take the nearest measured code's table
        nearest = [min(codes, key=lambda measured: (abs(measured - code), measured)) for code in range(8)]
        self.params["cp_width"] = [w * 1e-12 for w in PULSE_WIDTHS_PS]
        self.params["cp_lock_q"] = [found[nearest[code]][0] for code in range(8)]
        self.params["cp_gain_up"] = [found[nearest[code]][1] for code in range(8)]
        self.params["cp_gain_dn"] = [found[nearest[code]][2] for code in range(8)]

    # Detector, lock detector and half cells

    def driven_detector(self, ref, fb):
        """The detector fed from kit buffers, whose sources follow the given PWL knots."""
        sim = self.sim
        return [f"vrefsrc refsrc 0 pwl({' '.join(f'{a:.6e} {b:.3f}' for a, b in ref)})",
                f"vfbsrc fbsrc 0 pwl({' '.join(f'{a:.6e} {b:.3f}' for a, b in fb)})",
                "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
                "xfbbuf fbsrc vss vss vdd vdd fb sky130_fd_sc_hd__buf_2",
                "cw_ref ref vss 20f", "cw_fb fb vss 20f",
                sim.instance("xpfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                             "dnb": "dnb", "vdd": "vdd", "vss": "vss"})]

    def detector_sources(self, offsets, lock_cycles):
        """PWL knots of ref and fb with a chosen offset each probe cycle, after cycles in lock.

        Probe cycles run at twice the reference rate to save time. The lock detector's flip-flops act within
        a nanosecond of each edge, so the shorter cycle does not move its thresholds. The record ends with
        the last probe cycle, because its flag is read at 0.8 of that cycle.
        """
        vdd = self.vdd
        ref, fb, starts = [], [], []
        now = 2e-9
        for k in range(lock_cycles + len(offsets)):
            probe = k >= lock_cycles
            period = gears.T_REF / 2 if probe else gears.T_REF
            offset = offsets[k - lock_cycles] if probe else 0.0
            ref += pulse_knots(now, period, vdd)
            fb += pulse_knots(now + offset, period, vdd)
            starts.append((now, period))
            now += period
        return ref, fb, starts, now

    def detector_circuit(self, ref, fb):
        sim = self.sim
        lines = sim.preamble("detector", ["sky130_fd_sc_hd__dfxtp_1"])
        lines += [*self.driven_detector(ref, fb),
                  sim.instance("xlockdet", "lockdet", {"up": "up", "dn": "dn", "fb": "fb", "phase_bad": "phase_bad",
                                                       "ref_miss": "ref_miss", "vdd": "vdd", "vss": "vss"}),
                  *[f"cw_{net} {net} vss 10f" for net in ("up", "upb", "dn", "dnb")],
                  sim.instance("xcpbuf", "cpbuf", pump_alone({"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "p": "pcp",
                                                           "cp_en": "vdd", "i2": "vss", "i1": "vdd", "i0": "vss",
                                                           "iref_cp": "iref"})),
                  "vpcp pcp 0 0.9", "iiref vdd iref 20u",
                  "xhalf_ref ref clk_ref2 vdd vss half", "xhalf_fb fb clk_fb2 vdd vss half",
                  *logic_loads(sim),
                  ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0",
                  ".save v(ref) v(fb) v(up) v(dn) v(phase_bad) v(clk_ref2)", ".option klu"]
        return lines

    def detector_run(self, session, name, offsets, lock_cycles):
        """One detector record in the session; the sources are set to this run's offsets first."""
        ref, fb, starts, stop = self.detector_sources(offsets, lock_cycles)
        pwl = lambda knots: " ".join(f"{a:.6e} {b:.3f}" for a, b in knots)  # noqa: E731
        body = [f"alter @vrefsrc[pwl] = [ {pwl(ref)} ]", f"alter @vfbsrc[pwl] = [ {pwl(fb)} ]",
                f"tran 1p {stop:.6e} 0 50p", f"wrdata {name}.txt v(ref) v(fb) v(up) v(dn) v(phase_bad) v(clk_ref2)",
                "destroy all"]
        session.run(name, body)
        return waves.read_table(self.sim.folder / f"{name}.txt"), starts

    def flags(self, table, starts, lock_cycles, count):
        """phase_bad late in each probe cycle, after the lock detector has acted and before the next edge."""
        times = [start + 0.8 * period for start, period in starts[lock_cycles:lock_cycles + count]]
        return np.interp(times, table["time"], table["v(phase_bad)"]) > self.vdd / 2

    def detector(self):
        """Detector delay and overlap in lock, and the lock detector's threshold each way."""
        coarse = [sign * offset * 1e-12 for offset in COARSE_PS for sign in (1, -1)]
        ref, fb, _, _ = self.detector_sources(coarse, LOCK_CYCLES)
        with self.sim.session("detector", self.detector_circuit(ref, fb)) as session:
            table, starts = self.detector_run(session, "detector_coarse", coarse, LOCK_CYCLES)
            flagged = self.flags(table, starts, LOCK_CYCLES, len(coarse))
            lag = threshold([o for o in coarse if o > 0], [f for o, f in zip(coarse, flagged) if o > 0])
            lead = threshold([-o for o in coarse if o < 0], [f for o, f in zip(coarse, flagged) if o < 0])
            found = self.detector_timing(table, starts)

            # Fine pass inside each bracket, whose ends the coarse pass has already flagged and cleared
            fine = []
            for sign, (flag_at, clear_at) in ((1, lag), (-1, lead)):
                fine += [sign * value for value in np.linspace(clear_at, flag_at, FINE_STEPS + 2)[1:-1]]
            table, starts = self.detector_run(session, "detector_fine", fine, 1)
        flagged = self.flags(table, starts, 1, len(fine))
        for key, sign, (flag_at, clear_at) in (("lockdet_lag", 1, lag), ("lockdet_lead", -1, lead)):
            offsets = [clear_at, flag_at] + [sign * o for o in fine if sign * o > 0]
            marks = [False, True] + [f for o, f in zip(fine, flagged) if sign * o > 0]
            found[key] = threshold(offsets, marks)[0]
        self.params.update(found)

    def detector_timing(self, table, starts):
        """Delay from ref to UP and the UP/DN overlap over the lock cycles, and the half cell's delay."""
        # lock cycles: delay from ref to UP, and the overlap of UP and DN
        t, half = table["time"], self.vdd / 2
        ref = edges.crossings(t, table["v(ref)"], half, "rise")
        up_rise = edges.crossings(t, table["v(up)"], half, "rise")
        up_fall = edges.crossings(t, table["v(up)"], half, "fall")
        dn_rise = edges.crossings(t, table["v(dn)"], half, "rise")
        dn_fall = edges.crossings(t, table["v(dn)"], half, "fall")
        delays, overlaps = [], []
        for k in range(1, LOCK_CYCLES):
            start, stop = ref[k], ref[k] + gears.T_REF / 2
            pick = lambda times: times[(times > start) & (times < stop)]  # noqa: E731
            ur, uf, dr, df = pick(up_rise), pick(up_fall), pick(dn_rise), pick(dn_fall)
            if not (len(ur) == len(uf) == len(dr) == len(df) == 1):
                raise RuntimeError(f"lock cycle {k}: UP and DN do not pulse once each")
            delays.append(ur[0] - start)
            overlaps.append(min(uf[0], df[0]) - max(ur[0], dr[0]))
        clk = edges.crossings(t, table["v(clk_ref2)"], half, "rise")
        clk_fall = edges.crossings(t, table["v(clk_ref2)"], half, "fall")
        half_delays = []
        for edge in np.concatenate((clk, clk_fall)):
            before = ref[ref < edge]
            if len(before) and edge < starts[LOCK_CYCLES][0]:
                half_delays.append(edge - before[-1])
        if len(half_delays) < 2:
            raise RuntimeError("the half cell did not toggle")

        return {"pfd_delay": float(np.mean(delays)), "pfd_overlap": float(np.mean(overlaps)),
                "half_delay": float(np.median(half_delays))}

    # Dividers

    def divider(self):
        """Divider delay from two driven copies, then the restart delay of the faster copy."""
        sim, vdd = self.sim, self.vdd
        if not sim.has_port("div16", "restart"):
            raise RuntimeError("div16 has no restart port, so the restart delay cannot be measured")
        amplitude, common = self.swing[self.band]
        fast, slow = gears.F_TARGET, gears.F_TARGET * DIVIDER_SLOW
        # The first reference edge releases both copies while their inputs are still flat, so they count
        # from the same input edge.
        start, first_ref = 1e-9, 0.3e-9
        restart_at = start + 2.4 * gears.N_DIV / fast
        ref_edge = first_ref + gears.T_REF * np.ceil((restart_at + 2e-9 - first_ref) / gears.T_REF)
        release_at = ref_edge - 1e-9
        stop = ref_edge + 2e-9
        lines = sim.preamble("dividers, driven", ["sky130_fd_sc_hd__dfxtp_1"])
        lines += [sim.instance("xbias", "bias", {"en": "vdd", "iref_cp": "iref_cp", "ibias_buf": "ibias_buf",
                                                 "ibias_vco": "ibias_vco", "ibias_div2": "ibias_div2",
                                                 "ibias_div16": "ibias_div16", "ibias_out": "ibias_out",
                                                 "vdd": "vdd", "vss": "vss"}),
                  *[f"xm{net}_diode {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
                    for net in ("iref_cp", "ibias_buf", "ibias_vco", "ibias_out")]]
        part = start + 0.3 * gears.N_DIV / fast
        for name, freq, restart in (("fast", fast, "restart"), ("slow", slow, "vss")):
            # Half the tank swing each side, through about the tank's own impedance. The slow copy's input
            # follows the fast one's until `part`, then runs at its own period.
            cycles = f"({fast:.6e}*(time-{start:.4e}) + {freq - fast:.6e}*max(time-{part:.4e},0))"
            wave = f"{amplitude / 2:.4f}*sin(6.283185307*{cycles})*(time>{start:.4e})"
            lines += [f"bsrc_{name}_p src_{name}_p 0 v = {common:.4f} + {wave}",
                      f"bsrc_{name}_n src_{name}_n 0 v = {common:.4f} - {wave}",
                      f"rsrc_{name}_p src_{name}_p in_{name}_p 100", f"rsrc_{name}_n src_{name}_n in_{name}_n 100",
                      f"cw_in_{name}_p in_{name}_p vss 15f", f"cw_in_{name}_n in_{name}_n vss 15f",
                      sim.instance(f"xdiv2_{name}", "div2", {"inp": f"in_{name}_p", "inn": f"in_{name}_n",
                                                             "outp": f"d_{name}_p", "outn": f"d_{name}_n",
                                                             "ibias": "ibias_div2", "vdd": "vdd", "vss": "vss"}),
                      f"cw_d_{name}_p d_{name}_p vss 10f", f"cw_d_{name}_n d_{name}_n vss 10f",
                      sim.instance(f"xdiv16_{name}", "div16", {"inp": f"d_{name}_p", "inn": f"d_{name}_n",
                                                               "fb": f"fb_{name}", "tap": f"tap_{name}",
                                                               "restart": restart, "ref": "ref",
                                                               "ibias": "ibias_div16", "vdd": "vdd", "vss": "vss"}),
                      *self.feedback_loads(f"fb_{name}", f"tap_{name}")]

        # restart the fast copy once its fb edges are in, and release it on a reference edge
        lines += [f"vrestart restart_src 0 pwl(0 0 {restart_at:.4e} 0 {restart_at + 60e-12:.4e} {vdd} "
                  f"{release_at:.4e} {vdd} {release_at + 60e-12:.4e} 0)",
                  "xrestart_drv restart_src vss vss vdd vdd restart sky130_fd_sc_hd__buf_2", "cw_restart restart vss 10f",
                  f"vrefsrc refsrc 0 pulse(0 {vdd} {first_ref:.4e} 60p 60p {gears.T_REF / 2:.4e} {gears.T_REF:.4e})",
                  "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2", "cw_ref ref vss 20f"]
        save = "v(in_fast_p) v(in_fast_n) v(fb_fast) v(in_slow_p) v(in_slow_n) v(fb_slow) v(ref) v(restart)"
        body = [f"tran {DIVIDER_STEP_PS}p {stop:.6e} 0 {DIVIDER_STEP_PS}p", f"wrdata divider.txt {save}"]
        sim.run("divider", lines + [f".save {save}", ".option klu"] + sim.control(body))

        table = read_record(sim.folder / "divider.txt")
        t = table["time"]
        found = {}
        for name, freq in (("fast", fast), ("slow", slow)):
            # Before its sine starts the input sits at zero, where kickback from the divider crosses it.
            difference = table[f"v(in_{name}_p)"] - table[f"v(in_{name}_n)"]
            inputs = np.sort(np.concatenate([edges.crossings(t, difference, 0.0, way) for way in ("rise", "fall")]))
            fb = edges.crossings(t, table[f"v(fb_{name})"], vdd / 2, "rise")
            found[name] = (inputs[inputs > start + 0.25 / freq], fb)
        inputs, fb = found["fast"]
        before = fb < restart_at
        slow_inputs, slow_fb = found["slow"]
        self.params["div_delay"] = divider_delay(inputs, fb[before], slow_inputs, slow_fb, part)
        released = edges.crossings(t, table["v(restart)"], vdd / 2, "fall")
        ref = edges.crossings(t, table["v(ref)"], vdd / 2, "rise")
        if len(released) != 1:
            raise RuntimeError("the restart pulse was not found")
        ref = ref[ref > released[0]]
        after = fb[fb > released[0]]
        if len(ref) == 0 or len(after) == 0 or after[0] < ref[0]:
            raise RuntimeError("div16 gave no fb edge after the reference edge that releases it")
        self.params["restart_delay"] = float(after[0] - ref[0])

    # The model's parameters

    def measure(self):
        """Every block run at this corner, in order; the lock band comes from the tuning runs."""
        self.tuning()
        self.lock_point()
        self.oscillator()
        self.static()
        self.pulse_charge()
        self.buffer()
        self.detector()
        self.divider()
        self.extract()
        return self.params

    def extract(self):
        values = self.static_values
        omega = 2 * np.pi * 10e6
        self.params["icp_up"] = [values[f"icp_up_{code}"] for code in range(8)]
        self.params["icp_dn"] = [-values[f"icp_dn_{code}"] for code in range(8)]
        for code in range(8):
            if not self.params["icp_up"][code] > 0 or not self.params["icp_dn"][code] > 0:
                raise RuntimeError(f"pump code {code} delivers no current one way")
        self.params["cp_leak"] = values["pump_leak"] + values["filter_leak"]
        self.params["rx"] = [0.01 / -values[f"rx_current_{code}"] for code in range(8)]
        self.params["ry"] = [0.01 / values[f"ry_current_{code}"] for code in range(8)]
        for kind in ("rx", "ry"):
            if min(self.params[kind]) <= 0:
                raise RuntimeError(f"{kind} has a code with no positive resistance: {self.params[kind]}")
        # A source driving a capacitor carries -j omega C, so each capacitance is -imag / omega.
        self.params["c_int"] = -values["c_int"] / (2 * np.pi * 1e6)
        self.params["cp_seg"] = [-(values["bank_1"] - values["bank_off"]) / omega,
                                 -(values["bank_2"] - values["bank_off"]) / omega]
        self.params["cnode_mult_extra"] = -(values["ry_closed"] - values["ry_open"]) / omega
        wire = pll_wire("cw_vctrl")
        self.cnode_static = {volts: -(values[f"cnode_{volts}"] + values[f"pump_cnode_{volts}"]) / omega + wire
                             for volts in CNODE_VOLTS}
        self.params["cnode"] = [self.cnode_vco[volts][0] + self.cnode_static[volts] for volts in CNODE_VOLTS]
        low, high = -values["park_low"], -values["park_high"]
        self.params["park_r"] = 0.2 / (high - low)
        self.params["park_v"] = 0.8 - low * self.params["park_r"]
        corner_factor(self.params["c_int"], 5e-12, 20e-12, "the integrating capacitor")
        for index, segment in enumerate(self.params["cp_seg"]):
            corner_factor(segment, 0.05e-12, 1e-12, f"Cp segment {index}")
        return self.params


def pulse_knots(edge, period, vdd, rise=60e-12):
    return [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (edge + period / 2 - rise / 2, vdd),
            (edge + period / 2 + rise / 2, 0.0)]


def trunk():
    """The lanes' clock trunk, 100 Ohm and 250 fF a side."""
    return ["rtrunk_p clk_p trunk_p 100", "rtrunk_n clk_n trunk_n 100",
            "ctrunk_p trunk_p vss 250f", "ctrunk_n trunk_n vss 250f"]


def logic_loads(sim):
    """The logic's inputs on the analog outputs, as kit flip-flop pins and 20 fF of wire each."""
    lines = []
    for net in ("clk_ref2", "clk_fb2"):
        lines += [f"x{net}_load {net} vss vss vss vdd vdd {net}_q sky130_fd_sc_hd__dfxtp_1", f"cw_{net} {net} vss 20f"]
    for net in ("phase_bad", "ref_miss"):
        if net == "ref_miss" and not sim.has_port("lockdet", "ref_miss"):
            continue
        lines += [f"x{net}_load clk_ref2 {net} vss vss vdd vdd {net}_q sky130_fd_sc_hd__dfxtp_1", f"cw_{net} {net} vss 20f"]
    return lines


def pll_wire(name):
    """A wire capacitance of the analog top, read from its netlist."""
    text = (ROOT / "circuits" / "pll.spice").read_text()
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not found:
        raise RuntimeError(f"the analog top has no wire {name}")
    value = found[1].lower()
    scale = {"f": 1e-15, "p": 1e-12}
    if value[-1] not in scale:
        raise RuntimeError(f"wire {name} has an unreadable value {value}")
    return float(value[:-1]) * scale[value[-1]]
