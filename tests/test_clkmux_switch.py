from __future__ import annotations

import math
import re
from dataclasses import replace

import numpy as np
import pytest

from benches import clkmux_switch as bench
from benches import common
from benches.clkmux_switch import CLOCKS, PINS, BenchError, Figures
from pulsetread import ngspice
from pulsetread.char import liberty, statetable
from pulsetread.char.settings import CharError
from pulsetread.rules import ROOT
from char_toml import edited
from tables import arc_delays_ns

CASES = ROOT / "tests" / "cases" / "clkmux_switch"
VDD = 1.8
EDGE_NS = 0.02
SCHEDULE = bench.schedule()
FAST_NS = 1000.0 / 161.8


# a model of the two flops over the schedule, for waveforms of known figures

def cut_feedback(inputs, nodes):
    clk0, clk1, sel, reset_b = inputs
    m0, en0, m1, en1 = nodes
    d0, d1 = int(not sel), int(sel)
    return (0 if not reset_b else d0 if clk0 else m0, en0 if clk0 else m0,
            0 if not reset_b else d1 if clk1 else m1, en1 if clk1 else m1)


def flop1_stuck(inputs, nodes):
    m0, en0, _, _ = statetable.step(inputs, nodes)
    return (m0, en0, 0, 0)


def no_reset(inputs, nodes):
    return statetable.step(inputs[:3] + (1,), nodes)


def model_edges(sched=SCHEDULE, model=statetable.step, rise_ns=0.2, fall_ns=0.2, start=(0, 0, 1, 1)):
    """GCLK's edges from the flops' model: each input edge settles the model, and a change of
    (CLK0 & EN0) | (CLK1 & EN1) reaches GCLK after rise_ns or fall_ns."""
    changes = sorted((t, pin, level) for pin in PINS for t, level in sched.edges[pin])
    levels = dict(sched.start)
    nodes = statetable.settle(tuple(levels[p] for p in statetable.INPUTS), start, model)
    gclk, edges = 0, []
    for t, pin, level in changes:
        levels[pin] = level
        nodes = statetable.settle(tuple(levels[p] for p in statetable.INPUTS), nodes, model)
        new = (levels["CLK0"] & nodes[1]) | (levels["CLK1"] & nodes[3])
        if new != gclk:
            edges.append((t + (rise_ns if new else fall_ns), new))
            gclk = new
    return edges


def wave(edges, stop=SCHEDULE.stop, start=0, vdd=VDD):
    times, volts = [0.0], [start * vdd]
    level = start
    for t, new in sorted(edges):
        times += [t - EDGE_NS / 2, t + EDGE_NS / 2]
        volts += [level * vdd, new * vdd]
        level = new
    times.append(stop)
    volts.append(level * vdd)
    return times, volts


def judge(edges, sched=SCHEDULE, start=0):
    times, volts = wave(edges, sched.stop, start)
    return bench.judge(times, volts, VDD, sched, "test")


# the schedule

def test_schedule_is_fixed():
    again = bench.schedule()
    assert again.edges == SCHEDULE.edges and again.stop == SCHEDULE.stop
    assert [(e.time, e.kind, e.side, e.due) for e in again.events] == \
           [(e.time, e.kind, e.side, e.due) for e in SCHEDULE.events]


def test_sel_toggles_both_ways_at_32_phases_of_clk1():
    fast = [t for t, level in SCHEDULE.edges["CLK1"] if level == 0 and t < SCHEDULE.parts[2].start]
    sweep = [e for e in SCHEDULE.events if e.kind == "select" and e.time < SCHEDULE.parts[2].start]
    assert len(sweep) == 64
    for side in (0, 1):
        phases = sorted(round(((e.time - fast[0]) % FAST_NS) / FAST_NS * 32, 6) % 32
                        for e in sweep if e.side == side)
        assert phases == pytest.approx(list(range(32)), abs=1e-5)


