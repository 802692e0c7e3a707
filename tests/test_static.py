"""Static phase search tests."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from lakcap import static

PUMP = 96e-6
SWEEP = static.SWEEP


def charge(offset, zero, up=PUMP, down=PUMP):
    """Net charge of a cycle whose UP side delivers `up` and DN side `down` per second of offset."""
    offset = np.asarray(offset, dtype=float)
    return np.where(offset >= 0, up * offset, down * offset) - (up if zero >= 0 else down) * zero


def search(zero, up=PUMP, down=PUMP):
    """The bench's arithmetic on a known curve: two probes, one refinement, the bracketed zero."""
    late, early = charge(SWEEP, zero, up, down), charge(-SWEEP, zero, up, down)
    refine = static.placement(float(late), float(early), PUMP)
    offsets = [SWEEP, -SWEEP, refine]
    return static.bracket_zero(offsets, charge(offsets, zero, up, down))


@pytest.mark.parametrize("zero", [17e-12, -23e-12, 0.0, 140e-12, -260e-12])
def test_known_line_gives_its_zero(zero):
    print(f"zero {zero * 1e12:.0f} ps")
    assert search(zero) == pytest.approx(zero, abs=0.01e-12)


def test_unequal_sides_bend_the_line_a_little():
    # UP delivers 1.1 times DN's current per ps, so the curve bends at zero offset. A zero on the far side of
    # the bend from the refinement is read a little early, and never off by a factor or a sign.
    for zero in (12e-12, 60e-12):
        assert search(zero, up=1.1 * PUMP) == pytest.approx(zero, abs=0.01e-12)
    for zero in (-31e-12, -5e-12, 3e-12):
        assert search(zero, up=1.1 * PUMP) == pytest.approx(zero, abs=0.4e-12)


def test_sign_and_scale_of_the_line():
    offsets = [SWEEP, -SWEEP]
    zero, slope = static.line_zero(offsets, charge(offsets, 20e-12))
    assert zero == pytest.approx(20e-12, abs=1e-16)
    assert slope == pytest.approx(PUMP, rel=1e-9)
    zero, _ = static.line_zero(offsets, charge(offsets, -20e-12))
    assert zero == pytest.approx(-20e-12, abs=1e-16)


def test_placement_between_and_beyond_the_probes():
    assert static.placement(PUMP * 80e-12, -PUMP * 120e-12, PUMP) == pytest.approx(20e-12, abs=1e-16)

    # early probe still positive: the zero lies beyond it, placed twice as far out
    assert static.placement(PUMP * 250e-12, PUMP * 50e-12, PUMP) == pytest.approx(-200e-12, abs=1e-16)
    assert static.placement(-PUMP * 50e-12, -PUMP * 250e-12, PUMP) == pytest.approx(200e-12, abs=1e-16)
    assert static.placement(PUMP * 2e-9, PUMP * 1e-9, PUMP) == -static.LIMIT


def test_placement_refuses_garbage():
    with pytest.raises(ValueError):
        static.placement(math.nan, -1e-15, PUMP)
    with pytest.raises(ValueError):
        static.placement(1e-15, -1e-15, 0.0)
    with pytest.raises(RuntimeError):
        static.placement(0.0, 0.0, PUMP)


def test_no_crossing_fails():
    offsets = [SWEEP, -SWEEP, 0.0]
    with pytest.raises(RuntimeError, match="does not change sign"):
        static.bracket_zero(offsets, charge(offsets, 400e-12))
    with pytest.raises(RuntimeError, match="does not change sign"):
        static.bracket_zero(offsets, charge(offsets, -400e-12))


def test_flat_or_falling_charge_fails():
    offsets = [SWEEP, -SWEEP, 0.0]
    with pytest.raises(RuntimeError, match="does not rise"):
        static.bracket_zero(offsets, [1e-15, 1e-15, 1e-15])
    with pytest.raises(RuntimeError, match="does not rise"):
        static.bracket_zero(offsets, -charge(offsets, 0.0))
    with pytest.raises(RuntimeError, match="does not rise"):
        static.line_zero([SWEEP, -SWEEP], [2e-15, 2e-15])
    with pytest.raises(RuntimeError, match="does not rise"):
        static.line_zero([SWEEP, -SWEEP], [-5e-15, 5e-15])


