from __future__ import annotations

import numpy as np
import pytest

from pulsetread import ngspice
from pulsetread.char import constraints, flop, liberty, settings, stimulus
from pulsetread.char.settings import CharError
from pulsetread.ngspice import Corner
from pulsetread.rules import ROOT
from transitions import slower_transition_ns
import char_toml

SETTINGS = settings.load()
CORNERS = ngspice.corners()
FLOP = "pt_ck12__clkdiv2_1"
BUILD = ROOT / "build" / "lib"
TT = Corner("tt", "tt", 1.8, 27.0)


# settings

@pytest.mark.parametrize("old, new, message", [
    ('next_state = "IQN"', 'next_state = "D"', "toggling flop"),
    ('clear = "!RESET_B"', 'clear = "RESET_B"', "toggling flop"),
    (', clear = "!RESET_B"}', "}", "must give"),
    ("q1_clock_high = ", "q1_clock_hi = ", "states must give"),
    ("sb = 1, qi = 0}\nq1 ", "sb = 2, qi = 0}\nq1 ", "0 or 1"),
    ("max_transition_ns = 0.3", "max_transition_ns = 1.5", "rates a timed output"),
    ("max_transition_ns = 0.3", "max_transition_ns = -0.3", "positive"),
    ("points = 7", "points = 6", "odd"),
])
def test_flop_settings_refused(tmp_path, old, new, message):
    with pytest.raises(CharError, match=message):
        settings.load(char_toml.edited(tmp_path, old, new))


def test_constraint_slews_are_first_middle_last():
    assert SETTINGS.constraint_slews_ns == (SETTINGS.slews_ns[0], SETTINGS.slews_ns[3], SETTINGS.slews_ns[-1])


# waveforms

def _crossings(points, level):
    """Times at which a pwl crosses level."""
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


@pytest.mark.parametrize("ramp, width", [(0.0167, 0.2), (2.5, 0.3), (2.5, 2.5), (0.2, 0.05)])
@pytest.mark.parametrize("low, high", [(0.0, 1.8), (1.8, 0.0)])
def test_pulse_crosses_half_swing_width_apart(ramp, width, low, high):
    points = stimulus.pulse(0.1, ramp, width, low, high)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:])), points
    a, b = _crossings(points, 0.9)
    assert b - a == pytest.approx(width)


# pass tests on stand-in runs

class FakeBench(stimulus.Bench):
    def __init__(self, values, instances="abcdr"):
        super().__init__(FLOP, TT, SETTINGS, session=None, instances=instances)
        self.values = values
        self.runs = []

    def run(self, sources, loads, end, step, measures):
        self.runs.append((sources, measures))
        return dict(self.values)


def _tables(rise_ns=0.2, fall_ns=0.25, clear_ns=0.15):
    return {name: {slew: value for slew in SETTINGS.constraint_slews_ns}
            for name, value in (("clk_q_rise", rise_ns), ("clk_q_fall", fall_ns), ("clear_q_fall", clear_ns))}


SLEW = SETTINGS.constraint_slews_ns[1]


@pytest.mark.parametrize("delay_ns, passes", [(0.2 * 1.1 - 1e-4, True), (0.2 * 1.1 + 1e-4, False)])
def test_recovery_pushout_just_inside_and_outside(delay_ns, passes):
    c = constraints.Constraints(FakeBench({"d": delay_ns * 1e-9, "qe": 1.8}), _tables())
    assert c.recovery(SLEW, SLEW, 0.1) is passes


def test_recovery_without_an_output_edge_or_unsettled_fails():
    assert not constraints.Constraints(FakeBench({"qe": 1.8}), _tables()).recovery(SLEW, SLEW, 0.1)
    assert not constraints.Constraints(FakeBench({"d": 0.2e-9, "qe": 1.5}), _tables()).recovery(SLEW, SLEW, 0.1)


@pytest.mark.parametrize("peak, passes", [(0.18 - 1e-4, True), (0.18 + 1e-4, False)])
def test_removal_glitch_just_inside_and_outside(peak, passes):
    c = constraints.Constraints(FakeBench({"qm": peak, "qe": 0.0}), _tables())
    assert c.removal(SLEW, SLEW, 0.1) is passes