def test_resets_at_8_phases_one_just_before_a_slow_fall():
    part = SCHEDULE.parts[1]
    stops = [e for e in SCHEDULE.events if e.kind == "stop" and part.start <= e.time < SCHEDULE.parts[2].start]
    assert len(stops) == 9          # eight phases and the one before the race
    first = stops[0]
    slow_falls = [t for t, level in SCHEDULE.edges["CLK0"] if level == 0]
    assert min(abs(t - first.time - 0.1) for t in slow_falls) < 1e-9
    sel = [level for t, level in SCHEDULE.edges["SEL"] if t < first.time]
    assert sel[-1] == 0             # CLK0, the slower clock, is selected


def test_race_sequences():
    race = SCHEDULE.parts[2]
    assert race.periods == {"CLK0": 5.0, "CLK1": 10.0}
    selects = [e for e in SCHEDULE.events if e.kind == "select" and e.time >= race.start]
    assert [e.side for e in selects] == [1, 1, 0]
    clk0_falls = [t for t, level in SCHEDULE.edges["CLK0"] if level == 0 and t >= race.start]
    clk1_falls = [t for t, level in SCHEDULE.edges["CLK1"] if level == 0 and t >= race.start]
    for e in selects[:2]:
        fall = max(t for t in clk0_falls if t < e.time)
        assert e.time - fall == pytest.approx(0.1)
        assert min(abs(t - fall - 0.35) for t in clk1_falls) < 1e-9
    assert selects[2].time - selects[1].time == pytest.approx(10.4)


def test_power_up_holds_clk1_low_until_the_sweep():
    assert SCHEDULE.edges["CLK1"][0][0] > SCHEDULE.parts[1].start
    first = SCHEDULE.events[0]
    assert first.kind == "stop" and first.time < SCHEDULE.edges["CLK1"][0][0]
    start = bench.power_up()
    assert (start["en1"], start["mf1"], start["en0"]) == (1, 1, 0)


SEL1_NETS = "nets = {ma0 = 0, mb0 = 1, mf0 = 0, sa0 = 1, en0 = 0, sf0 = 1, ma1 = 1, mb1 = 0, mf1 = 1, sa1 = 0, en1 = 1, sf1 = 0}"


@pytest.mark.parametrize("old, new, match", [
    ("mf1 = 1, sa1 = 0, en1 = 1", "mf1 = 0, sa1 = 1, en1 = 0", "does not start with en1 and mf1 set"),
    ("en0 = 0, sf0 = 1, ma1 = 1", "en0 = 1, sf0 = 0, ma1 = 1", "en0 clear"),
])
def test_power_up_refuses_a_state_without_flop_1_set(tmp_path, old, new, match):
    with pytest.raises(CharError, match=match):
        bench.power_up(edited(tmp_path, SEL1_NETS, SEL1_NETS.replace(old, new)))


def test_power_up_refuses_a_missing_state(tmp_path):
    path = edited(tmp_path, "[cell.pt_ck12__clkmux2_1.states.sel1]", "[cell.pt_ck12__clkmux2_1.states.other]")
    with pytest.raises(CharError):
        bench.power_up(path)


def test_free_changes_keep_clear_of_clock_edges():
    clock_edges = [t for pin in CLOCKS for t, _ in SCHEDULE.edges[pin]]
    free = [t for t, _ in SCHEDULE.edges["SEL"] if any(e.kind == "stop" and e.time < t < e.end for e in SCHEDULE.events)]
    free += [e.time for e in SCHEDULE.events if e.kind == "stop" and e.label.startswith("RESET_B fall b")]
    assert len(free) == 8 + 1 + 2
    for t in free:
        assert min(abs(t - c) for c in clock_edges) >= bench.EDGE_CLEAR_NS - 1e-9


@pytest.mark.parametrize("t, moved", [(6.0, 6.25), (6.1, 6.25), (5.8, 6.25), (5.7, 5.7), (6.25, 6.25), (8.5, 8.5)])
def test_clock_clear_moves_a_time_off_its_edges(t, moved):
    # edges at 1, 6, 11 ns: 0.25 ns either side is not clear
    assert bench.Clock(10.0, 6.0).clear(t) == pytest.approx(moved)


def test_every_judged_window_outlasts_its_deadline_by_a_period():
    cut = [e.label for e in SCHEDULE.events if e.cut]
    assert cut == ["race release", "second race release", "SEL rise just after a CLK0 fall, again"]
    for e in SCHEDULE.events:
        if e.kind == "stop":
            assert e.end >= e.due + bench.LOW_HELD_NS - 1e-9
        elif not e.cut:
            period = SCHEDULE.part_at(e.time).periods[CLOCKS[e.side]]
            assert e.end >= e.due + period + bench.TAIL_NS - 1e-9


