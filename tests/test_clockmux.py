from __future__ import annotations

import re

import pytest

from pulsetread.char import clockmux, settings
from pulsetread.char.__main__ import log_lines
from pulsetread.char import budget
from pulsetread.char.settings import CharError
from pulsetread.ngspice import Corner
from pulsetread.rules import ROOT
import char_toml

SETTINGS = settings.load()
MUX = "pt_ck12__clkmux2_1"
TT = Corner("tt", "tt", 1.8, 27.0)
AXIS = SETTINGS.constraint_slews_ns
PORTS = ["CLK0", "CLK1", "GCLK", "RESET_B", "SEL", "VGND", "VNB", "VPB", "VPWR"]


class FakeBench(clockmux.MuxBench):
    """A bench whose transients answer with fixed values."""

    def __init__(self, values, instances="abcde"):
        super().__init__(MUX, TT, SETTINGS, session=None, instances=instances, max_step_ns=0.02)
        self.values = values
        self.runs = []

    def run(self, k, sources, end, measures, levels=None, load_ff=None):
        self.runs.append((k, sources, levels or {}, measures))
        return dict(self.values)


class Circuits:
    """A session stand-in that keeps the commands and circuit of each transient."""

    def __init__(self, values=None):
        self.values = values or {}
        self.trans = []
        self.out_path = "nokit.out"

    def tran(self, commands, measures, circuit=None):
        self.trans.append((circuit, commands, measures))
        return dict(self.values)


# settings

def test_mux_settings():
    setup = SETTINGS.cells[MUX]
    assert setup.mux["clocks"] == ["CLK0", "CLK1"] and setup.mux["enables"] == ["en0", "en1"]
    assert sorted(setup.states) == sorted(settings.MUX_STATES) == sorted(clockmux.INSTANCES.values())
    assert setup.max_transition_ns == 0.3 and setup.load_max_ff == 100
    assert setup.pins["idle1"] == {"CLK0": 1, "CLK1": 1, "SEL": 1, "RESET_B": 1}


@pytest.mark.parametrize("old, new, message", [
    ('enables = ["en0", "en1"]}', 'enables = ["en0"]}', "two nets"),
    ('reset = "RESET_B", ', "", "must give"),
    ('select = "SEL"', 'select = "CLK0"', "four pins"),
    ("[cell.pt_ck12__clkmux2_1.states.idle1]", "[cell.pt_ck12__clkmux2_1.states.idle2]", "states must give"),
    ("pins = {CLK0 = 1, CLK1 = 1, SEL = 1, RESET_B = 1}", "pins = {CLK0 = 1, CLK1 = 1, SEL = 1}", "want the levels"),
    ("pins = {CLK0 = 1, CLK1 = 1, SEL = 1, RESET_B = 1}", "pins = {CLK0 = 1, CLK1 = 1, SEL = 2, RESET_B = 1}",
     "0 or 1"),
    ("sa1 = 1, en1 = 0, sf1 = 1}\n\n[cell.pt_ck12__tiehi_1]", "sa1 = 1, sf1 = 1}\n\n[cell.pt_ck12__tiehi_1]",
     "both enables"),
    ("load_max_ff = 100\nmax_transition_ns = 0.3\n\n[cell.pt_ck12__clkmux2_1",
     'ff = {clocked_on = "CLK0", next_state = "IQN", clear = "!RESET_B"}\nload_max_ff = 100\n\n'
     "[cell.pt_ck12__clkmux2_1", "either ff or mux"),
])
def test_mux_settings_refused(tmp_path, old, new, message):
    with pytest.raises(CharError, match=message):
        settings.load(char_toml.edited(tmp_path, old, new))


# sessions and instances

