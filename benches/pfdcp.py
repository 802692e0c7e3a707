#!/usr/bin/env python3
"""Reference spur bench."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lakcap import blocks, edges, spur, static  # noqa: E402
from lakcap.gears import BAND_RESET, F_REF, F_TARGET, GEARS, T_REF  # noqa: E402

VOLTS = (0.4, 0.9, 1.4)
KVCO_SPAN = 0.05

# Ripple run: cycles to settle from the held operating point, then the whole cycles analysed
SETTLE_CYCLES = 3
RECORD_CYCLES = 4
FIRST_EDGE = 3e-9
WINDOW_LEAD = 1e-9

# Between the pulses nearly every time point sits at this cap, so it sets the run's cost. At 20 ps each
# harmonic's sideband stays within 0.2 dB of a 10 ps cap at tt and ss, but with the extracted pump fb
# reached the detector's pins 1.01 ps off the offset asked in the multiplier gear at ss (0.15 ps at 10 ps).
RIPPLE_STEP_PS = 10
BENCH_CURRENT = "20u"

# Node P creeps by the residual charge, but its cycle means must stay inside the span that Kvco is taken over
CREEP_LIMIT = KVCO_SPAN

# fb must reach the detector's pins at the static offset, which is taken there, within the kit buffers' own skew
OFFSET_TOLERANCE = 1e-12

# Oscillator: each point from its own operating point, its slow bias nodes held through start-up as the block runs do
COUNT_START_NS = blocks.COUNT_FROM_NS
COUNT_STOP_NS = blocks.COUNT_FROM_NS + blocks.COUNT_NS
SEARCH_ROUNDS = 4


def log(text):
    print(f"pfdcp: {text}", flush=True)


def gear_nets(gear):
    """Register codes of a gear, with the buffer and RY on in the multiplier gear."""
    codes = GEARS[gear]
    return codes, int(gear == "mult")


class Bench:
    def __init__(self, sim):
        self.sim = sim
        self.vdd = sim.vdd
        self.blocks = blocks.Blocks(sim)
        self.oscillators = {}

    # Oscillator at the chosen voltage

    def frequencies(self, name, points, div16=True):
        """Frequency of each (band, volts), every point a transient from its own operating point."""
        sim = self.sim
        lines = sim.preamble(f"oscillator, {name}") + self.blocks.oscillator_loads(div16=div16)
        lines += ["vctrl vctrl 0 0.9", *self.blocks.band_sources(0),
                  "ikick vco_p vco_n pulse(0 1m 50p 20p 20p 100p 1)", *blocks.hold_elements(blocks.HELD_NODES)]
        body = [*blocks.hold_values(blocks.HELD_NODES), "save v(vco_p) v(vco_n)"]
        stop = COUNT_STOP_NS + 0.5
        for index, (band, volts) in enumerate(points):
            body += self.blocks.band_alters(band)
            body += [f"alter vctrl dc={volts:.4f}", f"tran {blocks.STEP_PS}p {stop}n 0 {blocks.STEP_PS}p",
                     "let diff = v(vco_p) - v(vco_n)", f"wrdata {name}_{index}.txt diff", "destroy all"]
        sim.run(name, lines + sim.control(body))
        found = {}
        for index, point in enumerate(points):
            record = blocks.read_record(sim.folder / f"{name}_{index}.txt")
            found[point] = blocks.frequency_between(record["time"], record["diff"], COUNT_START_NS * 1e-9,
                                                    COUNT_STOP_NS * 1e-9)
        return found

    def lock_band(self, volts):
        """Band whose frequency at volts is nearest the target, by a search that visits few bands."""
        tag = f"{int(round(volts * 10)):02d}"
        rounds = iter(range(SEARCH_ROUNDS + 1))

        def measure(bands):
            round_ = next(rounds)
            points = [(band, volts) for band in sorted(bands)]
            result = {band: freq for (band, _), freq in self.frequencies(f"search_{tag}_{round_}", points).items()}
            log(f"search at {volts} V: " + ", ".join(f"band {band} {result[band] / 1e9:.4f} GHz" for band in sorted(result)))
            return result

        return nearest_band(measure)

    def node_load(self, band, volts):
        """Settled oscillator load on vctrl at volts, by the block runs' ramps of both signs."""
        sim = self.sim
        tag = f"{int(round(volts * 10)):02d}"
        lines = sim.preamble("oscillator load on vctrl") + self.blocks.oscillator_loads(div16=False)
        lines += ["vctrl vctrl 0 pwl(0 0.9 1 0.9)", *self.blocks.band_sources(band),
                  "ikick vco_p vco_n pulse(0 1m 50p 20p 20p 100p 1)", ".save v(vco_p) v(vco_n) i(vctrl)"]
        ramp_start, ramp_stop = blocks.VCO_BENCH_TIMES[:2]
        times = blocks.SETTLED_TIMES
        low, high = volts - blocks.RAMP_VOLTS / 2, volts + blocks.RAMP_VOLTS / 2
        knots = [(0, low), (ramp_start, low), (ramp_stop, high), (times[1], high), (times[2], low),
                 (times[3], low), (times[4], high), (times[5], high)]
        pwl = " ".join(f"{when:.4e} {level:.4f}" for when, level in knots)
        body = [f"alter @vctrl[pwl] = [ {pwl} ]",
                f"tran {blocks.NODE_STEP_PS}p {times[5]:.6e} 0 {blocks.NODE_STEP_PS}p",
                "let diff = v(vco_p) - v(vco_n)", f"wrdata cnode_{tag}.txt diff i(vctrl)"]
        sim.run(f"node_{tag}", lines + sim.control(body))
        record = blocks.read_record(sim.folder / f"cnode_{tag}.txt")
        settled, _, _ = blocks.settled_capacitance(record["time"], record["i(vctrl)"], record["diff"], times,
                                                   blocks.RAMP_VOLTS)
        if not 1e-15 < settled < 2e-12:
            raise RuntimeError(f"oscillator load on vctrl of {settled:.3g} F at {volts} V is not believable")
        return settled

    def oscillator(self, volts):
        """Lock band, Kvco over plus and minus KVCO_SPAN, and the load on node P at volts."""
        if volts in self.oscillators:
            return self.oscillators[volts]
        tag = f"{int(round(volts * 10)):02d}"
        band, freq = self.lock_band(volts)
        low, high = volts - KVCO_SPAN, volts + KVCO_SPAN
        found = self.frequencies(f"kvco_{tag}", [(band, low), (band, high)])
        kvco = spur.gain(low, found[(band, low)], high, found[(band, high)])
        if not kvco > 0:
            raise RuntimeError(f"band {band} does not rise with vctrl at {volts} V: {kvco / 1e6:.2f} MHz/V")
        cnode = self.node_load(band, volts)
        result = {"band": band, "freq": freq, "kvco": kvco, "cnode": cnode,
                  "freq_low": found[(band, low)], "freq_high": found[(band, high)]}
        self.oscillators[volts] = result
        return result

    # Detector, pump, buffer and filter in lock, node P free

    def ripple(self, gear, volts, offset, cnode):
        """Node P over whole reference cycles with fb held offset seconds after the reference."""
        sim, vdd = self.sim, self.vdd
        codes, ry_en = gear_nets(gear)
        cycles = SETTLE_CYCLES + RECORD_CYCLES + 1
        ref, fb = [], []
        for index in range(cycles):
            edge = FIRST_EDGE + index * T_REF
            ref += blocks.pulse_knots(edge, T_REF, vdd)
            fb += blocks.pulse_knots(edge + offset, T_REF, vdd)
        stop = FIRST_EDGE + cycles * T_REF
        level = lambda bit: "vdd" if bit else "vss"  # noqa: E731
        pump = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "p": "p", "x": "x", "bo": "bo", "cp_en": "vdd",
                "i2": level(codes["icp"] >> 2 & 1), "i1": level(codes["icp"] >> 1 & 1), "i0": level(codes["icp"] & 1),
                "iref_cp": "iref_cp", "buf_en": level(ry_en), "ibias_buf": "ibias_buf", "vdd": "vdd", "vss": "vss"}
        name = f"ripple_{gear}"
        volts_text = f"{volts:.4f}"
        lines = sim.preamble(f"detector, pump and filter in lock, {gear} gear")
        lines += [*self.blocks.driven_detector(ref, fb),
                  *self.blocks.lockdet_pins(),
                  *[f"cw_{net} {net} vss 10f" for net in ("up", "upb", "dn", "dnb")],
                  sim.instance("xcpbuf", "cpbuf", pump),
                  sim.instance("xlf", "lf", self.blocks.filter_nets(codes, ry_en)),
                  f"iiref vdd iref_cp {BENCH_CURRENT}", f"iibuf vdd ibias_buf {BENCH_CURRENT}",
                  f"cw_p p vss {blocks.pll_wire('cw_vctrl') * 1e15:.1f}f", "cw_x x vss 10f", "cw_bo bo vss 10f",
                  f"cvco_node p vss {cnode:.4e}",
                  f".ic v(p)={volts_text} v(x)={volts_text} v(bo)={volts_text} v(xpfd.qup)=0 v(xpfd.qdn)=0",
                  ".save v(p) v(ref) v(fb) v(up) v(dn)", ".option klu"]
        body = [f"tran 5p {stop:.6e} 0 {RIPPLE_STEP_PS}p", f"wrdata {name}.txt v(p) v(ref) v(fb) v(up) v(dn)"]
        sim.run(name, lines + sim.control(body))
        table = blocks.read_record(sim.folder / f"{name}.txt")
        return self.judge(gear, table, volts, offset)

    def judge(self, gear, table, volts, offset):
        """Check that the detector pulsed once a cycle at the offset asked, then return the ripple."""
        t, half = table["time"], self.vdd / 2
        ref = edges.crossings(t, table["v(ref)"], half, "rise")
        fb = edges.crossings(t, table["v(fb)"], half, "rise")
        up = edges.crossings(t, table["v(up)"], half, "rise")
        dn = edges.crossings(t, table["v(dn)"], half, "rise")
        cycles = SETTLE_CYCLES + RECORD_CYCLES + 1
        if not (len(ref) == len(fb) == cycles):
            raise RuntimeError(f"{gear}: {len(ref)} reference and {len(fb)} fb edges, expected {cycles}")
        if not (len(up) == len(dn) == cycles):
            raise RuntimeError(f"{gear}: UP rose {len(up)} and DN {len(dn)} times in {cycles} cycles")
        if np.max(np.abs(fb - ref)) > T_REF / 4:
            raise RuntimeError(f"{gear}: an fb edge lies more than a quarter cycle from its reference edge")
        measured = float(np.mean(fb - ref))
        print(f"offset_{gear}_pins_ps = {measured * 1e12:.3f}")
        if abs(measured - offset) > OFFSET_TOLERANCE:
            raise RuntimeError(f"{gear}: fb follows the reference by {measured * 1e12:.2f} ps, "
                               f"not {offset * 1e12:.2f} ps")
        p = table["v(p)"]
        means = [blocks.mean_over(t, p, ref[k] - WINDOW_LEAD, ref[k + 1] - WINDOW_LEAD) for k in range(1, cycles - 1)]
        creep = np.max(np.abs(np.array(means) - volts))
        if creep > CREEP_LIMIT:
            raise RuntimeError(f"{gear}: node P moved {creep * 1e3:.1f} mV from {volts} V, so the loop is not in lock")
        start = ref[SETTLE_CYCLES] - WINDOW_LEAD
        return t, p, start