def test_deadlines_follow_the_rules():
    for e in SCHEDULE.events:
        part = SCHEDULE.part_at(e.time)
        if e.kind == "stop":
            assert e.due - e.time == pytest.approx(1.25 * part.slow_ns)
        elif e.kind == "release":
            assert e.due - e.time == pytest.approx(2 * part.periods[CLOCKS[e.side]])
    selects = [e for e in SCHEDULE.events if e.kind == "select"]
    rise = selects[0]
    assert rise.due - rise.time == pytest.approx(10.0 + 2 * FAST_NS)
    assert selects[1].due - selects[1].time == pytest.approx(FAST_NS + 20.0)


# the judge on model waveforms

def test_correct_model_passes_with_the_margin_of_the_fastest_part():
    figures = judge(model_edges())
    assert figures.misses == []
    assert figures.runt_margin_ps == pytest.approx(2500 - 0.98 * 2500, abs=1e-6)
    assert figures.distortion_pct == pytest.approx(0.0, abs=1e-9)
    assert figures.shortest_high_ns == pytest.approx(2.5, abs=1e-9)
    assert figures.shortest_low_ns == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("skew_ps, margin_ps", [(49, 1.0), (51, -1.0)])
def test_runt_one_ps_inside_and_outside_the_limit(skew_ps, margin_ps):
    figures = judge(model_edges(rise_ns=0.2, fall_ns=0.2 + skew_ps / 1000))
    assert figures.misses == []
    assert figures.runt_margin_ps == pytest.approx(margin_ps, abs=1e-6)
    assert figures.shortest_low_ns == pytest.approx(2.5 - skew_ps / 1000, abs=1e-9)
    assert figures.shortest_high_ns == pytest.approx(2.5 + skew_ps / 1000, abs=1e-9)


def test_distortion_hand_calculation():
    # highs 30 ps long and lows 30 ps short: 30 ps of the race's 2.5 ns half-period is 1.2%
    figures = judge(model_edges(rise_ns=0.25, fall_ns=0.28))
    assert figures.distortion_pct == pytest.approx(1.2, abs=1e-6)
    # a rise 30 ps later than the fall shortens the highs instead
    figures = judge(model_edges(rise_ns=0.28, fall_ns=0.25))
    assert figures.distortion_pct == pytest.approx(1.2, abs=1e-6)
    assert figures.shortest_high_ns == pytest.approx(2.47, abs=1e-9)


@pytest.mark.parametrize("pulses, high, low", [
    (((3.0, 4.2), (4.5, 6.0)), 1.2, 0.3),        # the short high first
    (((3.0, 4.5), (4.7, 5.5)), 0.8, 0.2),        # the short high last
])
def test_short_high_and_short_low_in_both_orders(pulses, high, low):
    extra = [edge for rise, fall in pulses for edge in ((rise, 1), (fall, 0))]
    figures = judge(model_edges() + extra)
    assert figures.misses == []
    assert figures.shortest_high_ns == pytest.approx(high, abs=1e-9)
    assert figures.shortest_low_ns == pytest.approx(low, abs=1e-9)
    # in the power-up part only CLK0 runs: 98% of its 5 ns half-period
    assert figures.runt_margin_ps == pytest.approx((low - 4.9) * 1000, abs=1e-6)


def test_cut_feedback_model_fails():
    figures = judge(model_edges(model=cut_feedback))
    assert figures.runt_margin_ps < -1000


def test_clock_that_never_starts_after_a_sel_change():
    figures = judge(model_edges(model=flop1_stuck))
    assert any("no steady CLK1" in m and "SEL rise" in m for m in figures.misses)
    assert figures.shortest_high_ns == 0.0
    assert figures.runt_margin_ps == pytest.approx(-0.98 * FAST_NS / 2 * 1000, abs=1e-6)