def test_at_most_four_parts_and_each_trial_on_its_own_instances():
    assert len(clockmux.PARTS) <= 4 and sorted(clockmux.STEP_NS) == sorted(clockmux.PARTS)
    assert all(0 < step <= 0.02 for step in clockmux.STEP_NS.values())
    assert all(len(instances) <= 3 for instances in clockmux.PARTS.values())
    assert clockmux.MODEL_LOADS == 11
    for part, trials in clockmux.TRIALS.items():
        for states in trials.values():
            assert all(trial.instance in clockmux.PARTS[part] for trial in states.values())
    for part, owned in clockmux.LEAKAGE.items():
        assert all(k in clockmux.PARTS[part] for k, _ in owned)
    assert len({(k, levels) for owned in clockmux.LEAKAGE.values() for k, levels in owned}) >= 3


def test_each_instance_is_a_circuit_with_its_own_title_and_start_state():
    setup = SETTINGS.cells[MUX]
    texts = {k: clockmux.deck(MUX, ROOT / "x.spice", PORTS, setup, TT, k) for k in "ace"}
    assert len({text.splitlines()[0] for text in texts.values()}) == 3
    assert texts["e"].startswith(f"* pt_ck12 characterisation: {MUX} at tt, instance e (idle1)\n")
    for k, text in texts.items():
        assert text.count(f" {MUX}\n") == 1 and text.count(".ic ") == 1 and ".control" not in text
        assert set(re.findall(r"_([a-e])\b", text)) == {k} and set(re.findall(r"\bx([a-e])\b", text)) == {k}
    assert "xa ck0_a ck1_a g_a rb_a sel_a 0 0 vb_a vp_a pt_ck12__clkmux2_1" in texts["a"]
    assert "v(xa.en0)=1.8" in texts["a"] and "v(xe.mf1)=1.8" in texts["e"] and "v(xc.mf1)=0" in texts["c"]
    assert "vck0_e ck0_e 0 pwl(0 1.8 1n 1.8)" in texts["e"] and "vrb_c rb_c 0 pwl(0 0 1n 0)" in texts["c"]
    with pytest.raises(CharError, match="no role"):
        clockmux.deck(MUX, ROOT / "x.spice", PORTS + ["D"], setup, TT, "a")
    with pytest.raises(CharError, match=r"pins \['SEL'\] of rules/char.toml are not ports"):
        clockmux.deck(MUX, ROOT / "x.spice", [p for p in PORTS if p != "SEL"], setup, TT, "a")


@pytest.mark.parametrize("part", list(clockmux.PARTS))
def test_each_part_loads_one_circuit_per_instance(monkeypatch, tmp_path, part):
    opened = []

    class Opened(Exception):
        pass

    def session(decks, workdir, name):
        opened.append(decks)
        raise Opened

    (tmp_path / f"{MUX}.spice").write_text((ROOT / "cells" / MUX / f"{MUX}.cdl").read_text())
    monkeypatch.setattr(clockmux, "Session", session)
    with pytest.raises(Opened):
        clockmux.run_part(MUX, TT, SETTINGS, tmp_path / "run", part, tmp_path)
    (decks,) = opened
    assert "".join(decks) == clockmux.PARTS[part]
    assert all(f", instance {k} ({clockmux.INSTANCES[k]})\n" in text for k, text in decks.items())


def test_a_run_on_an_instance_outside_the_session_is_refused():
    bench = FakeBench({}, "ab")
    with pytest.raises(CharError, match="no instance 'c'"):
        clockmux.MuxBench.run(bench, "c", {"CLK0": [(0, 0)]}, 1.0, [])
    with pytest.raises(CharError, match=r"no input pin \['D'\]"):
        clockmux.MuxBench.run(bench, "a", {}, 1.0, [], {"D": 1})