def nearest_band(measure, rounds=SEARCH_ROUNDS):
    """(band, frequency) nearest the target, from measure(bands) -> {band: frequency}.

    Bands 8 and 9 give the step, which points at a first guess, and each later round measures the
    unknown neighbours of the nearest band so far. The search ends when both neighbours are known.
    """
    found = dict(measure({BAND_RESET, BAND_RESET + 1}))
    step = found[BAND_RESET + 1] - found[BAND_RESET]
    if not np.isfinite(step) or step == 0:
        raise RuntimeError(f"bands {BAND_RESET} and {BAND_RESET + 1} give no step: {found}")
    centre = int(np.clip(round(BAND_RESET + (F_TARGET - found[BAND_RESET]) / step), 0, 15))
    for _ in range(rounds):
        wanted = {band for band in (centre - 1, centre, centre + 1) if 0 <= band <= 15} - set(found)
        if not wanted:
            return centre, found[centre]
        result = measure(wanted)
        if set(result) != wanted or not all(np.isfinite(freq) and freq > 0 for freq in result.values()):
            raise RuntimeError(f"bands {sorted(wanted)} gave {result}")
        found.update(result)
        centre = min(found, key=lambda band: abs(found[band] - F_TARGET))
    raise RuntimeError(f"the band search found no nearest band in {rounds} rounds: {found}")