def test_gclk_that_does_not_stop_in_reset():
    figures = judge(model_edges(model=no_reset))
    stops = [m for m in figures.misses if "not low" in m]
    # every reset window but the power-up one, where flop 1 holds GCLK low without a reset
    assert len(stops) == sum(1 for e in SCHEDULE.events if e.kind == "stop") - 1 == 10
    assert not any("power-up" in m for m in stops)
    assert any("power-up release" in m for m in figures.misses)
    assert figures.runt_margin_ps < 0


def test_gclk_held_high_in_reset_is_a_miss():
    # the fall after the power-up release held back past the reset: no crossing, GCLK high
    edges = [(20.0, 1)] + [edge for edge in model_edges() if edge[0] > 30.0]
    figures = judge(edges)
    assert any("not low from 24.500" in m for m in figures.misses)


def test_dead_gclk_gives_zero_pulses_not_an_error():
    figures = judge([])
    assert figures.shortest_high_ns == figures.shortest_low_ns == 0.0
    assert len(figures.misses) == sum(1 for e in SCHEDULE.events if e.kind != "stop" and not e.cut)


def test_extra_pulse_in_a_steady_stretch_is_a_miss():
    e = next(e for e in SCHEDULE.events if e.kind == "select" and e.side == 0 and not e.cut)
    figures = judge(model_edges() + [(e.end - 1.0, 1), (e.end - 0.9, 0)])
    assert any(f"at {e.time:.3f} ns" in m for m in figures.misses)


def test_judge_refuses_a_window_under_one_period():
    e = next(e for e in SCHEDULE.events if e.kind == "release")
    short = replace(SCHEDULE, events=[replace(e, end=e.due + 1.0)])
    with pytest.raises(BenchError, match="under one whole period"):
        judge(model_edges(), short)


# the worse of the two loads

@pytest.mark.parametrize("swap", [False, True])
def test_worse_takes_each_figure_from_its_worse_load(swap):
    a = Figures(2.5, 2.40, 12.0, 0.4, [])
    b = Figures(2.45, 2.48, 30.0, 1.1, ["load max: a miss"])
    loads = {"max": b, "2ff": a} if swap else {"2ff": a, "max": b}
    total = bench.worse(loads)
    assert (total.shortest_high_ns, total.shortest_low_ns) == (2.45, 2.40)
    assert (total.runt_margin_ps, total.distortion_pct) == (12.0, 1.1)
    assert total.misses == ["load max: a miss"]


def test_worse_refuses_no_load_and_nan():
    with pytest.raises(BenchError, match="no load"):
        bench.worse({})
    with pytest.raises(BenchError, match="not a number"):
        bench.worse({"2ff": Figures(2.5, 2.5, math.nan, 0.0, [])})


# the deck and its sources

def _cell(tmp_path, ports="CLK0 CLK1 GCLK RESET_B SEL VGND VNB VPB VPWR", body="r1 GCLK VGND 1k"):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt pt_ck12__clkmux2_1 {ports}\n{body}\n.ends\n")
    return path


def test_deck_sources_loads_state_and_step(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    text = bench.deck(tmp_path / "h.spice", _cell(tmp_path, "VPWR GCLK SEL CLK1 VNB RESET_B CLK0 VGND VPB"),
                      1.6, 57.3, SCHEDULE)
    control = text.split(".control")[1]
    assert "set num_threads=1" in control
    assert re.search(r"(?m)^tran 0\.001n \S+n 0 0\.02n$", control)
    assert re.search(r"(?m)^cl0 g0 0 2f$", text) and re.search(r"(?m)^cl1 g1 0 57\.3f$", text)
    assert re.search(r"(?m)^x0 vpwr g0 sel ck1 0 rb ck0 0 vpwr pt_ck12__clkmux2_1$", text)
    assert re.search(r"(?m)^x1 vpwr g1 sel ck1 0 rb ck0 0 vpwr pt_ck12__clkmux2_1$", text)
    cards = re.findall(r"(?m)^\.ic (.*)$", text)
    ic = [word for card in cards for word in card.split()]
    assert len(cards) == 2 and len(ic) == 24
    assert "v(x0.en1)=1.6" in ic and "v(x1.mf1)=1.6" in ic and "v(x1.en0)=0" in ic


def test_deck_refuses_other_ports(tmp_path):
    with pytest.raises(CharError, match="ports"):
        bench.deck(tmp_path / "h.spice", _cell(tmp_path, "CLK0 CLK1 GCLK SEL VGND VNB VPB VPWR"), 1.8, 85.0, SCHEDULE)


def _pwl_points(text):
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(*[iter(text.replace("+", " ").split())] * 2)]