def test_a_run_alters_and_solves_only_its_own_circuit():
    session = Circuits()
    bench = clockmux.MuxBench(MUX, TT, SETTINGS, session, "ace", 0.01)
    bench.run("e", {"CLK0": [(0, 0), (0.1, 1.8)]}, 2.0, ["d find v(g_e) at=1n"], {"CLK1": 0}, 20.0)
    circuit, commands, measures = session.trans[0]
    assert circuit == "e" and measures == ["meas tran d find v(g_e) at=1n"]
    alters = [c for c in commands if c.startswith("alter")]
    assert len(alters) == 5 and all("_e" in c and "_a" not in c and "_c" not in c for c in alters)
    assert "alter @vck0_e[pwl] = [ 0n 0 0.1n 1.8 ]" in commands and "alter cl_e = 20f" in commands
    assert "alter @vck1_e[pwl] = [ 0n 0 1n 0 ]" in commands and "alter @vsel_e[pwl] = [ 0n 1.8 1n 1.8 ]" in commands
    assert commands[-1] == "tran 0.01n 2n 0 0.01n"


def test_each_trial_and_pulse_runs_on_its_own_instance():
    session = Circuits({"d": 0.2e-9, "e": 1.8, "ec": 1.8, "es": 1.8, "gs": 0.0, "g1": 1e-9, "g2": 1.2e-9})
    tests = clockmux.MuxConstraints(clockmux.MuxBench(MUX, TT, SETTINGS, session, "abcde", 0.01))
    for part, trials in clockmux.TRIALS.items():
        for states in trials.values():
            for trial in states.values():
                tests.free[trial, AXIS[0]] = 0.2
                session.trans.clear()
                tests.setup(trial, AXIS[0], AXIS[0], 0.3)
                tests.hold(trial, AXIS[0], AXIS[0], 0.3)
                assert {circuit for circuit, _, _ in session.trans} == {trial.instance}
    for clock, selected in ((0, "a"), (1, "b")):
        session.trans.clear()
        assert tests.width(clock, "high", AXIS[0], 0.3)
        assert [circuit for circuit, _, _ in session.trans] == ["c", "c", selected]


# start states and leakage

def _quiet_values(instances="abcde"):
    values = {}
    setup = SETTINGS.cells[MUX]
    for k in instances:
        state = clockmux.INSTANCES[k]
        values |= {f"i{k}p": -1e-9, f"i{k}b": -1e-12, f"g{k}": 0.0}
        values |= {f"n{k}_{net}": level * 1.8 for net, level in setup.states[state].items()}
    return values


def test_leakage_states_and_their_when():
    bench = FakeBench(_quiet_values())
    assert clockmux.leakage(bench, "a") == pytest.approx(1.8 * 1.001e-9)
    assert clockmux.leakage(bench, "c", {"SEL": 1}) == pytest.approx(1.8 * 1.001e-9)
    assert [(k, levels) for k, _, levels, _ in bench.runs] == [("a", {}), ("c", {"SEL": 1})]
    assert clockmux.when(bench, "c", {}) == ("!CLK0&!CLK1&!SEL&!RESET_B&!GCLK", 0)
    assert clockmux.when(bench, "c", {"SEL": 1})[0] == "!CLK0&!CLK1&SEL&!RESET_B&!GCLK"
    assert clockmux.when(bench, "d", {}) == ("CLK0&CLK1&!SEL&RESET_B&!GCLK", 0)
    assert clockmux.when(bench, "a", {"CLK0": 1}) == ("CLK0&!CLK1&!SEL&RESET_B&GCLK", 1)


def test_a_start_state_that_does_not_hold_fails():
    values = _quiet_values()
    values["nd_mf0"] = 0.9
    with pytest.raises(CharError, match="start state idle0 does not hold: net mf0 ends at 0.9 V"):
        clockmux.leakage(FakeBench(values), "d")
    del values["nd_mf0"]
    with pytest.raises(CharError, match="net mf0 ends at nothing"):
        clockmux.leakage(FakeBench(values), "d")
    values = _quiet_values()
    values["ga"] = 1.8
    with pytest.raises(CharError, match="start state sel0 does not hold: net GCLK ends at 1.8 V, not 0 V"):
        clockmux.leakage(FakeBench(values), "a")


