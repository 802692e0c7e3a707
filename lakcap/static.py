"""Static phase error of the detector, pump and filter."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lakcap import blocks, edges, gears

ROOT = Path(__file__).resolve().parent.parent

VOLTS = (0.4, 0.9, 1.4)

# Cycles of one transient: a warm-up in lock, fb late by SWEEP, fb early by SWEEP, then fb where the line through
# those two charges crosses zero. The warm-up also clears the detector, whose flip-flops can leave the operating
# point in either state. A cycle with fb 100 ps late leaves 0.38 fC in the next cycle at tt and one 100 ps early
# leaves 0.02 fC, so the refinement follows the early probe. In lock at 0.9 V and tt the third cycle and the
# next 57 agree within 0.01 fC.
SWEEP = 100e-12
PLAN = (0.0, SWEEP, -SWEEP, None)
FIRST_PROBE = 1

# Beyond the sweep the refinement is placed from the nearer probe with the pump's nominal current as the slope,
# and twice as far out, so that it lands past the zero where the charge flattens towards the ends of the
# window (0.064 fC/ps beyond +100 ps at 1.4 V, tt). It never goes beyond LIMIT.
OVERSHOOT = 1.0
LIMIT = 800e-12

# Largest time step, and the source edges of ref and fb
STEP = 200e-12
EDGE = 60e-12

# ngspice's default truncation tolerances let the detector's edges move by a few ps against a 5 ps step, which
# moved the zero by 2.4 ps at tt with a 20 ps step. These keep it within 1.1 ps of a 5 ps step at tt, and
# within 1.9 ps of trtol=1, which costs a third more time. The plain Newton attempt at the operating point
# never converges on this deck, so noopiter skips its 100 iterations.
OPTIONS = (".option klu chgtol=1e-15 trtol=3 noopiter",)

# Gmin stepping takes about 5,300 more Newton iterations than source stepping over the three operating points of
# a sample at tt, about 40 % of the run, so every operating point goes to source stepping first. Source stepping
# once settled a mismatch sample at 1.4 V with 1.1 mA flowing out of P, so a point that puts more than
# OP_CURRENT_LIMIT into P, or whose probes' charges differ by a share of twice the sweep times the pump current
# outside PROBE_SWING, or sum to more than PROBE_CENTRE of it (a zero over twice the sweep away), is found again
# by gmin stepping in the same run.
FIRST_SOLVER = "gminsteps=0"
FALLBACK_SOLVER = "gminsteps=1"
OP_CURRENT_LIMIT = 10e-6
PROBE_SWING = (0.5, 1.5)
PROBE_CENTRE = 2.0

# At about one operating point in 60 source stepping fails and ngspice takes the point from a transient run.
# Its default 10 us took over 6 CPU-minutes at such a point, and a 100 ns one once left a state whose probes
# passed the checks above with the zero 60 ps from those of the sample's other voltages. A run whose log shows a
# transient operating point is therefore repeated with gmin stepping first at every voltage, falling back to source
# stepping, and a repeat that needs one again fails. OPTRAN bounds the first run's transient.
OPTRAN = "optran 0 0 1 1n 100n 0"
TRANSIENT_OP = "Transient op started"

# Detector nets held through the operating point. Holding the reset as well as the outputs makes both
# flip-flops start cleared. With only the outputs held, gmin stepping left a flip-flop set at 7 of the 40
# points at 0.9 and 1.4 V of 20 samples at tt, and its first pulse moved the 1.4 V figure by up to 74 ps.
DETECTOR_STATE = {"qup": 0, "qdn": 0, "rstn": 0}

# A cycle's charge is taken between the ends of the falling reference edges before and after it, where
# ngspice places a time point.
LEAD = gears.T_REF / 2 - EDGE / 2

# The held node's capacitance rings from step to step under trap, so the current into P is integrated in the
# run itself, on a capacitor that the simulator steps with the same rule. Its leak is added back.
INTEGRATOR_C = 0.1e-12
INTEGRATOR_R = 1e8

# Kit cells that the surroundings use beside those of the listed cells: the reference's input buffer and div16's
# output inverter
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")

# Clock pins on ref and fb, from the kit's Liberty at tt: the two half cells' sky130_fd_sc_hd__dfxbp_1 and div16's
# release flip-flop, a sky130_fd_sc_hd__dfrtp_1. Drawn as the flip-flops themselves they cost about a quarter
# more time, and their mismatch acts on no edge that the detector sees.
HALF_PIN = 1.78e-15
RELEASE_PIN = 1.79e-15

# Source resistance of the reference's board driver
SOURCE_OHMS = 50

# Nets that carry a wire load of the analog top (circuits/pll.spice), and div16's own wire on fb inside the cell
TOP_WIRES = ("ref", "fb", "up", "upb", "dn", "dnb")
DIV16_FB_WIRE = 5e-15

# fb at the detector's pins may sit this far from its planned offset, after the buffers' own skew
OFFSET_TOLERANCE = 3e-12

# ngspice places the refinement from the same two charges as the Python arithmetic
PLACEMENT_TOLERANCE = 0.5e-12


def log(text):
    print(f"static: {text}", flush=True)


# Arithmetic

def _checked(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise ValueError("offsets and charges must be matching one-dimensional lists")
    if len(offsets) < 2:
        raise ValueError(f"{len(offsets)} points, need at least 2")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets and charges must be finite")
    if len(np.unique(offsets)) != len(offsets):
        raise ValueError("repeated offset")
    return offsets, charges


def line_zero(offsets, charges):
    """Offset where a least-squares line of charge against offset crosses zero, and its slope.

    The charge must rise with the offset, because fb later makes UP longer.
    """
    offsets, charges = _checked(offsets, charges)
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise RuntimeError(f"the charge does not rise with the offset: {charges * 1e15} fC "
                           f"at {offsets * 1e12} ps")
    return float(-intercept / slope), float(slope)


def placement(charge_late, charge_early, slope, sweep=SWEEP, overshoot=OVERSHOOT, limit=LIMIT):
    """Offset of the refinement cycle from the charges of the probes at +sweep and -sweep.

    Between the probes it is the zero of the line through them. Outside, it is extrapolated from the nearer
    probe with the given slope, and the distance beyond that probe is stretched by 1 + overshoot.
    """
    values = (charge_late, charge_early, slope, sweep, overshoot, limit)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"placement needs finite values, not {values}")
    if not (slope > 0 and sweep > 0 and limit > 0):
        raise ValueError("slope, sweep and limit must be positive")
    if charge_early > 0:
        zero = -sweep - (1 + overshoot) * charge_early / slope
    elif charge_late < 0:
        zero = sweep - (1 + overshoot) * charge_late / slope
    else:
        if not charge_late > charge_early:
            raise RuntimeError("the probes' charges do not rise with the offset")
        zero = -sweep + 2 * sweep * -charge_early / (charge_late - charge_early)
    return max(-limit, min(limit, zero))


def bracket_zero(offsets, charges):
    """Offset of zero charge between the two adjacent points that bracket it, interpolated linearly.

    The charge must rise strictly with the offset and change sign.
    """
    offsets, charges = _checked(offsets, charges)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise RuntimeError(f"the charge does not rise with the offset: {charges * 1e15} fC "
                           f"at {offsets * 1e12} ps")
    exact = np.flatnonzero(charges == 0)
    if len(exact):
        return float(offsets[exact[0]])
    above = np.flatnonzero(charges > 0)
    if len(above) == 0 or above[0] == 0:
        raise RuntimeError(f"the charge does not change sign: {charges * 1e15} fC at {offsets * 1e12} ps")
    high = above[0]
    low = high - 1
    share = -charges[low] / (charges[high] - charges[low])
    return float(offsets[low] + share * (offsets[high] - offsets[low]))


def worst(values):
    """(key, value) of the value of largest magnitude, sign kept."""
    if not values:
        raise ValueError("no values to pick from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"value at {key} is not finite: {value}")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def integrated_charges(t, volts, lows, period, capacitance=INTEGRATOR_C, resistance=INTEGRATOR_R):
    """Charge of each window [low, low + period] from the integrator's voltage, with its leak added back."""
    t, volts = np.asarray(t, dtype=float), np.asarray(volts, dtype=float)
    if t.ndim != 1 or len(t) != len(volts) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise RuntimeError("the integrator record is not an increasing time series")
    if not np.all(np.isfinite(volts)):
        raise RuntimeError("the integrator record is not finite")
    charges = []
    for low in lows:
        high = low + period
        if low < t[0] or high > t[-1]:
            raise RuntimeError(f"the window at {low:.4e} s is outside the record")
        step = np.interp(high, t, volts) - np.interp(low, t, volts)
        charges.append(capacitance * step + blocks.mean_over(t, volts, low, high) * period / resistance)
    return np.array(charges)


