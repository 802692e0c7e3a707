#!/usr/bin/env python3
"""Closed-loop bench."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lakcap import edges, phase, power, waves  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 32
F_TARGET = F_REF * N_DIV
STEP_NS = 0.5
OFFSET_PS = 50.0
WINDOW = 16

# Codes of each gear: icp, rx, cp, buffer and RY
GEARS = {
    "pass": {"icp": 2, "rx": 2, "cp": 0, "buf_en": 0, "ry_en": 0},
    "mult": {"icp": 1, "rx": 7, "cp": 3, "buf_en": 1, "ry_en": 1},
}

BAND_VOLTS = (0.6, 1.2)
CENTRE_VOLTS = 0.9
CURVE_VOLTS = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
TUNING_NS = 14
TUNING_START = 30
TUNING_CYCLES = 30
STEP_PS = 4
SETTLE_STEP_PS = 50
PRERUN_NS = 16
PROBE_EDGE = 4e-9
FIRST_EDGE_AFTER = 1e-9
SETTLE_US = {"pass": 1.2, "mult": 3.0}
OFFSET_CYCLES = 10
KICK_VOLTS = 0.05

# Detector flip-flops cleared, as the first reference cycle would leave them. Both clocks must start low:
# a kit flip-flop with its clock high passes D, which is tied high, and no preset holds against it.
DETECTOR_PRESET = {"xpfd.qup": 0, "xpfd.qdn": 0}

# Divider state with fb low that puts the first fb edge 1.5 to 2.7 ns in, by corner, as the oscillator reaches its amplitude
DIVIDER_PRESET = {"div_p": 0.94, "div_n": 0.69, "xdiv2.qmp": 0.69, "xdiv2.qmn": 0.94,
                  "xdiv16.q1": 0, "xdiv16.q2": 1, "xdiv16.q3": 1, "xdiv16.q4": 1}


def log(text):
    print(f"loop: {text}", flush=True)


class Bench:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"loop: {missing} is not set; run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"loop: {path} does not exist")
        self.cpu = {}

    # Decks

    def preamble(self, title):
        lines = [
            f"* {title}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/circuits/cpbuf.spice"',
        ]
        return lines

    def ties(self, codes, band):
        """Control inputs tied to the rails as tie cells would tie them."""
        level = {0: "vss", 1: "vdd"}
        nets = {}
        for bit in range(4):
            nets[f"band{bit}"] = level[(band >> bit) & 1]
        for bit in range(3):
            nets[f"icp{bit}"] = level[(codes["icp"] >> bit) & 1]
            nets[f"rx{bit}"] = level[(codes["rx"] >> bit) & 1]
        for bit in range(2):
            nets[f"cp{bit}"] = level[(codes["cp"] >> bit) & 1]
        nets["buf_en"] = level[codes["buf_en"]]
        nets["ry_en"] = level[codes["ry_en"]]
        nets["pump_en"] = "vdd"
        nets["cp_pre"] = "vss"
        nets["park"] = "vss"
        return nets

    def reference(self, first_edge, cycles):
        """Reference from a pulse source through a kit buffer, for real edges and a real source impedance."""
        high = T_REF / 2 - 60e-12
        return [
            f"vref refsrc 0 pulse(0 {{vdd}} {first_edge:.6e} 60p 60p {high:.6e} {T_REF:.6e} {cycles})",
            "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
        ]

    def supply(self):
        return ["vdd vdd 0 {vdd}", "vss vss 0 0"]

    def run(self, name, lines):
        """Run one deck in its own folder; return the log text. Any ngspice error fails the bench."""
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
        log(f"{name}: {self.cpu[name]:.0f} s CPU, {time.monotonic() - start:.0f} s wall")
        bad = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                            r"interrupted due to error|no such vector|Unable to open", line)]
        if process.returncode != 0 or bad:
            raise RuntimeError(f"{name}: ngspice failed ({process.returncode}): {'; '.join(bad[:3])}")
        return text

    # Oscillator at this corner

    def oscillator_loads(self):
        """The oscillator with its real loads: dividers, output buffer and trunk, fed by the bias cell."""
        return [
            "xbias vdd iref_cp ibias_buf ibias_vco ibias_div2 ibias_div16 ibias_out vdd vss bias",
            "xvco vco_p vco_n vctrl b3 b2 b1 b0 ibias_vco vdd vss vco",
            "xdiv2 vco_p vco_n div_p div_n ibias_div2 vdd vss div2",
            "xdiv16 div_p div_n fb ibias_div16 vdd vss div16",
            "xoutbuf vco_p vco_n clk_p clk_n ibias_out vdd vss outbuf",
            *self.trunk(),
            "cw_fb fb vss 20f",
            "xfb_load fb vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_2",
            "xmref_diode iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1",
            "xmbuf_diode ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1",
        ]

    def trunk(self):
        """The lanes' clock trunk, 100 Ohm and 250 fF a side."""
        return ["rtrunk_p clk_p trunk_p 100", "rtrunk_n clk_n trunk_n 100",
                "ctrunk_p trunk_p vss 250f", "ctrunk_n trunk_n vss 250f"]

    def band_sources(self, band):
        return [f"vb{bit} b{bit} 0 {self.vdd if (band >> bit) & 1 else 0}" for bit in range(4)]

    def tuning_deck(self, band_points):
        lines = self.preamble("oscillator frequency at the corner") + self.supply() + self.oscillator_loads()
        lines += ["vctrl vctrl 0 0.9", *self.band_sources(0), *self.tank_kick(""),
                  ".save v(vco_p) v(vco_n)", ".control", "set numdgt=12",
                  "echo \"band vctrl_v freq_hz\" > tuning.txt"]
        for band, volts in band_points:
            lines += [f"alter vb{bit} dc={self.vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
            lines += [
                f"alter vctrl dc={volts}",
                f"tran 4p {TUNING_NS}n 0 4p",
                f"meas tran t_a when v(vco_p)=v(vco_n) rise={TUNING_START}",
                f"meas tran t_b when v(vco_p)=v(vco_n) rise={TUNING_START + TUNING_CYCLES}",
                f"let freq = {TUNING_CYCLES}/(t_b - t_a)",
                f"echo \"{band} {volts} $&freq\" >> tuning.txt",
                "destroy all",
            ]
        return lines + [".endc"]

    def node_deck(self, band, low, high):
        """Charge that the oscillator takes from vctrl on a slow ramp, while it oscillates."""
        lines = self.preamble("oscillator load on vctrl") + self.supply() + self.oscillator_loads()
        lines += [f"vctrl vctrl 0 pwl(0 {low} 8n {low} 28n {high})", *self.band_sources(band), *self.tank_kick(""),
                  ".save v(vco_p) v(vco_n) i(vctrl)", ".control", "set numdgt=12", "tran 4p 28n 0 4p",
                  "meas tran i_flat avg i(vctrl) from=4n to=8n",
                  "meas tran i_ramp avg i(vctrl) from=12n to=28n",
                  f"let cnode = (i_flat - i_ramp)/{(high - low) / 20e-9:.6e}",
                  "echo \"cnode_f $&cnode\" > cnode.txt", ".endc"]
        return lines

    def tank_kick(self, prefix):
        """A small imbalance of the tank at the operating point starts the oscillation."""
        return [f".ic v({prefix}vco_p)={self.vdd:.3f} v({prefix}vco_n)={self.vdd - KICK_VOLTS:.3f}"]

    def characterise(self):
        """Band whose 5.0 GHz point is nearest 0.9 V, its tuning curve, the lock voltage and the load on vctrl."""
        self.run("oscillator_bands", self.tuning_deck([(band, v) for band in range(16) for v in BAND_VOLTS]))
        band = nearest_band(read_tuning(self.folder / "tuning.txt"))
        log(f"band {band} has its {F_TARGET / 1e9:.3f} GHz point nearest {CENTRE_VOLTS} V")
        self.run("oscillator_curve", self.tuning_deck([(band, v) for v in CURVE_VOLTS]))
        curve = read_tuning(self.folder / "tuning.txt")
        volts = np.array([row[1] for row in curve])
        freqs = np.array([row[2] for row in curve])
        if np.any(np.diff(freqs) <= 0):
            raise RuntimeError(f"band {band}: frequency does not rise with vctrl: {freqs}")
        if not freqs[0] <= F_TARGET <= freqs[-1]:
            raise RuntimeError(f"band {band} does not reach {F_TARGET:.4g} Hz: {freqs[0]:.4g} to {freqs[-1]:.4g}")
        lock_volts = float(np.interp(F_TARGET, freqs, volts))
        slopes = np.diff(freqs) / np.diff(volts)
        kvco = float(np.interp(lock_volts, (volts[:-1] + volts[1:]) / 2, slopes))
        self.run("oscillator_node", self.node_deck(band, lock_volts - 0.05, lock_volts + 0.05))
        cnode = read_value(self.folder / "cnode.txt", "cnode_f")
        if not 1e-15 < cnode < 2e-12:
            raise RuntimeError(f"oscillator load on vctrl of {cnode:.3g} F is not believable")
        self.band, self.lock_volts, self.kvco, self.cnode = band, lock_volts, kvco, cnode
        self.curve = (volts, freqs)
        print(f"band_locked = {band}")
        print(f"vctrl_lock_v = {lock_volts:.4f}")
        print(f"kvco_lock_mhz_v = {kvco / 1e6:.2f}")
        print(f"cnode_vco_ff = {cnode * 1e15:.1f}")

    # Whole loop on transistors

    def pll_deck(self, title, codes, first_edge, stop, save, probe=False):
        """The analog top with every block on transistors, preset to the lock voltage in the chosen band."""
        nets = self.ties(codes, self.band)
        order = ["band3", "band2", "band1", "band0", "icp2", "icp1", "icp0", "rx2", "rx1", "rx0", "cp1", "cp0",
                 "cp_pre", "buf_en", "ry_en", "pump_en", "park"]
        lines = self.preamble(title) + [f'.include "{ROOT}/circuits/pll.spice"'] + self.supply()
        lines += [
            "xpll ref clk_p clk_n " + " ".join(nets[name] for name in order) + " clk_ref2 clk_fb2 fb phase_bad vdd vss pll",
            *self.trunk(),
            *self.logic_loads(),
        ]
        if first_edge is None:
            lines += ["vref refsrc 0 0", "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2"]
        else:
            lines += self.reference(first_edge, int((stop - first_edge) / T_REF) + 2)
        if probe:
            lines += self.reference_probe()
        volts = f"{self.lock_volts:.4f}"
        presets = [f"v(xpll.vctrl)={volts}", f"v(xpll.x)={volts}", f"v(xpll.bo)={volts}",
                   f"v(xpll.vco_p)={self.vdd:.3f}", f"v(xpll.vco_n)={self.vdd - KICK_VOLTS:.3f}"]
        presets += [f"v(xpll.{node})={level * self.vdd:.3f}" for node, level in (DIVIDER_PRESET | DETECTOR_PRESET).items()]
        lines += [".ic " + " ".join(presets), ".save " + " ".join(save), ".option klu", ".control", "set numdgt=12",
                  "set wr_singlescale", "set wr_vecnames", f"tran {STEP_PS}p {stop:.6e} 0 {STEP_PS}p",
                  f"wrdata {title}.txt " + " ".join(save), ".endc"]
        return lines

    def logic_loads(self):
        """The logic's inputs on the analog top's outputs, as kit flip-flop clock and data pins."""
        lines = []
        for net in ("clk_ref2", "clk_fb2", "phase_bad"):
            lines += [f"x{net}_load {net} vss vss vdd vdd {net}_b sky130_fd_sc_hd__inv_1", f"cw_{net} {net} vss 20f"]
        return lines

    def reference_probe(self):
        """A copy of the reference buffer with the same load, timed from a known source edge."""
        return [
            f"vprobe probesrc 0 pulse(0 {{vdd}} {PROBE_EDGE:.6e} 60p 60p 3n 1u 1)",
            "xprobebuf probesrc vss vss vdd vdd probe sky130_fd_sc_hd__buf_2",
            "xprobe_pfd probe vss probe_up probe_upb probe_dn probe_dnb vdd vss pfd",
            "xprobe_half probe probe_half vdd vss half",
            "cw_probe probe vss 20f",
        ]

    def prerun(self):
        """Time of the first feedback edge with no reference, and the delay of the reference buffer."""
        save = ["v(fb)", "v(probe)", "v(probesrc)", "v(xpll.vco_p)", "v(xpll.vco_n)"]
        self.run("pll_prerun", self.pll_deck("pll_prerun", GEARS["pass"], None, PRERUN_NS * 1e-9, save, probe=True))
        table = waves.read_table(self.folder / "pll_prerun.txt")
        t = table["time"]
        fb = edges.crossings(t, table["v(fb)"], self.vdd / 2, "rise")
        if len(fb) == 0:
            raise RuntimeError("no feedback edge in the run before the reference starts")
        if fb[0] < FIRST_EDGE_AFTER:
            raise RuntimeError(f"the first feedback edge comes at {fb[0]:.3e} s, before the reference can lead it")
        probe = edges.crossings(t, table["v(probe)"], self.vdd / 2, "rise")
        source = edges.crossings(t, table["v(probesrc)"], self.vdd / 2, "rise")
        if len(probe) != 1 or len(source) != 1:
            raise RuntimeError("the reference buffer probe gave no single edge")
        self.first_fb = float(fb[0])
        self.buffer_delay = float(probe[0] - source[0])
        print(f"first_fb_ns = {self.first_fb * 1e9:.4f}")
        print(f"ref_buffer_ps = {self.buffer_delay * 1e12:.1f}")

    def source_edge(self, fb_late):
        """Source edge that puts the reference edge at the top fb_late seconds before the first feedback edge."""
        edge = self.first_fb - fb_late - self.buffer_delay - 30e-12
        if edge < 0.2e-9:
            raise RuntimeError(f"the first feedback edge at {self.first_fb:.3e} s comes too early for the reference")
        return edge

    def phase_errors(self, table, ref="v(ref)", fb="v(fb)"):
        t = table["time"]
        ref_edges = edges.crossings(t, table[ref], self.vdd / 2, "rise")
        fb_edges = edges.crossings(t, table[fb], self.vdd / 2, "rise")
        ref_edges = ref_edges[(ref_edges > fb_edges[0] - T_REF / 2) & (ref_edges < fb_edges[-1] + T_REF / 2)]
        return ref_edges, phase.phase_errors(ref_edges, fb_edges)

    def settle(self, name, table, gear):
        ref_edges, errors = self.phase_errors(table)
        last, change = phase.lock_figure(errors, WINDOW)
        print(f"lock_{gear}_ps = {last * 1e12:.2f}")
        print(f"settle_{gear}_ps = {change * 1e12:.2f}")
        print(f"mean_error_{gear}_ps = {np.mean(errors[-WINDOW:]) * 1e12:.2f}")
        print(f"cpu_{name}_s = {self.cpu[name]:.0f}")
        return ref_edges, errors

    def offset_runs(self, gear):
        """Ten reference cycles on transistors alone, started in lock, with no offset and 50 ps each way.

        The run with no offset is the baseline for node P, so that the start-up drift of the oscillator and the
        static error cancel. The first feedback period starts from a preset divider state and is not counted.
        """
        finals, counts, watts = {}, [], []
        save = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.vco_p)", "v(xpll.vco_n)", "i(vdd)"]
        for offset, label in ((0, "lock"), (1, "late"), (-1, "early")):
            name = f"pll_{gear}_{label}"
            first = self.source_edge(offset * OFFSET_PS * 1e-12)
            stop = first + (OFFSET_CYCLES + 1.6) * T_REF
            self.run(name, self.pll_deck(name, GEARS[gear], first, stop, save))
            table = waves.read_table(self.folder / f"{name}.txt")
            t = table["time"]
            ref_edges = edges.crossings(t, table["v(ref)"], self.vdd / 2, "rise")
            fb_edges = edges.crossings(t, table["v(fb)"], self.vdd / 2, "rise")
            vco = edges.crossings(t, table["v(xpll.vco_p)"] - table["v(xpll.vco_n)"], 0.0, "rise")
            if len(fb_edges) < OFFSET_CYCLES + 2:
                raise RuntimeError(f"{name}: {len(fb_edges)} feedback edges, expected {OFFSET_CYCLES + 2}")
            counts += phase.cycles_per_period(vco, fb_edges[1:OFFSET_CYCLES + 2])
            finals[offset] = window_mean(t, table["v(xpll.vctrl)"], ref_edges[-2], ref_edges[-1])
            watts.append(power.mean_power(t, table["i(vdd)"], self.vdd, ref_edges[1], ref_edges[-1]))
            print(f"cpu_{name}_s = {self.cpu[name]:.0f}")
        kvco_sign = 1 if self.kvco > 0 else -1
        signs = []
        for offset, label in ((1, "late"), (-1, "early")):
            print(f"move_{gear}_{label}_mv = {(finals[offset] - finals[0]) * 1e3:.2f}")
            signs.append(phase.correction_sign(finals[0], finals[offset], offset, kvco_sign))
        for count in counts:
            print(f"cycles_{gear} = {count}")
        print(f"sign_{gear} = {min(signs)}")
        return watts[0]

    # Settling runs, behavioural oscillator and dividers

    def settling(self, gear):
        """Pump, filter, buffer, detector and lock detector on transistors, from a 0.5 ns phase step."""
        name, stop = f"{gear}_settle", SETTLE_US[gear] * 1e-6
        nets = self.ties(GEARS[gear], self.band)
        first = 2e-9
        volts = f"{self.lock_volts:.4f}"
        start_phase = -(first + 30e-12 + STEP_NS * 1e-9) * F_TARGET / N_DIV
        lines = self.preamble(name) + self.supply() + [
            "xbias vdd iref_cp ibias_buf ibias_vco ibias_div2 ibias_div16 ibias_out vdd vss bias",
            *[f"xm{net}_diode {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
              for net in ("ibias_vco", "ibias_div2", "ibias_div16", "ibias_out")],
            "xpfd ref fb up upb dn dnb vdd vss pfd",
            "xlockdet up dn phase_bad vdd vss lockdet",
            f"xcpbuf up upb dn dnb vctrl x bo {nets['pump_en']} {nets['icp2']} {nets['icp1']} {nets['icp0']} "
            f"iref_cp {nets['buf_en']} ibias_buf vdd vss cpbuf",
            f"xlf vctrl x bo {nets['rx2']} {nets['rx1']} {nets['rx0']} {nets['ry_en']} {nets['cp1']} {nets['cp0']} "
            f"{nets['cp_pre']} {nets['park']} vdd vss lf",
            *[f"cw_{net} {net} vss {value}" for net, value in
              (("vctrl", "20f"), ("x", "10f"), ("bo", "10f"), ("fb", "20f"), ("ref", "20f"),
               ("up", "10f"), ("upb", "10f"), ("dn", "10f"), ("dnb", "10f"))],
            *self.behavioural_oscillator(),
            *self.reference(first, int(stop / T_REF) + 2),
            "xphase_bad_load phase_bad vss vss vdd vdd phase_bad_b sky130_fd_sc_hd__inv_1",
            f".ic v(vctrl)={volts} v(x)={volts} v(bo)={volts} v(phase)={start_phase:.6f} "
            + " ".join(f"v({node})={level * self.vdd:.3f}" for node, level in DETECTOR_PRESET.items()),
            ".save v(ref) v(fb) v(vctrl) v(x) v(bo)",
            ".option klu",
            ".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
            f"tran {SETTLE_STEP_PS}p {stop:.6e} 0 {SETTLE_STEP_PS}p",
            f"wrdata {name}.txt v(ref) v(fb) v(vctrl) v(x) v(bo)", ".endc",
        ]
        self.run(name, lines)
        table = waves.read_table(self.folder / f"{name}.txt")
        ref_edges, errors = self.settle(name, table, gear)
        self.save_transient(name, table, errors, ref_edges)

    def behavioural_oscillator(self):
        """Oscillator and dividers as a phase integrator, fitted to this corner's tuning curve and vctrl load."""
        volts, freqs = self.curve
        low, high = volts[0] - self.lock_volts, volts[-1] - self.lock_volts
        fit = np.polyfit(volts - self.lock_volts, freqs, 3)
        edge_slopes = np.polyval(np.polyder(fit), [low, high])

        # Cubic inside the measured window, straight lines outside it
        inside = f"min(max(v(vctrl)-{self.lock_volts:.4f},{low:.4f}),{high:.4f})"
        below = f"min(v(vctrl)-{self.lock_volts:.4f}-({low:.4f}),0)"
        above = f"max(v(vctrl)-{self.lock_volts:.4f}-({high:.4f}),0)"
        cubic = f"(({fit[0]:.9e}*{inside} + {fit[1]:.9e})*{inside} + {fit[2]:.9e})*{inside} + {fit[3]:.9e}"
        frequency = f"{cubic} + {edge_slopes[0]:.9e}*{below} + {edge_slopes[1]:.9e}*{above}"
        return [
            f"cvco_node vctrl vss {self.cnode:.4e}",
            "cphase phase 0 1",
            f"bphase 0 phase i = ({frequency})/{N_DIV}",
            "bedge fb_edge 0 v = {vdd}/2*(1+tanh(20*sin(6.283185307*v(phase))))",
            "xfb_buf fb_edge vss vss vdd vdd fb sky130_fd_sc_hd__buf_2",
        ]

    def save_transient(self, name, table, errors, ref_edges):
        np.savetxt(self.folder / f"{name}_errors.txt", np.column_stack([ref_edges, errors]),
                   header="ref_edge_s phase_error_s", comments="")