def test_leakage_missing_or_negative_fails():
    values = _quiet_values("c")
    del values["icb"]
    with pytest.raises(CharError, match="leakage of state clear did not resolve"):
        clockmux.leakage(FakeBench(values, "c"), "c")
    values = _quiet_values("c") | {"icp": 1e-9}
    with pytest.raises(CharError, match="comes out negative"):
        clockmux.leakage(FakeBench(values, "c"), "c")


# arcs

def _arc_values(**override):
    values = {}
    for k in "ab":
        values |= {f"dr_{k}": 150e-12, f"sr_{k}": 50e-12, f"df_{k}": 148e-12, f"sf_{k}": 49e-12,
                   f"v1_{k}": 1.8, f"v2_{k}": 0.0, f"q1_{k}": -1e-14, f"q2_{k}": 1e-14}
        for src in ("vpwr", "vpb"):
            values |= {f"{src}1_{k}": -1e-14, f"{src}2_{k}": -1e-14}
    return values | override


def test_arc_point_figures_and_sources():
    bench = FakeBench(_arc_values(), "ab")
    a = clockmux.arc_point(bench, "a", AXIS[1], 11.18, "main", 0.0, charges=True)
    b = clockmux.arc_point(bench, "b", AXIS[1], 11.18, "both", 0.0)
    assert a["cell_rise"] == pytest.approx(0.15) and b["fall_transition"] == pytest.approx(0.049)
    assert a["fall_power"] == pytest.approx(1.8 * 2e-14 * 1e12)
    assert a["rise_power"] == pytest.approx((1.8 * 2e-14 - 11.18e-15 * 1.8 * 1.8) * 1e12)
    assert a["charge_rise"] == pytest.approx(1e-14) and "charge_rise" not in b
    (ka, sources_a, levels_a, _), (kb, sources_b, levels_b, _) = bench.runs
    assert (ka, sorted(sources_a), kb, sorted(sources_b)) == ("a", ["CLK0"], "b", ["CLK1"])
    # b in the side state with CLK0 high and SEL at the other level
    assert levels_a == {"CLK1": 0, "SEL": 0} and levels_b == {"CLK0": 1, "SEL": 0}


@pytest.mark.parametrize("key, message", [("df_b", "cell_fall, CLK1 at slew"), ("v2_a", "GCLK after the clock's fall"),
                                          ("vpb1_a", "supply charge")])
def test_arc_point_with_a_missing_measurement_fails(key, message):
    values = _arc_values()
    del values[key]
    with pytest.raises(CharError, match=message + ".* did not resolve"):
        clockmux.arc_point(FakeBench(values, "ab"), key[-1], AXIS[1], 11.18, "main", 0.0)


def test_arc_point_with_gclk_off_its_rail_fails():
    values = _arc_values(v1_b=1.8 * 0.97)
    clockmux.arc_point(FakeBench(values, "ab"), "a", AXIS[1], 11.18, "main", 0.0)
    with pytest.raises(CharError, match="GCLK after the clock's rise ends at 1.746 V"):
        clockmux.arc_point(FakeBench(values, "ab"), "b", AXIS[1], 11.18, "main", 0.0)


def _variants(main, slow):
    return {"main": main, "other_high": main, "select_flipped": slow, "both": main}


@pytest.mark.parametrize("rise, fall", [(0.1519, 0.150), (0.150, 0.1519)])
def test_side_states_under_two_ps_keep_the_main_one(rise, fall):
    assert clockmux.choose_variant(_variants((0.150, 0.150), (rise, fall))) == "main"


@pytest.mark.parametrize("rise, fall", [(0.1521, 0.150), (0.150, 0.1521), (0.148, 0.1522)])
def test_side_states_two_ps_apart_take_the_slowest(rise, fall):
    assert clockmux.choose_variant(_variants((0.150, 0.150), (rise, fall))) == "select_flipped"
    faster = _variants((rise, fall), (0.150, 0.150))
    assert clockmux.choose_variant(faster) in ("main", "other_high", "both")