def test_pwl_crosses_half_supply_at_each_edge():
    body = bench.pwl(0, [(1.0, 1), (3.0, 0)], 1.6, "CLK0")
    points = _pwl_points(body[4:-1])
    times = [t for t, _ in points]
    assert times == sorted(times)
    rises, falls = common.crossings(times, [v for _, v in points], 0.8)
    assert rises == pytest.approx([1.0]) and falls == pytest.approx([3.0])
    assert times[2] - times[1] == pytest.approx(bench.RAMP_NS, abs=1e-5)


@pytest.mark.parametrize("edges, match", [([(1.0, 1), (1.05, 0)], "closer than a ramp"),
                                          ([(1.0, 1), (2.0, 1)], "level it already has")])
def test_pwl_refuses_edges_it_cannot_draw(edges, match):
    with pytest.raises(BenchError, match=match):
        bench.pwl(0, edges, 1.8, "SEL")


def _merged(sched=SCHEDULE, gclk=None):
    """The four sources and both outputs on one time axis, as wrdata writes them."""
    own = {bench.NODES[pin]: wave(sched.edges[pin], sched.stop, sched.start[pin]) for pin in PINS}
    own["g0"] = own["g1"] = wave(model_edges(sched) if gclk is None else gclk, sched.stop)
    axis = sorted({round(t, 6) for times, _ in own.values() for t in times})
    return axis, {node: list(np.interp(axis, *own[node])) for node in bench.wave_nodes()}


def test_sources_follow_the_schedule_and_one_off_it_fails():
    times, waves = _merged()
    bench.check_sources(times, waves, VDD, SCHEDULE)
    moved = {pin: list(edges) for pin, edges in SCHEDULE.edges.items()}
    moved["SEL"][3] = (moved["SEL"][3][0] + 0.005, moved["SEL"][3][1])
    with pytest.raises(BenchError, match="SEL"):
        bench.check_sources(times, waves, VDD, replace(SCHEDULE, edges=moved))
    fewer = {pin: list(edges) for pin, edges in SCHEDULE.edges.items()}
    del fewer["RESET_B"][-2:]
    with pytest.raises(BenchError, match="RESET_B"):
        bench.check_sources(times, waves, VDD, replace(SCHEDULE, edges=fewer))


# the command

def _waves_file(path, sched=SCHEDULE, gclk=None):
    times, waves = _merged(sched, gclk)
    nodes = bench.wave_nodes()
    lines = [" time " + " ".join(f"v({node})" for node in nodes)]
    lines += [f" {t * 1e-9:.15e} " + " ".join(f"{waves[node][i]:.6e}" for node in nodes) for i, t in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")


def _run_main(monkeypatch, tmp_path, capsys, write, time_points=1234):
    (tmp_path / "h.spice").write_text("* header\n")
    netlist = _cell(tmp_path)
    for key, value in {"DIR": tmp_path / "run", "HEADER": tmp_path / "h.spice", "NETLIST": netlist,
                       "CORNER": "tt", "VDD": str(VDD)}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))

    def fake_run(deck, workdir, name):
        write(workdir / bench.WAVES)
        return ngspice.Run({}, 1, 0.0, "", time_points)

    monkeypatch.setattr(bench.ngspice, "run", fake_run)
    code = bench.main(["--lib-dir", str(CASES)])
    return code, *capsys.readouterr()


def test_command_prints_the_figures_of_a_correct_model(monkeypatch, tmp_path, capsys):
    code, out, err = _run_main(monkeypatch, tmp_path, capsys, _waves_file)
    assert code == 0, err
    values = ngspice.parse(out)
    assert values["load_max_ff"] == pytest.approx(85.375)
    assert values["runt_margin_ps"] == pytest.approx(50.0, abs=0.01)
    assert values["distortion_pct"] == pytest.approx(0.0, abs=1e-4)
    assert values["misses"] == 0 and values["time_points"] == 1234