# Decks

def include_cells(sim, cells, defined):
    """.include lines for leaf cells that the netlist lacks, with the kit cells they use.

    When a configuration brings only some cells, the others come from their schematics here. defined holds the
    subcircuits that the deck has so far and gains those included, so a cell is included once a deck and never
    when the netlist holds it. The simulator learns the included cells' ports.
    """
    lines, kit = [], []
    for cell in cells:
        if cell in defined:
            continue
        path = ROOT / "circuits" / f"{cell}.spice"
        if not path.is_file():
            raise RuntimeError(f"{cell} is neither in the netlist nor in {path}")
        text = path.read_text()
        lines.append(f'.include "{path}"')
        found = blocks.subckt_ports(text)
        if cell not in found:
            raise RuntimeError(f"{path} does not define {cell}")
        sim.ports.update(found)
        defined.update(found)
        kit += [name for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text) if name not in kit]
    for name in kit:
        if name not in defined:
            lines += blocks.kit_cell(name)
            defined.add(name)
    return lines


def subckt_nets(text, name):
    """Every net that the instances and devices of subcircuit name connect to, ports included."""
    joined = re.sub(r"\n\+", " ", text)
    nets, inside = set(), False
    for line in joined.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            if inside:
                nets.update(field for field in fields[2:] if "=" not in field)
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and not keyword.startswith("."):
            nets.update([field for field in fields if "=" not in field][1:-1])
    if not nets:
        raise RuntimeError(f"no subcircuit {name} in the netlist")
    return nets