class SideBench(FakeBench):
    """Arc transients whose delay grows with the load, 5 ps more where SEL is flipped."""

    def run(self, k, sources, end, measures, levels=None, load_ff=None):
        self.runs.append((k, sources, levels or {}, load_ff))
        flipped = (levels or {})["SEL"] != self.quiet(k)["SEL"]
        delay = 0.15 + 0.001 * load_ff + 0.005 * flipped
        return _arc_values(**{f"dr_{k}": delay, f"df_{k}": delay})


def test_arcs_take_the_chosen_side_state_as_their_middle_point_without_running_it_again():
    bench = SideBench(_arc_values(), "ab")
    loads = (1.0, 2.0, 3.0, 7.0, 10.0, 20.0, 50.0)
    out, record, charges = clockmux.arcs(bench, loads, {"a": 0.0, "b": 0.0})
    n, mid = len(SETTINGS.slews_ns), len(SETTINGS.slews_ns) // 2
    # four side states and the 48 other table points, a clock
    assert len(bench.runs) == 2 * (len(clockmux.VARIANTS) + n * len(loads) - 1)
    for clock, k in (("CLK0", "a"), ("CLK1", "b")):
        assert record[clock]["chosen"] == "select_flipped"
        assert out[clock]["cell_rise"][mid][mid] == pytest.approx((0.15 + 0.007 + 0.005) * 1e9)
        assert out[clock]["cell_rise"][0][0] == pytest.approx((0.15 + 0.001 + 0.005) * 1e9)
        assert (clock, "rise") in charges and (clock, "fall") in charges
        middle_runs = [r for r in bench.runs if r[0] == k and r[3] == loads[mid]
                       and r[1][clock][2][0] - r[1][clock][1][0] == pytest.approx(bench.ramp(SETTINGS.slews_ns[mid]))]
        assert len(middle_runs) == len(clockmux.VARIANTS)


def test_input_edges_that_move_gclk_fail():
    values = {f"gm_{k}": 0.0 for k in "ab"} | {"gm_b": 0.5}
    for n in range(6):
        for k in "ab":
            values |= {f"vpwr{n}_{k}": -1e-14, f"vpb{n}_{k}": 0.0, f"q{n}_{k}": 1e-15}
    with pytest.raises(CharError, match="GCLK of state sel1 rises to 0.5 V"):
        clockmux.inputs(FakeBench(values, "ab"), {"a": 0.0, "b": 0.0})
    values["gm_b"] = 0.0
    energies, charges = clockmux.inputs(FakeBench(values, "ab"), {"a": 0.0, "b": 0.0})
    assert sorted(energies) == sorted((p, e) for p in ("CLK0", "CLK1", "SEL", "RESET_B") for e in ("rise", "fall"))
    assert all(len(v) == len(SETTINGS.slews_ns) for v in energies.values())
    assert charges["SEL", "rise"] == pytest.approx(-1e-15) and charges["SEL", "fall"] == pytest.approx(1e-15)
    del values["vpb3_a"]
    with pytest.raises(CharError, match="supply charge, input edges at slew 0.01 ns did not resolve"):
        clockmux.inputs(FakeBench(values, "ab"), {"a": 0.0, "b": 0.0})


# constraint pass tests on stand-in runs

SEL_RISE_0 = clockmux.TRIALS["select0"]["SEL", 0, "rise"]["other_low"]      # en0 falls when SEL rises in time
SEL_FALL_0 = clockmux.TRIALS["select0"]["SEL", 0, "fall"]["other_high"]     # en0 rises


def _constraints(values, free_ns=0.2):
    tests = clockmux.MuxConstraints(FakeBench(values))
    for trial in (SEL_RISE_0, SEL_FALL_0):
        for slew in AXIS:
            tests.free[trial, slew] = free_ns
    return tests