@pytest.mark.parametrize("a_ns, b_ns, passes", [(0.2, 0.25, True), (0.2 * 1.2, 0.25, False), (0.2, 0.25 * 1.2, False)])
def test_clock_pulse_needs_both_starts_in_either_order(a_ns, b_ns, passes):
    high = constraints.Constraints(FakeBench({"da": a_ns * 1e-9, "db": b_ns * 1e-9, "qa": 1.8, "qb": 0.0}), _tables())
    assert high.clock_high(SLEW, 0.2) is passes
    # a low pulse: the second rise takes q1 (a) down and q0 (b) up
    low = constraints.Constraints(FakeBench({"da": b_ns * 1e-9, "db": a_ns * 1e-9, "qa": 0.0, "qb": 1.8}), _tables())
    assert low.clock_low(SLEW, 0.2) is passes


@pytest.mark.parametrize("qc, qd, passes", [(0.0, 0.0, True), (0.0, 1.8, False), (1.8, 0.0, False)])
def test_clear_pulse_must_hold_with_the_clock_low_and_high(qc, qd, passes):
    c = constraints.Constraints(FakeBench({"qc": qc, "qd": qd}), _tables())
    assert c.clear_low(SLEW, 0.2) is passes


def test_pulse_of_no_width_fails_without_a_run():
    bench = FakeBench({})
    c = constraints.Constraints(bench, _tables())
    assert not c.clock_high(SLEW, 0.0) and not c.clock_low(SLEW, -0.1) and not c.clear_low(SLEW, 0.0)
    assert bench.runs == []


def test_a_start_state_that_does_not_hold_fails():
    states = SETTINGS.cells[FLOP].states
    values = {}
    for k in stimulus.INSTANCES:
        values |= {f"i{k}p": -1e-9, f"i{k}b": -1e-12}
        values |= {f"n{k}_{net}": level * 1.8 for net, level in states[stimulus.INSTANCES[k]].items()}
    got = flop.leakage(FakeBench(values), states)
    assert got[(0, 1, 0)] == pytest.approx(1.8 * 1.001e-9 * 1e9)
    assert sorted(got) == sorted(flop.LEAKAGE.values())
    assert list(flop.leakage(FakeBench(values, "r"), states)) == [flop.LEAKAGE["r"]]
    values["nb_sa"] = 0.9
    with pytest.raises(CharError, match="start state q1 does not hold: net sa"):
        flop.leakage(FakeBench(values), states)
    del values["nb_sa"]
    with pytest.raises(CharError, match="net sa ends at nothing"):
        flop.leakage(FakeBench(values), states)


def test_free_delays_of_each_part_and_a_missing_one():
    values = {"clk_q_rise": 0.2e-9, "clk_q_fall": 0.25e-9, "clear_q_fall": 0.15e-9}
    for part, names in (("recovery", ["clk_q_rise"]), ("clock_pulses", ["clk_q_rise", "clk_q_fall"]),
                        ("clear_pulse", ["clear_q_fall"])):
        bench = FakeBench(values, flop.PARTS[part])
        got = constraints.free_delays(bench, part)
        assert sorted(got) == sorted(names) and len(bench.runs) == 3
        assert got[names[0]][SLEW] == pytest.approx(values[names[0]] * 1e9)
    with pytest.raises(CharError, match="free clear_q_fall at slew 0.01 ns did not resolve"):
        constraints.free_delays(FakeBench({}, "cd"), "clear_pulse")


def test_a_run_on_an_instance_outside_the_session_is_refused():
    with pytest.raises(CharError, match="no instance"):
        stimulus.Bench.run(FakeBench({}, "r"), {"vck_a": [(0, 0)]}, {}, 1.0, 0.002, [])


def test_assemble_needs_every_part():
    with pytest.raises(CharError, match="did not run"):
        flop.assemble(FLOP, TT, SETTINGS, {"tables": {}})


def test_deck_holds_five_instances_with_their_start_states():
    text = flop.deck(FLOP, ROOT / "cells" / FLOP / f"{FLOP}.cdl",
                    ["CLK", "Q", "RESET_B", "VGND", "VNB", "VPB", "VPWR"], ("CLK", "RESET_B", "Q"),
                    SETTINGS.cells[FLOP].states, TT)
    assert text.count(f" {FLOP}\n") == 5 and text.count(".ic ") == 5
    one = flop.deck(FLOP, ROOT / "cells" / FLOP / f"{FLOP}.cdl", ["CLK", "Q", "RESET_B", "VGND", "VNB", "VPB", "VPWR"],
                   ("CLK", "RESET_B", "Q"), SETTINGS.cells[FLOP].states, TT, "r")
    assert one.count(f" {FLOP}\n") == 1 and "xr " in one and "xa " not in one
    assert "v(xr.mf)=1.8" in text and "v(xa.mf)=0" in text and "v(q_b)=1.8" in text
    assert ".control" not in text
    with pytest.raises(CharError, match="no role"):
        flop.deck(FLOP, ROOT / "x.sp", ["CLK", "Q", "D"], ("CLK", "RESET_B", "Q"), SETTINGS.cells[FLOP].states, TT)