@pytest.mark.parametrize("case", ["empty.waves", "garbled.waves", "header_only.waves", "wrong_header.waves"])
def test_command_fails_on_an_empty_or_garbled_waves_file(monkeypatch, tmp_path, capsys, case):
    text = (CASES / case).read_text()
    code, out, err = _run_main(monkeypatch, tmp_path, capsys, lambda path: path.write_text(text))
    assert code == 1
    assert "runt_margin" not in out and "distortion" not in out
    assert "clkmux_switch:" in err


def test_command_fails_when_ngspice_counts_no_time_points(monkeypatch, tmp_path, capsys):
    code, out, err = _run_main(monkeypatch, tmp_path, capsys, _waves_file, time_points=None)
    assert code == 1 and "runt_margin" not in out and "no time-point count" in err


def test_command_fails_on_a_missing_waves_file(monkeypatch, tmp_path, capsys):
    code, out, err = _run_main(monkeypatch, tmp_path, capsys, lambda path: None)
    assert code == 1 and "runt_margin" not in out and "cannot read" in err


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    out, err = capsys.readouterr()
    assert "runt_margin" not in out and "SIGNOFF_DIR" in err


def test_command_fails_on_an_ngspice_error(monkeypatch, tmp_path, capsys):
    (tmp_path / "h.spice").write_text("* no models\n")
    for key, value in {"DIR": tmp_path / "run", "HEADER": tmp_path / "h.spice",
                       "NETLIST": _cell(tmp_path, body="xbad GCLK VGND no_such_cell"),
                       "CORNER": "tt", "VDD": "1.8"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    assert bench.main(["--lib-dir", str(CASES)]) == 1
    out, err = capsys.readouterr()
    assert "runt_margin" not in out and "ngspice" in err


# the bench against the Liberty, at tt 27 C, over the power-up part alone

def power_up_part(sched=SCHEDULE):
    stop = sched.parts[1].start
    events = [replace(e) for e in sched.events if e.time < stop]
    events[-1].end = stop
    edges = {pin: [edge for edge in sched.edges[pin] if edge[0] < stop] for pin in PINS}
    return replace(sched, edges=edges, events=events, parts=sched.parts[:1], stop=stop)


def test_power_up_part_against_the_liberty(tmp_path):
    corner = next(c for c in ngspice.corners() if c.name == "tt")
    lib_path = ROOT / "build" / "lib" / corner.liberty
    netlist = ROOT / "build" / "extracted" / f"{bench.CELL}.spice"
    assert lib_path.is_file(), f"no Liberty {lib_path} (make lib)"
    assert netlist.is_file(), f"no extracted netlist {netlist} (make extract)"
    part = power_up_part()
    assert [e.kind for e in part.events] == ["stop", "release"] and not part.events[-1].cut

    (tmp_path / "header.spice").write_text(common.kit_header(corner, "clkmux_switch"))
    load_ff = common.max_capacitance_ff(lib_path, bench.CELL, bench.OUTPUT)
    figures, run = bench.simulate(tmp_path / "header.spice", netlist, corner.vdd, load_ff, tmp_path, sched=part)
    lib = liberty.read(lib_path)
    for name, load in (("2ff", bench.LIGHT_LOAD_FF), ("max", load_ff)):
        rise_ns, fall_ns = arc_delays_ns(lib, bench.CELL, bench.OUTPUT, "CLK0", bench.SLEW_NS, load / 1000)
        skew_ns = fall_ns - rise_ns
        got = figures[name]
        message = (f"load {name}: Liberty CLK0 to GCLK rise {rise_ns * 1000:.1f} ps, fall {fall_ns * 1000:.1f} ps; "
                   f"bench {got}")
        assert got.misses == [], message
        # 5 ns pulses of CLK0 at 100 MHz: highs longer and lows shorter by the fall's lag
        assert got.shortest_high_ns == pytest.approx(5.0 + skew_ns, abs=0.002), message
        assert got.shortest_low_ns == pytest.approx(5.0 - skew_ns, abs=0.002), message
        assert got.distortion_pct == pytest.approx(abs(skew_ns) / 5.0 * 100, abs=0.04), message