@pytest.mark.parametrize("trial, end", [(SEL_RISE_0, 0.0), (SEL_FALL_0, 1.8)])
@pytest.mark.parametrize("delay_ns, passes", [(0.2 * 1.1 - 1e-4, True), (0.2 * 1.1 + 1e-4, False)])
def test_setup_pushout_just_inside_and_outside(trial, end, delay_ns, passes):
    tests = _constraints({"d": delay_ns * 1e-9, "e": end})
    assert tests.setup(trial, AXIS[1], AXIS[1], 0.3) is passes


@pytest.mark.parametrize("trial, wrong_end", [(SEL_RISE_0, 1.8), (SEL_FALL_0, 0.0)])
def test_setup_without_the_new_value_fails(trial, wrong_end):
    assert not _constraints({"d": 0.2e-9, "e": wrong_end}).setup(trial, AXIS[1], AXIS[1], 0.3)
    assert not _constraints({"e": 1.8 - wrong_end}).setup(trial, AXIS[1], AXIS[1], 0.3)
    assert not _constraints({"d": -0.1e-9, "e": 1.8 - wrong_end}).setup(trial, AXIS[1], AXIS[1], 0.3)


@pytest.mark.parametrize("trial, old_v", [(SEL_RISE_0, 1.8), (SEL_FALL_0, 0.0)])
@pytest.mark.parametrize("margin, passes", [(-1e-4, True), (1e-4, False)])
def test_hold_glitch_just_inside_and_outside(trial, old_v, margin, passes):
    swing = 0.18 + margin
    x = old_v - swing if old_v else swing
    tests = _constraints({"x": x, "e": old_v})
    assert tests.hold(trial, AXIS[1], AXIS[1], 0.0) is passes
    assert not _constraints({"e": old_v}).hold(trial, AXIS[1], AXIS[1], 0.0)


def test_free_delay_missing_fails_and_is_measured_once():
    tests = clockmux.MuxConstraints(FakeBench({"e": 1.8}))
    with pytest.raises(CharError, match="free delay of SEL against CLK0 .state idle1. at clock slew 0.01 ns"):
        tests.free_delay(SEL_FALL_0, AXIS[0])
    bench = FakeBench({"d": 0.2e-9, "e": 1.8})
    tests = clockmux.MuxConstraints(bench)
    assert tests.free_delay(SEL_FALL_0, AXIS[0]) == pytest.approx(0.2)
    assert tests.free_delay(SEL_FALL_0, AXIS[0]) == pytest.approx(0.2) and len(bench.runs) == 1


def test_setup_stimulus_moves_the_pin_before_the_clocks_fall():
    bench = FakeBench({"d": 0.2e-9, "e": 1.8})
    tests = _constraints({})
    tests.bench = bench
    tests.setup(SEL_FALL_0, AXIS[0], AXIS[0], 0.3)
    k, sources, levels, measures = bench.runs[0]
    clock, sel = sources["CLK0"], sources["SEL"]
    ramp = bench.ramp(AXIS[0])
    assert clock[0] == (0, 0) and clock[-1][1] == 0 and sel[0][1] == 1.8 and sel[-1][1] == 0
    fall_mid, sel_mid = clock[-1][0] - ramp / 2, sel[-1][0] - ramp / 2
    assert fall_mid - sel_mid == pytest.approx(0.3)
    assert k == "e" and levels == {"CLK1": 1}
    assert any("targ v(xe.en0)" in m and "rise=1" in m for m in measures)


def _pulse_values(**override):
    return {"d": 0.2e-9, "ec": 1.8, "es": 1.8, "gs": 0.0, "g1": 1e-9, "g2": 1.2e-9} | override


def _pulse_tests(values):
    tests = clockmux.MuxConstraints(FakeBench(values))
    for c in (0, 1):
        for slew in AXIS:
            tests.free["pulse", c, slew] = 0.2
    return tests