def check_detector(text):
    """Fail when the pfd subcircuit lacks a net that the operating point holds."""
    missing = sorted(set(DETECTOR_STATE) - subckt_nets(text, "pfd"))
    if missing:
        raise RuntimeError(f"the pfd cell has no net {', '.join(missing)} to hold through the operating point")


def fb_knots(edge, offset, vdd):
    """One fb pulse whose rising edge is offset from the reference edge and whose falling edge meets the
    reference's, so that the falling edges cost the run one event a cycle instead of two."""
    return [(edge + offset - EDGE / 2, 0.0), (edge + offset + EDGE / 2, vdd),
            (edge + gears.T_REF / 2 - EDGE / 2, vdd), (edge + gears.T_REF / 2 + EDGE / 2, 0.0)]


def cycle_knots(offsets, start, vdd):
    """PWL knots of ref and fb over cycles whose fb edge is offset by the given times."""
    ref, fb = [], []
    for index, offset in enumerate(offsets):
        now = start + index * gears.T_REF
        ref += blocks.pulse_knots(now, gears.T_REF, vdd, EDGE)
        fb += fb_knots(now, offset, vdd)
    return ref, fb


def pwl_vector(knots):
    return " ".join(f"{when:.6e} {level:.4f}" for when, level in knots)


def inverted(knots, vdd):
    """The same edges with the levels swapped, for a source that drives an inverter."""
    return [(when, vdd - level) for when, level in knots]