def window_mean(t, v, start, stop):
    """Time average of v from start to stop, with the window's ends interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise RuntimeError(f"no samples between {start:.3e} and {stop:.3e} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


def nearest_band(table):
    """The band whose straight line through its two points reaches the target nearest the centre voltage."""
    points = {}
    for band, volts, freq in table:
        points.setdefault(band, []).append((volts, freq))
    best, distance = None, None
    for band, pairs in sorted(points.items()):
        if len(pairs) != 2 or pairs[0][0] == pairs[1][0]:
            raise RuntimeError(f"band {band} has {len(pairs)} tuning points, expected two voltages")
        (v1, f1), (v2, f2) = sorted(pairs)
        if f2 <= f1:
            raise RuntimeError(f"band {band}: frequency does not rise with vctrl")
        crossing = v1 + (F_TARGET - f1) * (v2 - v1) / (f2 - f1)
        if distance is None or abs(crossing - CENTRE_VOLTS) < distance:
            best, distance = band, abs(crossing - CENTRE_VOLTS)
    return best


def read_tuning(path):
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise RuntimeError(f"{path}: unreadable line {line!r}")
        band, volts, freq = int(fields[0]), float(fields[1]), float(fields[2])
        if not np.isfinite(freq) or freq <= 0:
            raise RuntimeError(f"{path}: no oscillation at band {band}, {volts} V")
        rows.append((band, volts, freq))
    if not rows:
        raise RuntimeError(f"{path}: empty")
    return rows


def read_value(path, name):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    fields = path.read_text().split()
    if len(fields) != 2 or fields[0] != name:
        raise RuntimeError(f"{path}: expected '{name} value', found {fields}")
    value = float(fields[1])
    if not np.isfinite(value):
        raise RuntimeError(f"{path}: {name} is not a number")
    return value


def main():
    stop_after = sys.argv[1] if len(sys.argv) > 1 else ""
    bench = Bench()
    bench.characterise()
    if stop_after == "characterise":
        return
    bench.prerun()
    if stop_after == "prerun":
        return

    # One worker for each gear
    with ThreadPoolExecutor(2) as pool:
        passive = pool.submit(lambda: (bench.settling("pass"), bench.offset_runs("pass")))
        multiplier = pool.submit(lambda: (bench.settling("mult"), bench.offset_runs("mult")))
        watts_pass = passive.result()[1]
        watts_mult = multiplier.result()[1]
    print(f"power_pass_mw = {watts_pass * 1e3:.2f}")
    print(f"power_mult_mw = {watts_mult * 1e3:.2f}")
    print(f"power_mw = {max(watts_pass, watts_mult) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