@pytest.mark.parametrize("values, passes", [
    (_pulse_values(), True), (_pulse_values(d=0.2 * 1.1e-9 + 1e-13), False), (_pulse_values(ec=0.9), False),
    (_pulse_values(gs=1.8), False), (_pulse_values(g2=0.9e-9), False)])
def test_high_pulse_needs_the_store_and_both_gclk_crossings(values, passes):
    assert _pulse_tests(values).width(0, "high", AXIS[1], 0.2) is passes
    missing = dict(values)
    del missing["g2"]
    assert not _pulse_tests(missing).width(1, "high", AXIS[1], 0.2)


def test_low_pulse_ends_high_and_no_width_fails_without_a_run():
    assert _pulse_tests(_pulse_values(gs=1.8)).width(1, "low", AXIS[1], 0.2)
    assert not _pulse_tests(_pulse_values()).width(1, "low", AXIS[1], 0.2)
    tests = _pulse_tests({})
    assert not tests.width(0, "high", AXIS[0], 0.0) and tests.bench.runs == []


# side states: the table is taken in the state whose middle is larger

@pytest.mark.parametrize("order", [("other_low", "other_high"), ("other_high", "other_low")])
def test_setup_takes_the_larger_side_state_in_either_order(order):
    edges = {"other_low": 0.30, "other_high": 0.50}
    calls = {state: 0 for state in order}

    def test_for(state):
        def passes(clock_slew, pin_slew, x):
            calls[state] += 1
            return x >= edges[state] + 0.1 * clock_slew
        return passes

    bench = FakeBench({})
    table, record = clockmux.side_table(bench, "SEL setup fall", {s: test_for(s) for s in order}, AXIS, 0.2)
    assert record["chosen"] == "other_high"
    assert record["other_low"] == pytest.approx(0.30 + 0.1 * AXIS[1], abs=0.001)
    assert record["other_high"] == pytest.approx(0.50 + 0.1 * AXIS[1], abs=0.001)
    for i, clock_slew in enumerate(AXIS):
        for k in range(3):
            assert 0.50 + 0.1 * clock_slew <= table[i][k] <= 0.50 + 0.1 * clock_slew + 0.001
    assert calls["other_low"] < calls["other_high"]


def test_equal_side_states_take_the_first_listed():
    table, record = clockmux.side_table(FakeBench({}), "t", {"one": lambda c, p, x: x >= 0.1,
                                                               "two": lambda c, p, x: x >= 0.1}, AXIS, 0.0)
    assert record["chosen"] == "one"


def test_a_table_without_an_edge_fails():
    with pytest.raises(CharError, match=r"SEL hold rise \(only\) at clock slew 0.122475 ns.*no edge found"):
        clockmux.side_table(FakeBench({}), "SEL hold rise", {"only": lambda c, p, x: False}, AXIS, 0.0)


# assembling the four parts

def _parts(slow_clock1=False):
    n = len(SETTINGS.slews_ns)
    loads = SETTINGS.loads_ff(MUX)

    def arc(scale):
        table = {name: [[0.01 * (j + 1) for j in range(n)] for _ in range(n)] for name in clockmux.ARC_TABLES}
        table["rise_transition"][-1] = [0.25 * scale * load / loads[3] for load in loads]
        table["fall_transition"][-1] = [0.2 * load / loads[3] for load in loads]
        return table

    pins = ("CLK0", "CLK1", "SEL", "RESET_B")
    tables = {"arcs": {"CLK0": arc(1.0), "CLK1": arc(1.2 if slow_clock1 else 0.8)},
              "energies": {(p, e): [0.01] * n for p in pins for e in ("rise", "fall")},
              "charges": {(p, e): 3e-15 for p in pins for e in ("rise", "fall")},
              "side_states": {"CLK0": {"chosen": "main"}}, "leakage": {}}
    square = [[0.1] * 3 for _ in range(3)]
    common = {"transients": 100, "time_points": 20000, "seconds": 60.0}
    parts = {"tables": tables | common | {"model_loads": 2}}
    for part, trials in clockmux.TRIALS.items():
        found = {(pin, ("CLK0", "CLK1")[clock], kind, edge): square for (pin, clock, edge) in trials
                 for kind in ("setup", "hold")}
        parts[part] = ({"constraints": found, "side_states": {}, "leakage": {f"{part}_state": 50.0}} | common
                       | {"model_loads": len(clockmux.PARTS[part])})
    parts["reset"]["pulses"] = {(c, kind): [0.2] * 3 for c in ("CLK0", "CLK1") for kind in ("high", "low")}
    return parts


