#!/usr/bin/env python3
"""Model and closed-loop bench."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lakcap import blockcache, blocks, edges, model, phase, power, waves  # noqa: E402
from lakcap.gears import F_TARGET, GEARS, N_DIV, T_REF  # noqa: E402

STEP_NS = 0.5
OFFSET_PS = 50.0
OFFSET_CYCLES = 10
FLIP_EDGE = 6
# Ten-cycle runs stop 1 ns after the last source edge. Its buffered edge comes about 0.2 ns in, and fb lies within
# about 0.1 ns of that at tt.
TAIL_NS = 1.0
# The whole-loop runs count cycles and compare node P between the halves of a run, so 33 steps an oscillator
# cycle serve. The numerical frequency then lies some MHz below the tuning runs', a drift both halves share.
STEP_PS = 6
# Settling runs' feedback edge and largest time step. With event edges every edge that moves the pump's charge
# follows a breakpoint, so the step between edges sets little: at tt the passive figures at 50, 100 and 200 ps lie
# within 1 ps of each other and within 2.5 ps of a 20 ps run. The multiplier gear keeps the B-source edge at 50 ps,
# because with event edges its run at ff creeps by 13.6 ps over its last window and is not settled, as a 20 ps run
# with the B-source edge is not either (the loop note, Cutting the settling and ten-cycle runs).
EVENT_EDGE = {"pass": True, "mult": False}
SETTLE_STEP_PS = {"pass": 200, "mult": 50}

# Behavioural feedback edge: d_osc's output delay and the bridge's ramps, as the reference source's
FB_DELAY = 1e-12
FB_RAMP = 60e-12

# The first feedback edge comes 1.5 to 2.7 ns in, by corner
PRERUN_NS = 3.6
PROBE_EDGE = 1.5e-9
FIRST_EDGE_AFTER = 1e-9

KICK_VOLTS = 0.05
MODEL_TOLERANCE = 0.10
CNODE_TOLERANCE = 0.15
LOCK_WINDOW = 16

# Clock pins of sky130_fd_sc_hd__dfxtp_1 (the logic) and dfxbp_1 (the half cells) in the kit's Liberty at tt
FLIP_FLOP_PIN = 1.79e-15
HALF_PIN = 1.78e-15

# Settling runs: the longest run, and the shortest judging window in reference cycles
SETTLE_US = {"pass": 1.2, "mult": 3.0}
LEAST_WINDOW = 32
SETTLED_PS = 10.0

# Detector flip-flops cleared, as the first reference cycle would leave them. Both clocks must start low:
# an armed flip-flop with its clock high sets, since D is held high, and no preset holds against it.
DETECTOR_PRESET = {"xpfd.qup": 0, "xpfd.qdn": 0}

# Divider state with fb low that puts the first fb edge 1.5 to 2.7 ns in, by corner, as the oscillator reaches its amplitude
DIVIDER_PRESET = {"div_p": 0.94, "div_n": 0.69, "xdiv2.qmp": 0.69, "xdiv2.qmn": 0.94,
                  "xdiv16.q1": 0, "xdiv16.q2": 1, "xdiv16.q3": 1, "xdiv16.q4": 1}

# div16 already released, as if restart had fallen before a reference edge long ago
RELEASED_PRESET = {"xdiv16.run": 1, "xdiv16.hold": 0, "xdiv16.xrun.a_1283_21#": 0, "xdiv16.xrun.a_1108_47#": 1}


def log(text):
    print(f"pll: {text}", flush=True)


def gear_codes(gear):
    """Register codes of a gear, with the buffer and RY on in the multiplier gear."""
    codes = dict(GEARS[gear])
    codes["buf_en"] = codes["ry_en"] = int(gear == "mult")
    return codes


def ties(codes, band):
    """Control inputs tied to the rails as tie cells would tie them."""
    level = {0: "vss", 1: "vdd"}
    nets = {f"band{bit}": level[(band >> bit) & 1] for bit in range(4)}
    for bit in range(3):
        nets[f"icp{bit}"] = level[(codes["icp"] >> bit) & 1]
        nets[f"rx{bit}"] = level[(codes["rx"] >> bit) & 1]
    for bit in range(2):
        nets[f"cp{bit}"] = level[(codes["cp"] >> bit) & 1]
    nets.update({"buf_en": level[codes["buf_en"]], "ry_en": level[codes["ry_en"]], "pump_en": "vdd",
                 "cp_pre": "vss", "park": "vss", "restart": "vss"})
    return nets


def logic_pins(sim):
    """The flip-flop pins that the lock detector outputs and the two half-rate dividers present, with wire.

    Neither the logic nor the half-rate clocks act in a settling run, so the logic's flip-flops and the half
    cells stand as their pin capacitance. That keeps the loads on ref, fb and the lock detector outputs and
    takes two toggling flip-flops and their clock buffers out of every cycle.
    """
    sampled = ["phase_bad"] + (["ref_miss"] if sim.has_port("lockdet", "ref_miss") else [])
    lines = [f"chalf_{net} {net} vss {HALF_PIN * 1e15:.2f}f" for net in ("ref", "fb")]
    for net in sampled:
        lines += [f"cpin_{net} {net} vss {FLIP_FLOP_PIN * 1e15:.2f}f", f"cw_{net} {net} vss 20f"]
    return lines


class Bench:
    def __init__(self, mode):
        self.mode = mode
        self.sim = blocks.Simulator.from_environment()
        self.folder, self.vdd = self.sim.folder, self.sim.vdd
        self.blocks = blocks.Blocks(self.sim)

    # Blocks and the model

    def measure(self):
        # The model and loop benches of a corner need the same block runs, so the first to start them stores
        # the result and the other reads it
        sim = self.sim
        sources = [sim.header, sim.netlist, ROOT / "circuits" / "pll.spice", *sorted((ROOT / "lakcap").glob("*.py"))]
        key = blockcache.inputs_key(sources, f"vdd {self.vdd}")
        found = blockcache.shared(key, self.measure_blocks, log)
        params = found["params"]
        blocks_ = self.blocks
        blocks_.band, blocks_.lock_volts, blocks_.kvco = found["band"], found["lock_volts"], found["kvco"]
        blocks_.curve = tuple(np.array(values) for values in found["curve"])
        blocks_.cnode_vco = {float(volts): tuple(values) for volts, values in found["cnode_vco"].items()}
        self.band, self.lock_volts, self.kvco, self.curve = (blocks_.band, blocks_.lock_volts, blocks_.kvco,
                                                             blocks_.curve)
        print(f"band_locked = {self.band}")
        print(f"vctrl_lock_v = {self.lock_volts:.4f}")
        print(f"kvco_lock_mhz_v = {self.kvco / 1e6:.2f}")
        self.cnode = blocks_.cnode_at_lock()
        print(f"cnode_vco_ff = {self.cnode * 1e15:.1f}")
        self.check_node_capacitance()
        for key in ("pfd_delay", "pfd_overlap", "lockdet_lead", "lockdet_lag", "div_delay", "restart_delay",
                    "half_delay", "buf_enable", "bias_startup", "vco_startup"):
            print(f"{key}_ps = {params[key] * 1e12:.1f}")
        print(f"icp_pass_ua = {params['icp_up'][GEARS['pass']['icp']] * 1e6:.2f}")
        print(f"icp_mult_ua = {params['icp_up'][GEARS['mult']['icp']] * 1e6:.2f}")
        print(f"rx_pass_kohm = {params['rx'][GEARS['pass']['rx']] / 1e3:.2f}")
        print(f"rx_mult_kohm = {params['rx'][GEARS['mult']['rx']] / 1e3:.2f}")
        print(f"c_int_pf = {params['c_int'] * 1e12:.3f}")
        print(f"cp_leak_na = {params['cp_leak'] * 1e9:.3f}")
        print(f"buf_offset_mv = {params['buf_offset'] * 1e3:.3f}")
        print(f"buf_bw_mhz = {params['buf_bw'] / 1e6:.1f}")
        for volts, value in zip(blocks.CNODE_VOLTS, params["cnode"]):
            print(f"cnode_p_{int(round(volts * 10)):02d}_ff = {value * 1e15:.1f}")
        self.params_path = self.folder / "params.svh"
        model.write_params(params, self.params_path)
        log(f"wrote {self.params_path}")
        self.params = params
        return params

    def measure_blocks(self):
        """Every block run at this corner, as plain values that JSON can hold."""
        params = self.blocks.measure()
        blocks_ = self.blocks
        plain = lambda value: np.asarray(value, dtype=float).tolist()  # noqa: E731
        return {"params": {key: plain(value) for key, value in params.items()}, "band": int(blocks_.band),
                "lock_volts": float(blocks_.lock_volts), "kvco": float(blocks_.kvco),
                "curve": [plain(values) for values in blocks_.curve],
                "cnode_vco": {str(volts): plain(values) for volts, values in blocks_.cnode_vco.items()}}

    def check_node_capacitance(self):
        """The settled figure against the vco bench's own method at the same voltages."""
        worst = 0.0
        for volts in blocks.CNODE_VOLTS:
            settled, bench, falling, rising = self.blocks.cnode_vco[volts]
            tag = f"{int(round(volts * 10)):02d}"
            print(f"cnode_vco_{tag}_ff = {settled * 1e15:.1f}")
            print(f"cnode_vcobench_{tag}_ff = {bench * 1e15:.1f}")
            print(f"cnode_fall_rise_{tag}_ff = {(falling - rising) * 1e15:.1f}")
            worst = max(worst, abs(settled - bench) / bench)
        print(f"cnode_vco_diff_pct = {worst * 100:.1f}")
        self.cnode_mismatch = worst > CNODE_TOLERANCE

    def model_figures(self):
        """Bandwidth and peaking from the model beside the linear loop, and the model's sequences."""
        self.model_mismatch = []
        for gear in ("pass", "mult"):
            response = model.transfer(self.params, gear, band=self.band, folder=self.folder / f"model_transfer_{gear}")
            self.note_cpu(f"model_transfer_{gear}", response["cpu_s"])
            linear = model.linear_loop(self.params, gear, band=self.band)
            for name, unit in (("bw", "mhz"), ("peak", "db")):
                value, reference = response[f"{name}_{unit}"], linear[f"{name}_{unit}"]
                print(f"{name}_{gear}_{unit} = {value:.4g}")
                print(f"{name}_{gear}_lin_{unit} = {reference:.4g}")

                # Peaking near 0 dB is compared in dB, bandwidth as a share
                share = abs(value - reference) / (abs(reference) if name == "bw" else max(abs(reference), 1.0))
                if share > MODEL_TOLERANCE:
                    self.model_mismatch.append(f"{name}_{gear} differs from the linear loop by {share * 100:.0f} %")
        cold = model.cold_lock(self.params, folder=self.folder / "model_cold")
        relock = model.relock(self.params, folder=self.folder / "model_relock")
        shift = model.shift_hit(self.params, folder=self.folder / "model_shift")
        for name, result in (("cold", cold), ("relock", relock), ("shift", shift)):
            self.note_cpu(f"model_{name}", result["cpu_s"])
        print(f"cold_lock_us = {cold['cold_lock_us']:.3f}")
        print(f"relock_us = {relock['relock_us']:.3f}")
        print(f"relock_droop_mv = {relock['droop_v'] * 1e3:.1f}")
        print(f"shift_hit_ps = {shift['shift_hit_ps']:.2f}")

    # Whole loop on transistors

    def pll_deck(self, title, codes, source_edges, stop, save, probe=False):
        """The analog top on transistors, preset to the lock voltage, with the reference's source edges given."""
        sim = self.sim
        nets = ties(codes, self.band)
        nets.update({"ref": "ref", "clk_p": "clk_p", "clk_n": "clk_n", "clk_ref2": "clk_ref2", "clk_fb2": "clk_fb2",
                     "fb": "fb", "tap": "tap", "ref_miss": "ref_miss", "phase_bad": "phase_bad", "vdd": "vdd",
                     "vss": "vss"})
        lines = sim.preamble(title, ["sky130_fd_sc_hd__dfxtp_1"])
        lines += [sim.instance("xpll", "pll", nets), *blocks.trunk(), *blocks.logic_loads(sim)]
        if sim.has_port("pll", "tap"):
            lines += ["xtap_load tap vss vss vss vdd vdd tap_q sky130_fd_sc_hd__dfxtp_1", "cw_tap tap vss 20f"]
        knots = [(0.0, 0.0)]
        for edge in source_edges:
            knots += blocks.pulse_knots(edge + 30e-12, T_REF, self.vdd)
        knots.append((stop + 1e-9, 0.0))
        pwl = "\n".join(f"+ {when:.6e} {level:.4f}" for when, level in knots)
        lines += [f"vref refsrc 0 pwl(\n{pwl} )", "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2"]
        if probe:
            lines += self.reference_probe()
        volts = f"{self.lock_volts:.4f}"
        presets = [f"v(xpll.vctrl)={volts}", f"v(xpll.x)={volts}", f"v(xpll.bo)={volts}",
                   f"v(xpll.vco_p)={self.vdd:.3f}", f"v(xpll.vco_n)={self.vdd - KICK_VOLTS:.3f}"]
        presets += [f"v(xpll.{node})={level * self.vdd:.3f}" for node, level in (DIVIDER_PRESET | DETECTOR_PRESET).items()]
        if sim.has_port("div16", "restart"):
            presets += [f"v(xpll.{node})={level * self.vdd:.3f}" for node, level in RELEASED_PRESET.items()]
        lines += [".ic " + " ".join(presets), ".save " + " ".join(save), ".option klu"]
        body = [f"tran {STEP_PS}p {stop:.6e} 0 {STEP_PS}p", f"wrdata {title}.txt " + " ".join(save)]
        return lines + sim.control(body)

    def reference_probe(self):
        """A copy of the reference buffer with the same load, timed from a known source edge."""
        return [
            f"vprobe probesrc 0 pulse(0 {self.vdd} {PROBE_EDGE:.6e} 60p 60p 3n 1u 1)",
            "xprobebuf probesrc vss vss vdd vdd probe sky130_fd_sc_hd__buf_2",
            "xprobe_pfd probe vss probe_up probe_upb probe_dn probe_dnb vdd vss pfd",
            "xprobe_half probe probe_half vdd vss half",
            "cw_probe probe vss 20f",
        ]

    def prerun(self):
        """Time of the first feedback edge with no reference, and the delay of the reference buffer."""
        save = ["v(fb)", "v(probe)", "v(probesrc)"]
        self.sim.run("pll_prerun", self.pll_deck("pll_prerun", gear_codes("pass"), [], PRERUN_NS * 1e-9, save,
                                                 probe=True))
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

    def offset_runs(self, gear):
        """Ten reference cycles on transistors alone, started in lock with fb 50 ps late, then 50 ps early.

        The reference moves 100 ps later after FLIP_EDGE edges, so one run shows both signs. Node P must
        rise more over the late half than over the early half for a rising tuning curve, which a drift
        shared by both halves cannot change. The first feedback period starts from a preset divider state
        and is not counted.
        """
        name = f"pll_{gear}"
        save = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.vco_p)", "v(xpll.vco_n)", "i(vdd)"]
        first = self.source_edge(OFFSET_PS * 1e-12)
        shift = 2 * OFFSET_PS * 1e-12
        sources = [first + index * T_REF + (shift if index >= FLIP_EDGE else 0.0) for index in range(OFFSET_CYCLES + 2)]
        stop = sources[-1] + TAIL_NS * 1e-9
        self.sim.run(name, self.pll_deck(name, gear_codes(gear), sources, stop, save))

        table = waves.read_table(self.folder / f"{name}.txt")
        t = table["time"]
        ref_edges = edges.crossings(t, table["v(ref)"], self.vdd / 2, "rise")
        fb_edges = edges.crossings(t, table["v(fb)"], self.vdd / 2, "rise")
        vco = edges.crossings(t, table["v(xpll.vco_p)"] - table["v(xpll.vco_n)"], 0.0, "rise")
        if len(fb_edges) < OFFSET_CYCLES + 2 or len(ref_edges) < OFFSET_CYCLES + 2:
            raise RuntimeError(f"{name}: {len(fb_edges)} feedback and {len(ref_edges)} reference edges, "
                               f"expected {OFFSET_CYCLES + 2} of each")
        counts = phase.cycles_per_period(vco, fb_edges[1:OFFSET_CYCLES + 2])

        # Node P over the cycle after the first pulse, before the flip and at the end
        vctrl = table["v(xpll.vctrl)"]
        level = [blocks.mean_over(t, vctrl, ref_edges[index], ref_edges[index + 1])
                 for index in (0, FLIP_EDGE - 1, OFFSET_CYCLES)]
        late, early = level[1] - level[0], level[2] - level[1]
        watts = power.mean_power(t, table["i(vdd)"], self.vdd, ref_edges[1], ref_edges[OFFSET_CYCLES])
        print(f"move_{gear}_late_mv = {late * 1e3:.2f}")
        print(f"move_{gear}_early_mv = {early * 1e3:.2f}")
        print(f"move_{gear}_mv = {(late - early) * 1e3:.2f}")
        for count in counts:
            print(f"cycles_{gear} = {count}")
        print(f"sign_{gear} = {phase.correction_sign(early, late, 1, 1 if self.kvco > 0 else -1)}")
        return watts

    # Settling runs, behavioural oscillator and dividers

    def plan(self, gear):
        """The model on the same step: the judging window and the length of the transistor run.

        The window is 1.2 times the longer of the model's slowest ringing period and 1.25 periods of the
        closed-loop bandwidth, which a ring damped within a period or two may not show. The run ends a window
        after the model's peak-to-peak error over a window has fallen under half the limit, so that the last
        window lies where the model holds that margin and the window before it still holds some of the decay.
        """
        step = model.step_response(self.params, gear, band=self.band, vctrl0=self.lock_volts, step_s=STEP_NS * 1e-9,
                                   stop_s=SETTLE_US[gear] * 1e-6, folder=self.folder / f"model_step_{gear}")
        self.note_cpu(f"model_step_{gear}", step["cpu_s"])
        errors = step["errors_s"]
        linear = model.linear_loop(self.params, gear, band=self.band)
        period = max(phase.ringing_cycles(errors), 1.25 / (linear["bw_mhz"] * 1e6 * T_REF))
        window = max(LEAST_WINDOW, int(np.ceil(1.2 * period)))
        settled = len(errors)
        for start in range(len(errors) - window, -1, -1):
            if np.ptp(errors[start:start + window]) >= 0.5 * SETTLED_PS * 1e-12:
                break
            settled = start
        cycles = min(max(settled + window, 2 * window), int(SETTLE_US[gear] * 1e-6 / T_REF))
        print(f"window_{gear}_cycles = {window}")
        print(f"settle_{gear}_us = {cycles * T_REF * 1e6:.3f}")
        return window, cycles * T_REF + 2e-9

    def settling(self, gear, window, stop):
        """Pump, filter, buffer, detector, lock detector and bias on transistors, from a 0.5 ns phase step."""
        sim = self.sim
        name = f"{gear}_settle"
        nets = ties(gear_codes(gear), self.band)
        first = 2e-9
        volts = f"{self.lock_volts:.4f}"
        edge = first + 30e-12 + STEP_NS * 1e-9
        bias = {"en": "vdd", "iref_cp": "iref_cp", "ibias_buf": "ibias_buf", "ibias_vco": "ibias_vco",
                "ibias_div2": "ibias_div2", "ibias_div16": "ibias_div16", "ibias_out": "ibias_out", "vdd": "vdd",
                "vss": "vss"}
        filter_nets = {"p": "vctrl", "x": "x", "bo": "bo", "r2": nets["rx2"], "r1": nets["rx1"], "r0": nets["rx0"],
                       "ry_en": nets["ry_en"], "c1": nets["cp1"], "c0": nets["cp0"], "cp_pre": "vss", "park": "vss",
                       "vdd": "vdd", "vss": "vss"}
        cycles = int(stop / T_REF) + 2
        lines = sim.preamble(name, ["sky130_fd_sc_hd__dfxtp_1"]) + [
            sim.instance("xbias", "bias", bias),
            *[f"xm{net}_diode {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1"
              for net in ("ibias_vco", "ibias_div2", "ibias_div16", "ibias_out")],
            sim.instance("xpfd", "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                         "vdd": "vdd", "vss": "vss"}),
            sim.instance("xlockdet", "lockdet", {"up": "up", "dn": "dn", "fb": "fb", "phase_bad": "phase_bad",
                                                 "ref_miss": "ref_miss", "vdd": "vdd", "vss": "vss"}),
            f"xcpbuf up upb dn dnb vctrl x bo vdd {nets['icp2']} {nets['icp1']} {nets['icp0']} "
            f"iref_cp {nets['buf_en']} ibias_buf vdd vss cpbuf",
            sim.instance("xlf", "lf", filter_nets),
            *[f"cw_{net} {net} vss {value}" for net, value in
              (("vctrl", f"{blocks.pll_wire('cw_vctrl') * 1e15:.1f}f"), ("x", "10f"), ("bo", "10f"), ("fb", "20f"),
               ("ref", "20f"), ("up", "10f"), ("upb", "10f"), ("dn", "10f"), ("dnb", "10f"))],
            *self.behavioural_oscillator(edge, EVENT_EDGE[gear]),
            f"vref refsrc 0 pulse(0 {self.vdd} {first:.6e} 60p 60p {T_REF / 2 - 60e-12:.6e} {T_REF:.6e} {cycles})",
            "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
            *logic_pins(sim),
            f".ic v(vctrl)={volts} v(x)={volts} v(bo)={volts} "
            + ("" if EVENT_EDGE[gear] else f"v(phase)={-edge * F_TARGET / N_DIV:.6f} ")
            + " ".join(f"v({node})={level * self.vdd:.3f}" for node, level in DETECTOR_PRESET.items()),
            ".save v(ref) v(fb) v(vctrl) v(x) v(bo)",
            ".option klu",
        ]
        step = SETTLE_STEP_PS[gear]
        body = [f"tran {step}p {stop:.6e} 0 {step}p",
                f"wrdata {name}.txt v(ref) v(fb) v(vctrl) v(x) v(bo)"]
        sim.run(name, lines + sim.control(body))
        table = waves.read_table(self.folder / f"{name}.txt")
        t = table["time"]
        ref_edges = edges.crossings(t, table["v(ref)"], self.vdd / 2, "rise")
        fb_edges = edges.crossings(t, table["v(fb)"], self.vdd / 2, "rise")
        ref_edges = ref_edges[(ref_edges > fb_edges[0] - T_REF / 2) & (ref_edges < fb_edges[-1] + T_REF / 2)]
        errors = phase.phase_errors(ref_edges, fb_edges)
        np.savetxt(self.folder / f"{name}_errors.txt", np.column_stack([ref_edges, errors]),
                   header="ref_edge_s phase_error_s", comments="")
        last, _ = phase.lock_figure(errors, LOCK_WINDOW)
        print(f"lock_{gear}_ps = {last * 1e12:.2f}")

        # A loop too slow for two judging windows inside the longest run cannot show that it settled
        if len(errors) < 2 * window:
            print(f"loop: {gear} settling run holds {len(errors)} cycles, fewer than two windows of {window}; "
                  "judged not settled")
            print(f"static_{gear}_ps = {np.mean(errors[-LOCK_WINDOW:]) * 1e12:.2f}")
            print(f"settled_{gear} = 0")
            return ref_edges, errors
        judged = phase.settling(errors, window, SETTLED_PS * 1e-12)
        print(f"static_{gear}_ps = {judged.mean * 1e12:.2f}")
        print(f"ripple_{gear}_ps = {judged.ripple * 1e12:.2f}")
        print(f"ripple_before_{gear}_ps = {judged.ripple_before * 1e12:.2f}")
        print(f"settled_{gear} = {int(judged.settled)}")
        return ref_edges, errors

    def behavioural_oscillator(self, edge, events=True):
        """Oscillator and dividers, fitted to this corner's tuning curve and vctrl load, with fb's first edge at edge.

        With events, node fb_offset holds the feedback frequency less the ideal 156.25 MHz, in MHz. d_osc times
        each half period of fb from that frequency, read three quarters of the way through the half period, and
        its edges are events, so each one meets the time grid at a breakpoint as the reference source's edges
        do. Without, node phase integrates the feedback phase less that of an ideal oscillator, and a B-source
        edge rises over about 450 ps, which meets the grid wherever the step falls. At a 50 ps step that moved
        the pump's charge per cycle by up to 7 fC with the phase error.
        """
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

        if not events:
            return [
                f"cvco_node vctrl vss {self.cnode:.4e}",
                "cphase phase 0 1",
                f"bphase 0 phase i = ({frequency} - {F_TARGET:.6e})/{N_DIV}",
                f"bedge fb_edge 0 v = {{vdd}}/2*(1+tanh(5*sin(6.283185307*(v(phase) + {F_TARGET / N_DIV:.6e}*time))))",
                "xfb_buf fb_edge vss vss vdd vdd fb sky130_fd_sc_hd__buf_2",
            ]

        # Start the phase so that the first ramp is centred on edge
        ideal = F_TARGET / N_DIV
        start = edge - FB_DELAY - FB_RAMP / 2
        phase = (0.5 - start * ideal) % 1.0
        return [
            f"cvco_node vctrl vss {self.cnode:.4e}",
            f"bfb_offset fb_offset 0 v = (({frequency}) - {F_TARGET:.6e})/{N_DIV}/1e6",
            "afb_oscillator fb_offset fb_state fb_oscillator",
            f".model fb_oscillator d_osc(cntl_array=[-100 100] freq_array=[{ideal - 100e6:.9e} {ideal + 100e6:.9e}]",
            f"+ duty_cycle=0.5 init_phase={phase * 360:.9f} rise_delay={FB_DELAY:.1e} fall_delay={FB_DELAY:.1e})",
            "afb_bridge [fb_state] [fb_edge] fb_bridge",
            f".model fb_bridge dac_bridge(out_low=0 out_high={self.vdd:.4f} out_undef={self.vdd / 2:.4f} "
            f"t_rise={FB_RAMP:.3e} t_fall={FB_RAMP:.3e})",
            "xfb_buf fb_edge vss vss vdd vdd fb sky130_fd_sc_hd__buf_2",
        ]

    def agreement(self, gear, errors):
        """Largest difference of the model's phase-error record from the settling run's, as a share of the step.

        The settling run's first error is the step it met, edge delays included, so the model takes that
        step.
        """
        step = model.step_response(self.params, gear, band=self.band, vctrl0=self.lock_volts, step_s=errors[0],
                                   stop_s=len(errors) * T_REF, folder=self.folder / f"model_agree_{gear}")
        self.note_cpu(f"model_agree_{gear}", step["cpu_s"])
        print(f"step_{gear}_ps = {errors[0] * 1e12:.1f}")
        share = phase.agreement(errors, step["errors_s"], errors[0])
        np.savetxt(self.folder / f"{gear}_model_errors.txt", np.column_stack([step["ref_s"], step["errors_s"]]),
                   header="ref_edge_s phase_error_s", comments="")
        print(f"agree_{gear}_pct = {share * 100:.2f}")

    def gear(self, gear):
        window, stop = self.plan(gear)
        _, errors = self.settling(gear, window, stop)
        self.agreement(gear, errors)
        return self.offset_runs(gear)

    def note_cpu(self, name, seconds):
        self.sim.cpu[name] = seconds
        print(f"cpu_{name}_s = {seconds:.1f}", flush=True)

    def report_cpu(self):
        for name, seconds in self.sim.cpu.items():
            log(f"{name}: {seconds:.0f} s CPU")
        print(f"cpu_total_s = {sum(self.sim.cpu.values()):.0f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("model", "loop"):
        raise SystemExit("usage: pll.py model|loop")
    bench = Bench(mode)
    failures = []
    try:
        bench.measure()
        if bench.cnode_mismatch:
            failures.append("the settled node capacitance and the vco bench's differ by more than 15 %")
        if mode == "model":
            bench.model_figures()
            failures += bench.model_mismatch
        else:
            bench.prerun()

            # One worker for each gear
            with ThreadPoolExecutor(2) as pool:
                passive = pool.submit(bench.gear, "pass")
                multiplier = pool.submit(bench.gear, "mult")
                watts_pass, watts_mult = passive.result(), multiplier.result()
            print(f"power_pass_mw = {watts_pass * 1e3:.2f}")
            print(f"power_mult_mw = {watts_mult * 1e3:.2f}")
            print(f"power_mw = {max(watts_pass, watts_mult) * 1e3:.2f}")
    finally:
        bench.report_cpu()
    if failures:
        for failure in failures:
            log(failure)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pll: {error}", file=sys.stderr)
        sys.exit(1)