def surroundings(sim, ref, fb):
    """Every cell that the top level puts on the detector's pins, the pump's references and fb's driver.

    ref comes through a 50 Ohm source and a kit buffer. fb comes from div16's output inverter, whose source is
    the inverse of the given knots. ref also clocks div16's release flip-flop and a half cell, fb the lock
    detector and the other half cell; the flip-flops stand as their clock pins. The bias cell feeds the pump and
    the buffer, and its other outputs sink into diodes as the other blocks' mirrors. The nets carry the top
    level's wire loads.
    """
    vdd = sim.vdd
    bias = {"en": "vdd", "iref_cp": "iref_cp", "ibias_buf": "ibias_buf", "ibias_vco": "ibias_vco",
            "ibias_div2": "ibias_div2", "ibias_div16": "ibias_div16", "ibias_out": "ibias_out", "vdd": "vdd",
            "vss": "vss"}
    return [f"vrefsrc refsrc 0 pwl({pwl_vector(ref)})", f"rrefsrc refsrc refpad {SOURCE_OHMS}",
            "xrefbuf refpad vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
            f"vfbsrc fbsrc 0 pwl({pwl_vector(inverted(fb, vdd))})",
            "xfbdrv fbsrc vss vss vdd vdd fb sky130_fd_sc_hd__inv_2",
            f"crelease_pin ref vss {RELEASE_PIN:.4g}",
            sim.instance("xpfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                         "dnb": "dnb", "vdd": "vdd", "vss": "vss"}),
            sim.instance("xlockdet", "lockdet", {"up": "up", "dn": "dn", "fb": "fb", "phase_bad": "phase_bad",
                                                 "ref_miss": "ref_miss", "vdd": "vdd", "vss": "vss"}),
            f"chalf_ref_pin ref vss {HALF_PIN:.4g}", f"chalf_fb_pin fb vss {HALF_PIN:.4g}",
            sim.instance("xbias", "bias", bias),
            *[f"xm{net}_diode {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
              for net in ("ibias_vco", "ibias_div2", "ibias_div16", "ibias_out")],
            *[f"cw_{net} {net} vss {blocks.pll_wire(f'cw_{net}'):.4g}" for net in TOP_WIRES],
            f"cw_div16_fb fb vss {DIV16_FB_WIRE:.4g}"]


@dataclass
class Search:
    """One control voltage: fb offsets at the detector and charges of the late, early and refinement cycles."""

    volts: float
    offsets: list
    charges: list
    line: float
    slope: float
    offset: float


class StaticBench:
    """Detector, pump and buffer, and filter in one gear, node P and node X held at a control voltage.

    X is held with P because no current flows in RX in lock, so X sits at P's mean. The buffer then drives
    RY from X plus its own offset, and that current into P is part of each cycle's charge.
    """

    def __init__(self, sim, gear, step=STEP, options=OPTIONS):
        if gear not in gears.GEARS:
            raise ValueError(f"no gear {gear!r}")
        self.sim, self.gear, self.step, self.options = sim, gear, step, list(options)
        self.codes = gears.GEARS[gear]
        self.slope = gears.pump_current(self.codes["icp"])
        self.multiplied = gear == "mult"
        self.start = 0.3e-9

    def netlist(self, title):
        sim, vdd = self.sim, self.sim.vdd
        # Each deck stands alone, so what it defines starts from the netlist's own subcircuits every time
        defined = set(sim.defined)
        kit = [name for name in KIT_CELLS if name not in defined]
        lines = sim.preamble(title, kit)
        defined.update(kit)
        detector = sim.netlist.read_text() if "pfd" in defined else (ROOT / "circuits" / "pfd.spice").read_text()
        lines += include_cells(sim, ("bias", "pfd", "lockdet", "cpbuf", "lf"), defined)
        check_detector(detector)
        tools = blocks.Blocks(sim)
        ref, fb = cycle_knots([0.0] * len(PLAN), self.start, vdd)
        icp = self.codes["icp"]
        level = lambda bit: "vdd" if bit else "vss"  # noqa: E731
        lines += [*surroundings(sim, ref, fb),
                  sim.instance("xcpbuf", "cpbuf", {
                      "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "p": "p", "x": "x", "bo": "bo",
                      "cp_en": "vdd", "i2": level(icp >> 2 & 1), "i1": level(icp >> 1 & 1), "i0": level(icp & 1),
                      "iref_cp": "iref_cp", "buf_en": level(self.multiplied), "ibias_buf": "ibias_buf",
                      "vdd": "vdd", "vss": "vss"}),
                  sim.instance("xlf", "lf", tools.filter_nets(self.codes, int(self.multiplied))),
                  f"vp p 0 {VOLTS[1]}", f"vx x 0 {VOLTS[1]}",
                  "fcharge 0 charge vp 1", f"ccharge charge 0 {INTEGRATOR_C:.4g}", f"rcharge charge 0 {INTEGRATOR_R:.4g}",
                  ".ic " + " ".join(f"v(xpfd.{net})={level}" for net, level in DETECTOR_STATE.items()),
                  ".save v(charge) v(ref) v(fb) v(up) v(dn)",
                  *self.options]
        return lines

    def probes(self):
        """Control lines that take the operating point's current into P and the charges of the two probes."""
        period, start = gears.T_REF, self.start
        lines = [f"let op_current = v(charge)[0]/{INTEGRATOR_R:.4g}"]
        for cycle, probe in enumerate(("late", "early"), start=FIRST_PROBE):
            low = start + cycle * period - LEAD
            lines += [f"meas tran {probe}_from find v(charge) at={low:.6e}",
                      f"meas tran {probe}_to find v(charge) at={low + period:.6e}",
                      f"meas tran {probe}_leak avg v(charge) from={low:.6e} to={low + period:.6e}",
                      f"let q_{probe} = {INTEGRATOR_C:.4g}*({probe}_to - {probe}_from)"
                      f" + {probe}_leak*{period / INTEGRATOR_R:.6e}"]
        scale = f"{2 * SWEEP * self.slope:.6e}"
        return lines + [f"let swing = (q_late - q_early)/{scale}", f"let centre = (q_late + q_early)/{scale}"]

    def misjudged(self):
        """The control condition under which a run's operating point is found again by the fallback solver."""
        low, high = PROBE_SWING
        return (f"(abs(op_current) gt {OP_CURRENT_LIMIT:.4g}) + (swing lt {low:g}) + (swing gt {high:g})"
                f" + (abs(centre) gt {PROBE_CENTRE:g}) gt 0")

    def control(self, name, volts_list, first=FIRST_SOLVER, fallback=FALLBACK_SOLVER):
        """Per voltage: run to the end of the early probe, place the refinement cycle from the line through the
        two probes' charges, and resume."""
        vdd, period, start = self.sim.vdd, gears.T_REF, self.start
        last = len(PLAN) - 1
        ref, fb = cycle_knots([offset or 0.0 for offset in PLAN], start, vdd)
        edge = start + last * period
        pause = edge - LIMIT - 0.2e-9

        # Altering a PWL source drops the corners that ngspice has scheduled, so each source gets a flat knot
        # after the pause and is altered again, and the corners after it become time points.
        flat = [(pause + 0.1e-9, 0.0)]
        ref = ref[:-4] + flat + ref[-4:]
        fixed = fb[:-4] + flat
        fb = fixed + fb[-4:]

        # fb's source drives div16's inverter, so its levels are the inverse of fb's
        fb, fixed = inverted(fb, vdd), inverted(fixed, vdd)
        stop = edge + period - LEAD + 0.05e-9
        body = [OPTRAN, f"echo \"sweep {SWEEP:.6e}\" > {name}.txt"]
        run = [f"stop when time > {pause:.6e}", f"tran 5p {stop:.6e} 0 {self.step:.4e}"]
        for index, volts in enumerate(volts_list):
            body += [f"alter vp dc={volts:.4f}", f"alter vx dc={volts:.4f}",
                     f"alter @vrefsrc[pwl] = [ {pwl_vector(ref)} ]", f"alter @vfbsrc[pwl] = [ {pwl_vector(fb)} ]",
                     f"option {first}", *run, *self.probes()]

            # Judge the operating point by its current into P, which the integrator holds as R times the current,
            # and by the probes' charges. destroy all drops every vector, so the fallback's flag is set after the
            # rerun.
            body += ["let fallback = 0",
                     f"if {self.misjudged()}",
                     f"  option {fallback}", "  delete all", "  destroy all",
                     *[f"  {line}" for line in run + self.probes()],
                     "  let fallback = 1",
                     "end",
                     f"echo \"op_current_{index} $&op_current\" >> {name}.txt",
                     f"echo \"swing_{index} $&swing\" >> {name}.txt",
                     f"echo \"centre_{index} $&centre\" >> {name}.txt",
                     f"echo \"fallback_{index} $&fallback\" >> {name}.txt"]

            # as placement() places it
            reach = f"{1 + OVERSHOOT}/{self.slope:.6e}"
            body += ["let estimate = 0",
                     "if q_early > 0",
                     f"  let estimate = -{SWEEP:.6e} - q_early*{reach}",
                     "else",
                     "  if q_late < 0",
                     f"    let estimate = {SWEEP:.6e} - q_late*{reach}",
                     "  else",
                     "    if q_late > q_early",
                     f"      let estimate = -{SWEEP:.6e} - q_early*{2 * SWEEP:.6e}/(q_late - q_early)",
                     "    end",
                     "  end",
                     "end",
                     f"if estimate > {LIMIT:.6e}", f"  let estimate = {LIMIT:.6e}", "end",
                     f"if estimate < -{LIMIT:.6e}", f"  let estimate = -{LIMIT:.6e}", "end",
                     f"echo \"estimate_{index} $&estimate\" >> {name}.txt"]
            knots = []
            refined = inverted(fb_knots(edge, 0.0, vdd), vdd)
            for number, (when, level) in enumerate(refined[:2]):
                body.append(f"let knot{number} = {when:.6e} + estimate")
                knots.append(f"$&knot{number} {level:.4f}")
            knots.append(pwl_vector(refined[2:]))
            body += [f"alter @vrefsrc[pwl] = [ {pwl_vector(ref)} ]",
                     f"alter @vfbsrc[pwl] = [ {pwl_vector(fixed)} {' '.join(knots)} ]",
                     "delete all", "resume",
                     f"wrdata {name}_{index}.txt v(charge) v(ref) v(fb) v(up) v(dn)", "destroy all"]
        return body

    def search(self, volts_list=VOLTS, name=None):
        """{volts: Search} from one ngspice run."""
        sim = self.sim
        name = name or f"static_{self.gear}"
        lines = self.netlist(f"static phase, {self.gear} gear")
        text = sim.run(name, lines + sim.control(self.control(name, volts_list)))
        if TRANSIENT_OP in text:
            log("source stepping failed at an operating point, so the run is repeated with gmin stepping first")
            name = f"{name}_gmin"
            text = sim.run(name, lines + sim.control(self.control(name, volts_list, FALLBACK_SOLVER, FIRST_SOLVER)))
            if TRANSIENT_OP in text:
                raise RuntimeError(f"{name}: gmin and source stepping both failed at an operating point")
        names = ["sweep"] + [f"{kind}_{index}" for index in range(len(volts_list))
                             for kind in ("estimate", "op_current", "swing", "centre", "fallback")]
        values = blocks.read_values(sim.folder / f"{name}.txt", names)
        if not math.isclose(values["sweep"], SWEEP, rel_tol=1e-6):
            raise RuntimeError(f"the run swept {values['sweep']:.4g} s, not {SWEEP:.4g} s")
        found = {}
        for index, volts in enumerate(volts_list):
            check_operating_point(volts, values[f"op_current_{index}"], values[f"fallback_{index}"],
                                  values[f"swing_{index}"], values[f"centre_{index}"])
            offsets, charges = self.cycles(sim.folder / f"{name}_{index}.txt", values[f"estimate_{index}"])

            # The skew of the kit buffers moves all three offsets alike
            line, slope = line_zero(offsets[:2], charges[:2])
            placed = placement(charges[0], charges[1], self.slope) + offsets[0] - SWEEP
            if abs(placed - offsets[2]) > PLACEMENT_TOLERANCE:
                raise RuntimeError(f"{volts} V: the refinement cycle sits at {offsets[2] * 1e12:.2f} ps, "
                                   f"the probes place it at {placed * 1e12:.2f} ps")
            offset = bracket_zero(offsets, charges)
            found[volts] = Search(volts, list(offsets), list(charges), line, slope, offset)
            log(f"{self.gear} gear, {volts} V: " + ", ".join(
                f"{q * 1e15:.3f} fC at {o * 1e12:.2f} ps" for o, q in zip(offsets, charges))
                + f"; zero at {offset * 1e12:.2f} ps")
        return found

    def cycles(self, path, estimate):
        """fb offset at the detector's pins and charge into P of the late, early and refinement cycles.

        The offset is the planned one plus the skew of the two kit buffers, averaged over the cycles because
        a crossing read from the record moves by up to a ps with the time points. Each crossing must agree.
        """
        table = blocks.read_record(path)
        t, half = table["time"], self.sim.vdd / 2
        ref = edges.crossings(t, table["v(ref)"], half, "rise")
        fb = edges.crossings(t, table["v(fb)"], half, "rise")
        if len(ref) != len(PLAN) or len(fb) != len(PLAN):
            raise RuntimeError(f"{path.name}: {len(ref)} reference and {len(fb)} fb edges, "
                               f"expected {len(PLAN)} each")
        for net in ("v(up)", "v(dn)"):
            rising = edges.crossings(t, table[net], half, "rise")
            for edge in ref[FIRST_PROBE:]:
                inside = rising[(rising > edge - gears.T_REF / 4) & (rising < edge + gears.T_REF / 2)]
                if len(inside) != 1:
                    raise RuntimeError(f"{path.name}: {net} rises {len(inside)} times in the cycle at {edge:.4e} s")
        planned = np.array([estimate if offset is None else offset for offset in PLAN])
        skew = float(np.mean(fb - ref - planned))
        offsets = planned + skew
        if np.max(np.abs(fb - ref - offsets)) > OFFSET_TOLERANCE:
            raise RuntimeError(f"{path.name}: fb offsets {(fb - ref) * 1e12} ps at the detector, "
                               f"planned {planned * 1e12} ps")
        lows = self.start + gears.T_REF * np.arange(FIRST_PROBE, len(PLAN)) - LEAD
        return offsets[FIRST_PROBE:], integrated_charges(t, table["v(charge)"], lows, gears.T_REF)


def check_operating_point(volts, current, fallback, swing, centre, limit=OP_CURRENT_LIMIT, bounds=PROBE_SWING,
                          reach=PROBE_CENTRE):
    """Fail on an operating point whose current into P, or whose probes' charges, are out of bounds even after the
    fallback solver. swing and centre are the difference and the sum of the probes' charges over twice the sweep
    times the pump current."""
    values = (current, swing, centre)
    if fallback not in (0, 1) or not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"{volts} V: garbled operating point record ({current}, swing {swing}, "
                           f"centre {centre}, fallback {fallback})")
    if fallback:
        log(f"{volts} V: source stepping left the point out of bounds, so gmin stepping found it again "
            f"({current * 1e6:.3g} uA into P, swing {swing:.3f}, centre {centre:.3f})")
    if abs(current) > limit:
        raise RuntimeError(f"{volts} V: the operating point puts {current * 1e6:.3g} uA into P, "
                           f"over {limit * 1e6:.3g} uA")
    if not bounds[0] <= swing <= bounds[1]:
        raise RuntimeError(f"{volts} V: the probes' charges differ by {swing:.3f} of twice the sweep times the pump "
                           f"current, outside {bounds[0]:g} to {bounds[1]:g}")
    if abs(centre) > reach:
        raise RuntimeError(f"{volts} V: the probes' charges sum to {centre:.3f} of twice the sweep times the pump "
                           f"current, beyond {reach:g} either way")


def static_offsets(sim, gear, volts_list=VOLTS):
    """{volts: fb offset in seconds at which a cycle puts no net charge into P}, positive for fb late."""
    return {volts: result.offset for volts, result in StaticBench(sim, gear).search(volts_list).items()}