def test_missing_or_garbled_points_fail():
    with pytest.raises(ValueError):
        static.bracket_zero([SWEEP, -SWEEP, 0.0], [1e-15, math.nan, -1e-15])
    with pytest.raises(ValueError):
        static.bracket_zero([SWEEP, -SWEEP], [1e-15])
    with pytest.raises(ValueError):
        static.bracket_zero([SWEEP], [1e-15])
    with pytest.raises(ValueError):
        static.bracket_zero([SWEEP, SWEEP], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        static.line_zero([SWEEP, -SWEEP], [math.inf, 0.0])


def test_worst_keeps_the_sign_in_either_order():
    values = {0.4: -30e-12, 0.9: 10e-12, 1.4: 25e-12}
    assert static.worst(values) == (0.4, -30e-12)
    assert static.worst(dict(reversed(list(values.items())))) == (0.4, -30e-12)
    values = {0.4: -25e-12, 0.9: 10e-12, 1.4: 30e-12}
    assert static.worst(values) == (1.4, 30e-12)
    assert static.worst(dict(reversed(list(values.items())))) == (1.4, 30e-12)


def test_worst_refuses_garbage():
    with pytest.raises(ValueError):
        static.worst({})
    with pytest.raises(ValueError):
        static.worst({0.4: 1e-12, 0.9: math.nan})


def test_integrator_gives_the_charge_with_its_leak():
    # a steady 2 uA into the leaky integrator from zero, and 3 uA more for 1 ns in the second window
    current, extra, period = 2e-6, 3e-6, 6.4e-9
    t = np.linspace(0, 3 * period, 20001)
    drive = current + extra * ((t > 8e-9) & (t < 9e-9))
    tau = static.INTEGRATOR_C * static.INTEGRATOR_R
    volts = np.zeros_like(t)
    for index in range(1, len(t)):
        step = t[index] - t[index - 1]
        mean = 0.5 * (drive[index] + drive[index - 1])
        volts[index] = volts[index - 1] + step * (mean / static.INTEGRATOR_C - volts[index - 1] / tau)
    charges = static.integrated_charges(t, volts, [0.0, period], period)
    assert charges[0] == pytest.approx(current * period, rel=2e-3)
    assert charges[1] == pytest.approx(current * period + extra * 1e-9, rel=2e-3)


def test_integrator_refuses_a_short_or_garbled_record():
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(RuntimeError, match="outside"):
        static.integrated_charges(t, np.zeros_like(t), [0.0], 6.4e-9)
    with pytest.raises(RuntimeError, match="not finite"):
        static.integrated_charges(t, np.full_like(t, math.nan), [0.0], 1e-9)
    with pytest.raises(RuntimeError, match="increasing"):
        static.integrated_charges(t[::-1], np.zeros_like(t), [0.0], 1e-9)


def test_cells_missing_from_the_netlist_are_included_once_a_deck():
    sim = SimpleNamespace(ports={"cpbuf": ["up"], "pfd": ["ref"], "sky130_fd_sc_hd__inv_1": ["A"]},
                          defined={"cpbuf", "pfd", "sky130_fd_sc_hd__inv_1"})
    defined = set(sim.defined)
    lines = static.include_cells(sim, ("pfd", "cpbuf", "lf"), defined)
    includes = [line for line in lines if line.startswith(".include")]
    assert len(includes) == 1 and includes[0].endswith('circuits/lf.spice"')
    assert "lf" in sim.ports and "lf_sw" in sim.ports and "lf" in defined
    subckts = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    assert "sky130_fd_sc_hd__inv_1" not in subckts
    assert "sky130_fd_sc_hd__nor2_1" in subckts
    assert static.include_cells(sim, ("pfd", "cpbuf", "lf"), defined) == []

    # A second deck, as the spur bench builds one for each gear, includes the cell again
    assert static.include_cells(sim, ("pfd", "cpbuf", "lf"), set(sim.defined)) == lines


DETECTOR = """* detector
.subckt pfd ref fb up upb dn dnb vdd vss
xffup refc vdd rstn vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_2 $ comment rstx
xffdn fbc vdd rstn vss vss vdd vdd
+ qdn sky130_fd_sc_hd__dfrtp_2
cw_qup qup vss 2f
.ends
.subckt other a b
r1 a rother 1k
.ends
"""


def test_nets_of_a_subcircuit_with_continuations_and_comments():
    nets = static.subckt_nets(DETECTOR, "pfd")
    assert {"qup", "qdn", "rstn", "refc", "fbc", "ref", "vss"} <= nets
    assert not nets & {"rstx", "rother", "2f", "sky130_fd_sc_hd__dfrtp_2", "xffup", "cw_qup"}
    static.check_detector(DETECTOR)


def test_detector_without_a_held_net_fails():
    with pytest.raises(RuntimeError, match="no net rstn"):
        static.check_detector(DETECTOR.replace("rstn", "resetn"))
    with pytest.raises(RuntimeError, match="no subcircuit pfd"):
        static.check_detector(DETECTOR.replace(".subckt pfd", ".subckt pfd2"))


def test_operating_point_within_bounds_passes_either_way():
    static.check_operating_point(0.9, 74e-9, 0, 1.0, 0.1)
    static.check_operating_point(1.4, -74e-9, 1, 0.97, -0.3)
    static.check_operating_point(0.4, 0.0, 0, static.PROBE_SWING[0], static.PROBE_CENTRE)
    static.check_operating_point(0.4, 0.0, 1, static.PROBE_SWING[1], -static.PROBE_CENTRE)


@pytest.mark.parametrize("current", [1.1e-3, -1.1e-3, 11e-6])
def test_operating_point_out_of_bounds_fails(current):
    with pytest.raises(RuntimeError, match="into P"):
        static.check_operating_point(1.4, current, 1, 1.0, 0.0)


@pytest.mark.parametrize("swing", [0.49, 1.51, -1.0, 0.0])
def test_probe_swing_out_of_bounds_fails(swing):
    with pytest.raises(RuntimeError, match="probes' charges differ"):
        static.check_operating_point(0.9, 74e-9, 1, swing, 0.0)


# A run left by ngspice's transient operating point in a wrong state: probes of -117 and -89 fC
@pytest.mark.parametrize("centre", [-10.3, 2.01, -2.01, 10.3])
def test_probe_centre_out_of_bounds_fails(centre):
    with pytest.raises(RuntimeError, match="sum to"):
        static.check_operating_point(1.4, -1.2e-7, 1, 1.41, centre)


@pytest.mark.parametrize("current, fallback, swing, centre", [(math.nan, 0, 1.0, 0.0), (1e-8, 2, 1.0, 0.0),
                                                              (math.inf, 1, 1.0, 0.0), (1e-8, 0, math.nan, 0.0),
                                                              (1e-8, 0, 1.0, math.inf)])
def test_garbled_operating_point_record_fails(current, fallback, swing, centre):
    with pytest.raises(RuntimeError, match="garbled"):
        static.check_operating_point(0.4, current, fallback, swing, centre)


def test_each_voltage_starts_with_source_stepping_and_falls_back_to_gmin():
    bench = static.StaticBench(SimpleNamespace(vdd=1.8), "mult")
    body = bench.control("run", [0.4, 0.9, 1.4])
    text = "\n".join(body)
    guard = f"if {bench.misjudged()}"
    assert body[0] == static.OPTRAN
    assert text.count(f"option {static.FIRST_SOLVER}") == 3
    assert text.count(f"option {static.FALLBACK_SOLVER}") == 3
    assert text.count(guard) == 3
    for index in range(3):
        assert f'echo "op_current_{index} $&op_current" >> run.txt' in body
        assert f'echo "swing_{index} $&swing" >> run.txt' in body
        assert f'echo "centre_{index} $&centre" >> run.txt' in body
        assert f'echo "fallback_{index} $&fallback" >> run.txt' in body

    # The probes are measured after the first run, and the fallback reruns the same transient and measures again
    start = body.index(guard)
    first = max(index for index in range(start) if body[index].startswith("tran "))
    rerun = body[start:body.index("end", start)]
    assert body[first - 2] == f"option {static.FIRST_SOLVER}" and body[first - 1].startswith("stop when")
    assert body[first + 1:start - 1] == bench.probes()
    assert [line.strip() for line in rerun[4:-1]] == [body[first - 1], body[first], *bench.probes()]
    assert rerun.index("  destroy all") < rerun.index("  let fallback = 1")
    assert "meas tran late_from find v(charge) at=3.530000e-09" in bench.probes()


def test_fallback_condition_in_ngspice_terms():
    bench = static.StaticBench(SimpleNamespace(vdd=1.8), "mult")
    condition = bench.misjudged()
    assert f"abs(op_current) gt {static.OP_CURRENT_LIMIT:.4g}" in condition
    assert "swing lt 0.5" in condition and "swing gt 1.5" in condition and "abs(centre) gt 2" in condition
    # twice the sweep times the pump's 100 uA in the multiplier gear
    assert bench.probes()[-2:] == ["let swing = (q_late - q_early)/2.000000e-14",
                                   "let centre = (q_late + q_early)/2.000000e-14"]


class TransientOpSimulator:
    """Stands in for the simulator: every run's log shows ngspice's transient operating point."""

    def __init__(self):
        self.vdd, self.runs = 1.8, []

    def run(self, name, lines):
        self.runs.append((name, lines))
        return f"Warning: source stepping failed\nNote: {static.TRANSIENT_OP}\n"

    def control(self, body):
        return body


def test_transient_operating_point_repeats_the_run_with_gmin_first_then_fails(monkeypatch):
    sim = TransientOpSimulator()
    bench = static.StaticBench(sim, "mult")
    monkeypatch.setattr(static.StaticBench, "netlist", lambda self, title: ["* deck"])
    with pytest.raises(RuntimeError, match="both failed"):
        bench.search([0.4, 0.9, 1.4], name="run")
    assert [name for name, _ in sim.runs] == ["run", "run_gmin"]
    first, repeat = ("\n".join(lines) for _, lines in sim.runs)
    assert first.count(f"option {static.FIRST_SOLVER}") == 3
    # The repeat starts each point with gmin stepping and falls back to source stepping, never the same solver twice
    assert repeat.count(f"option {static.FALLBACK_SOLVER}") == 3 and repeat.count(f"option {static.FIRST_SOLVER}") == 3
    assert repeat.index(f"option {static.FALLBACK_SOLVER}") < repeat.index(f"option {static.FIRST_SOLVER}")
    assert "> run_gmin.txt" in repeat