@pytest.mark.parametrize("slow_clock1", [False, True])
def test_assemble_takes_the_smaller_max_capacitance_of_both_clocks(slow_clock1):
    result = clockmux.assemble(MUX, TT, SETTINGS, _parts(slow_clock1))
    loads = SETTINGS.loads_ff(MUX)
    slower = 0.25 * (1.2 if slow_clock1 else 1.0)
    assert result.max_capacitance_pf * 1000 == pytest.approx(loads[3] * 0.3 / slower, rel=1e-6)
    assert result.max_transition_ns == 0.3
    assert len(result.constraints) == 12 and result.caps_pf["SEL"] == pytest.approx((3e-15 / 1.8 * 1e12,) * 2)
    assert (result.transients, result.time_points, result.model_loads) == (400, 80000, 11)
    assert sorted(result.leakage_nw) == ["reset_state", "select0_state", "select1_state"]


def test_assemble_refuses_missing_parts_and_figures():
    with pytest.raises(CharError, match="did not run"):
        clockmux.assemble(MUX, TT, SETTINGS, {"tables": {}})
    parts = _parts()
    del parts["select1"]["constraints"]["SEL", "CLK1", "hold", "fall"]
    with pytest.raises(CharError, match="constraint tables"):
        clockmux.assemble(MUX, TT, SETTINGS, parts)
    parts = _parts()
    parts["tables"]["charges"]["RESET_B", "fall"] = -1e-16
    with pytest.raises(CharError, match="RESET_B capacitance"):
        clockmux.assemble(MUX, TT, SETTINGS, parts)
    parts = _parts()
    del parts["tables"]["energies"]["SEL", "rise"]
    with pytest.raises(CharError, match="input energies"):
        clockmux.assemble(MUX, TT, SETTINGS, parts)


def test_log_of_a_mux_run_reads_back_with_its_time_points(tmp_path):
    result = clockmux.assemble(MUX, TT, SETTINGS, _parts())
    log = tmp_path / "characterise.log"
    log.write_text("\n".join(log_lines([TT], [MUX], {(MUX, "tt"): result})) + "\n")
    assert budget.totals(log) == {"tt": (11, 400, 80000)}
    assert budget.over(budget.totals(log), ["tt"]) == []


# the characteriser's command line runs the four parts as jobs of its pool

def test_command_line_runs_the_mux_parts_and_logs_them(monkeypatch, tmp_path):
    from liberty.types import Group

    from pulsetread.char import __main__ as command, liberty

    called = []

    def run_part(cell, corner, settings_, workdir, part, folder):
        called.append((corner.name, part, folder))
        return _parts()[part]

    plain = liberty.cell_group
    monkeypatch.setattr(clockmux, "run_part", run_part)
    monkeypatch.setattr(command, "area_um2", lambda cell, rules: 27.14 * 4.08)
    monkeypatch.setattr(liberty, "cell_group", lambda name, area, ports, result: Group("cell", [name])
                        if isinstance(result, clockmux.MuxResult) else plain(name, area, ports, result))
    assert command.main(["--out", str(tmp_path), "--netlists", str(tmp_path / "nets"), MUX]) == 0
    assert sorted(called) == sorted((c, p, tmp_path / "nets") for c in ("tt", "ss") for p in clockmux.PARTS)
    assert budget.totals(tmp_path / "characterise.log") == {"tt": (11, 400, 80000), "ss": (11, 400, 80000)}