# the flop in this run's Liberty

@pytest.fixture(scope="module")
def flops():
    return {c.name: liberty.read(BUILD / c.liberty).get_groups("cell", FLOP)[0] for c in CORNERS}


def _pin(cell, name):
    pin, = [p for p in cell.get_groups("pin") if p.args[0] == name]
    return pin


def _timing(pin, kind):
    found = [t for t in pin.get_groups("timing") if str(t["timing_type"]).strip('"') == kind]
    assert len(found) == 1, kind
    return found[0]


def test_flop_liberty_groups(flops):
    for cell in flops.values():
        ff, = cell.get_groups("ff")
        assert [str(a).strip('"') for a in ff.args] == ["IQ", "IQN"]
        assert str(ff["clear"]).strip('"') == "!RESET_B" and str(ff["next_state"]).strip('"') == "IQN"
        q = _pin(cell, "Q")
        assert str(q["function"]).strip('"') == "IQ"
        edge = _timing(q, "rising_edge")
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            values = edge.get_groups(kind)[0].get_array("values")
            assert values.shape == (7, 7) and (np.diff(values, axis=1) > 0).all(), kind
        assert _timing(q, "clear").get_groups("cell_fall")[0].get_array("values").shape == (7, 7)
        reset = _pin(cell, "RESET_B")
        for kind in ("recovery_rising", "removal_rising"):
            assert _timing(reset, kind).get_groups("rise_constraint")[0].get_array("values").shape == (3, 3)
        window = (_timing(reset, "recovery_rising").get_groups("rise_constraint")[0].get_array("values")
                  + _timing(reset, "removal_rising").get_groups("rise_constraint")[0].get_array("values"))
        assert (window > 0).all(), "recovery plus removal is the window around the edge"
        widths = _timing(_pin(cell, "CLK"), "min_pulse_width")
        for kind in ("rise_constraint", "fall_constraint"):
            assert (widths.get_groups(kind)[0].get_array("values") > 0).all()
        assert float(q["max_capacitance"]) < float(q["max_transition"]) * 1000, "pF under the rating"


def test_flop_rise_and_fall_agree_at_the_typical_corner(flops):
    """The output stage is sized so that clock-to-Q rise and fall agree within 5% at the
    typical corner's middle point and at the bench's light load."""
    typical = next(c.name for c in CORNERS if c.process == "tt")
    edge = _timing(_pin(flops[typical], "Q"), "rising_edge")
    rise, fall = (edge.get_groups(k)[0].get_array("values") for k in ("cell_rise", "cell_fall"))
    for i, j in ((3, 3), (3, 1)):
        assert abs(rise[i, j] - fall[i, j]) <= 0.05 * max(rise[i, j], fall[i, j]), (i, j, rise[i, j], fall[i, j])


def test_flop_max_capacitance_second_simulation(flops, tmp_path):
    """At the typical corner: a transient of its own at Q's stated max_capacitance and the
    largest clock transition; Q's slower transition is its 0.3 ns rating within 5%."""
    corner = next(c for c in CORNERS if c.process == "tt")
    q = _pin(flops[corner.name], "Q")
    cmax, rating = float(q["max_capacitance"]), float(q["max_transition"])
    assert rating == SETTINGS.cells[FLOP].max_transition_ns
    ramp = SETTINGS.slews_ns[-1] / 0.6
    v = corner.vdd
    slower = slower_transition_ns(
        tmp_path, corner, FLOP,
        [f"vck ck 0 pwl(0 0 1n 0 {1 + ramp}n {v} 8n {v} {8 + ramp}n 0 15n 0 {15 + ramp}n {v})",
         f"vrb rb 0 pwl(0 0 0.5n 0 0.6n {v})", f"c1 q 0 {cmax}p"],
        f"x1 ck q rb 0 0 vdd vdd {FLOP}", "q", 24, 0.005)
    assert slower == pytest.approx(rating, rel=0.05), cmax