def worst_volts(offsets):
    """Control voltage whose static offset is largest in size."""
    if sorted(offsets) != sorted(VOLTS):
        raise RuntimeError(f"static offsets at {sorted(offsets)} V, expected {list(VOLTS)}")
    for volts, offset in offsets.items():
        if not np.isfinite(offset) or abs(offset) > T_REF / 4:
            raise RuntimeError(f"static offset {offset} s at {volts} V is not usable")
    return max(offsets, key=lambda volts: (abs(offsets[volts]), volts))


def main():
    sim = blocks.Simulator.from_environment()
    bench = Bench(sim)
    try:
        # Static offset of each gear at every voltage, and the worst voltage
        # A gear with no offset at some voltage cannot hold lock there. It gets no spur figure, which fails
        # its row, while the other gear's runs go on and its figure stands.
        chosen = {}
        for gear in ("pass", "mult"):
            try:
                offsets = static.static_offsets(sim, gear, list(VOLTS))
            except (RuntimeError, ValueError) as error:
                log(f"{gear}: no static offset over {list(VOLTS)} V, so no spur_{gear}_dbc: {error}")
                continue
            offsets = {float(volts): float(offset) for volts, offset in offsets.items()}
            for volts in VOLTS:
                print(f"offset_{gear}_{int(round(volts * 10)):02d}_ps = {offsets[volts] * 1e12:.3f}")
            volts = worst_volts(offsets)
            chosen[gear] = (volts, offsets[volts])
            print(f"vctrl_{gear}_v = {volts}")
            print(f"offset_{gear}_ps = {offsets[volts] * 1e12:.3f}")

        # Lock band, Kvco and node load at each chosen voltage
        for gear, (volts, _) in chosen.items():
            found = bench.oscillator(volts)
            print(f"band_{gear} = {found['band']}")
            print(f"freq_{gear}_ghz = {found['freq'] / 1e9:.5f}")
            print(f"kvco_{gear}_mhz_v = {found['kvco'] / 1e6:.3f}")
            print(f"cnode_vco_{gear}_ff = {found['cnode'] * 1e15:.1f}")
            log(f"{gear}: band {found['band']} at {volts} V, {found['freq_low'] / 1e9:.5f} and "
                f"{found['freq_high'] / 1e9:.5f} GHz at {volts - KVCO_SPAN:.2f} and {volts + KVCO_SPAN:.2f} V")

        # Ripple, one worker for each gear
        with ThreadPoolExecutor(2) as pool:
            runs = {gear: pool.submit(bench.ripple, gear, volts, offset, bench.oscillators[volts]["cnode"])
                    for gear, (volts, offset) in chosen.items()}
            records = {gear: run.result() for gear, run in runs.items()}

        for gear, (t, p, start) in records.items():
            kvco = bench.oscillators[chosen[gear][0]]["kvco"]
            result = spur.spur(t, p, F_REF, start, RECORD_CYCLES, kvco)
            for harmonic, (amplitude, sideband) in enumerate(zip(result.amplitudes, result.sidebands), start=1):
                print(f"ripple_{gear}_h{harmonic}_uv = {amplitude * 1e6:.3f}")
                print(f"spur_{gear}_h{harmonic}_dbc = {sideband:.2f}")
            print(f"drift_{gear}_mv_us = {result.drift * 1e-3:.3f}")
            print(f"spur_{gear}_harmonic = {result.harmonic}")
            print(f"spur_{gear}_dbc = {result.dbc:.2f}")
    finally:
        for name, seconds in sim.cpu.items():
            log(f"{name}: {seconds:.0f} s CPU")
        print(f"cpu_total_s = {sum(sim.cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
