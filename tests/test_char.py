from __future__ import annotations

import re

import numpy as np
import pytest

from pulsetread import ngspice
from pulsetread.char import budget, clockmux, combinational, flop, liberty, netlist, settings, tables
from pulsetread.char.settings import CharError
from pulsetread.rules import ROOT
from transitions import slower_transition_ns

BUILD = ROOT / "build" / "lib"
SETTINGS = settings.load()
CORNERS = ngspice.corners()
TIMED = [c for c in settings.library_cells() if not SETTINGS.cells[c].physical and not SETTINGS.cells[c].constant]
TIES = [c for c in settings.library_cells() if SETTINGS.cells[c].constant]
FLOPS = [c for c in TIMED if SETTINGS.cells[c].ff]
MUXES = [c for c in TIMED if SETTINGS.cells[c].mux]
COMBINATIONAL = [c for c in TIMED if c not in FLOPS and c not in MUXES]
CLOCK_CELLS = ["pt_ck12__clkinv_1", "pt_ck12__clkbuf_2", "pt_ck12__clkbuf_4"]


@pytest.fixture(scope="module")
def libs():
    return {c.name: liberty.read(BUILD / c.liberty) for c in CORNERS}


def _cell(lib, name):
    found = lib.get_groups("cell", name)
    assert len(found) == 1, f"{name}: {len(found)} cell groups"
    return found[0]


def _timing(lib, cell):
    pins = [p for p in _cell(lib, cell).get_groups("pin") if p.get_groups("timing")]
    assert len(pins) == 1
    return pins[0], pins[0].get_groups("timing")[0]


# budget, from the log of this run's `make lib`

def test_budget_of_this_run():
    """One model load per cell and corner, one a part for a flop and one a circuit for the
    mux; 49 transients for a one-input cell, and for a flop its 49 table points, leakage runs
    and constraint searches; more time points than transients wherever a cell has transients,
    and none for a tie cell."""
    counts = budget.totals(BUILD / "characterise.log")
    assert budget.over(counts, [c.name for c in CORNERS]) == []
    per_cell = {}
    for line in (BUILD / "characterise.log").read_text().splitlines():
        if " cell=" in line:
            fields = dict(f.split("=") for f in line.split())
            per_cell[fields["corner"], fields["cell"]] = tuple(int(fields[k]) for k in
                                                               ("model_loads", "transients", "time_points"))
    points = len(SETTINGS.slews_ns) ** 2
    for corner in CORNERS:
        assert counts[corner.name][0] == (len(COMBINATIONAL) + len(TIES) + len(flop.PARTS) * len(FLOPS)
                                          + clockmux.MODEL_LOADS * len(MUXES))
        for cell in COMBINATIONAL:
            assert per_cell[corner.name, cell][:2] == (1, points) and per_cell[corner.name, cell][2] > 100 * points
        for cell in FLOPS:
            loads, transients, time_points = per_cell[corner.name, cell]
            assert loads == len(flop.PARTS) and transients > points + 1 and time_points > 100 * transients
        for cell in MUXES:
            loads, transients, time_points = per_cell[corner.name, cell]
            assert loads == clockmux.MODEL_LOADS and transients > 2 * points and time_points > 100 * transients
        for cell in TIES:
            assert per_cell[corner.name, cell] == (1, 0, 0)


def _log(loads, transients, points=5000, corner="tt"):
    return (budget.cell_line(corner, "x", loads, transients, points, 1.0) + "\n"
            + budget.total_line(corner, loads, transients, points) + "\n")


@pytest.mark.parametrize("loads, transients, points, problems", [
    (24, 4000, 1_500_000, 0), (25, 4000, 1_500_000, 1), (24, 4001, 1_500_000, 1), (24, 4000, 1_500_001, 1),
    (25, 4001, 1_500_001, 3)])
def test_budget_limits(tmp_path, loads, transients, points, problems):
    log = tmp_path / "characterise.log"
    log.write_text(_log(loads, transients, points))
    assert len(budget.over(budget.totals(log), ["tt"])) == problems


def test_budget_log_missing_garbled_or_short(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        budget.totals(tmp_path / "none.log")
    log = tmp_path / "characterise.log"
    log.write_text(_log(1, 49) + "corner=tt cell=y model_loads=one\n")
    with pytest.raises(CharError, match="unreadable line"):
        budget.totals(log)
    log.write_text(_log(1, 49).replace("total model_loads=1 transients=49", "total model_loads=1 transients=48"))
    with pytest.raises(CharError, match="add up"):
        budget.totals(log)
    log.write_text(_log(1, 49, 5000).replace("total model_loads=1 transients=49 time_points=5000",
                                             "total model_loads=1 transients=49 time_points=4999"))
    with pytest.raises(CharError, match="add up"):
        budget.totals(log)
    log.write_text(_log(1, 49))
    assert budget.over(budget.totals(log), ["tt", "ss"]) == ["corner ss: not in the log"]


@pytest.mark.parametrize("old, new", [
    (" time_points=5000 seconds", " seconds"), ("time_points=5000 seconds", "time_points=5e3 seconds"),
    ("time_points=5000 seconds", "time_points= seconds"), ("transients=49 time_points=5000\n", "transients=49\n"),
    ("transients=49 time_points=5000\n", "transients=49 time_points=-1\n")])
def test_budget_log_without_a_time_point_count_fails(tmp_path, old, new):
    text = _log(1, 49)
    assert old in text
    log = tmp_path / "characterise.log"
    log.write_text(text.replace(old, new))
    with pytest.raises(CharError, match="unreadable line"):
        budget.totals(log)


# netlists and measurements that fail

def test_missing_and_garbled_netlist(tmp_path):
    with pytest.raises(CharError, match="pt_ck12__clkinv_1: no extracted netlist"):
        tables.characterise("pt_ck12__clkinv_1", CORNERS[0], SETTINGS, tmp_path / "run", folder=tmp_path)
    (tmp_path / "pt_ck12__clkinv_1.spice").write_text(".subckt pt_ck12__clkinv_1 A VGND VNB VPB VPWR Y\nX0 Y A\n")
    with pytest.raises(CharError, match=r"pt_ck12__clkinv_1: .*no \.ends"):
        tables.characterise("pt_ck12__clkinv_1", CORNERS[0], SETTINGS, tmp_path / "run", folder=tmp_path)
    (tmp_path / "pt_ck12__clkinv_1.spice").write_text(".subckt pt_ck12__clkinv_1 A VGND VNB VPWR Y\n.ends\n")
    with pytest.raises(CharError, match="differ from the CDL"):
        tables.characterise("pt_ck12__clkinv_1", CORNERS[0], SETTINGS, tmp_path / "run", folder=tmp_path)


def _fake_values(deck: str, vdd: float, slew_ns: float) -> dict[str, float]:
    """A plausible answer to every measurement of an inverter deck: each output transition
    slew_ns, so that max_capacitance is decided by the caller."""
    values = {}
    for name in re.findall(r"^meas tran (\w+)", deck, re.M):
        kind = re.match(r"[a-z]+", name)[0]
        values[name] = {"drise": 1e-10, "dfall": 1e-10, "srise": slew_ns * 1e-9, "sfall": slew_ns * 1e-9,
                        "qpa": -1e-14, "qpb": -1e-14, "qba": 0.0, "qbb": 0.0, "qia": -4e-15, "qib": 4e-15,
                        "va": 0.0, "vb": vdd}[kind]
    values.update(vout0=vdd, vout1=0.0, leak0=-1e-12, leak1=-1e-12)
    return values


def _fake_run(monkeypatch, corner, drop=(), slew_ns=1.0):
    cell = "pt_ck12__clkinv_1"
    path, ports = netlist.extracted(cell)
    arc, = combinational.arcs_of(SETTINGS.cells[cell].function)
    deck = combinational.deck(cell, path, ports, arc, corner, SETTINGS)
    values = _fake_values(deck, corner.vdd, slew_ns)
    for key in drop:
        del values[key]
    monkeypatch.setattr(ngspice, "run", lambda *a: ngspice.Run(values, 49, 0.0, "", 12000))


def test_unresolved_measurement_names_cell_and_table(monkeypatch, tmp_path):
    _fake_run(monkeypatch, CORNERS[0], drop=["drise_3_4"])
    with pytest.raises(CharError, match=r"pt_ck12__clkinv_1 at tt: cell_rise at slew 0\.122475 ns, "
                                        r"load 31\.498 fF did not resolve"):
        tables.characterise("pt_ck12__clkinv_1", CORNERS[0], SETTINGS, tmp_path)


def test_output_never_reaching_max_transition_fails(monkeypatch, tmp_path):
    _fake_run(monkeypatch, CORNERS[0], slew_ns=1.0)
    with pytest.raises(CharError, match="max_capacitance: .* raise load_max_ff"):
        tables.characterise("pt_ck12__clkinv_1", CORNERS[0], SETTINGS, tmp_path)


def test_unsettled_output_fails(monkeypatch, tmp_path):
    cell = "pt_ck12__clkinv_1"
    path, ports = netlist.extracted(cell)
    arc, = combinational.arcs_of(SETTINGS.cells[cell].function)
    corner = CORNERS[0]
    values = _fake_values(combinational.deck(cell, path, ports, arc, corner, SETTINGS), corner.vdd, 1.0)
    values["vb_6_6"] = corner.vdd * 0.97
    monkeypatch.setattr(ngspice, "run", lambda *a: ngspice.Run(values, 49, 0.0, "", 12000))
    with pytest.raises(CharError, match="ends a half-period at"):
        tables.characterise(cell, corner, SETTINGS, tmp_path)


def test_a_run_without_its_time_point_count_fails(monkeypatch, tmp_path):
    cell = "pt_ck12__clkinv_1"
    path, ports = netlist.extracted(cell)
    arc, = combinational.arcs_of(SETTINGS.cells[cell].function)
    corner = CORNERS[0]
    deck = combinational.deck(cell, path, ports, arc, corner, SETTINGS)
    assert deck.count(ngspice.COUNT) == 1 and deck.index(ngspice.COUNT) < deck.index(".endc")
    values = _fake_values(deck, corner.vdd, 1.0)
    monkeypatch.setattr(ngspice, "run", lambda *a: ngspice.Run(values, 49, 0.0, ""))
    with pytest.raises(CharError, match="printed no time-point count"):
        tables.characterise(cell, corner, SETTINGS, tmp_path)


def test_parse_keeps_numbers_only():
    text = "drise_0_0            =  2.2e-11 targ= 1e-10\nbad = nan?\nleak0 = -1.5e-12\n"
    assert ngspice.parse(text) == {"drise_0_0": 2.2e-11, "leak0": -1.5e-12}


# constant-output cells: one operating point, read from ngspice text

TIE_CASES = [("pt_ck12__tiehi_1", "HI", 1.0), ("pt_ck12__tielo_1", "LO", 0.0)]


def _level_run(monkeypatch, text):
    text += "Transient timepoints = 0\n"
    monkeypatch.setattr(ngspice, "run", lambda *a: ngspice.Run(ngspice.parse(text), 0, 0.0, text,
                                                               ngspice.time_points(text)))


def test_tie_deck_is_one_operating_point():
    path, ports = netlist.extracted("pt_ck12__tiehi_1")
    lines = combinational.level_deck("pt_ck12__tiehi_1", path, ports, "HI", CORNERS[0]).splitlines()
    assert lines.count("op") == 1 and not any(line.startswith("tran") for line in lines)
    assert lines.count(ngspice.COUNT) == 1
    assert "set num_threads=1" in lines and ".option seed=1" in lines
    assert "xdut out 0 0 vpb vpwr pt_ck12__tiehi_1" in lines


@pytest.mark.parametrize("cell, output, rail", TIE_CASES)
@pytest.mark.parametrize("margin_v, passes", [(-1e-4, True), (1e-4, False)])
def test_tie_level_just_inside_and_outside_settle_pct(monkeypatch, tmp_path, cell, output, rail, margin_v, passes):
    corner = CORNERS[0]
    off = SETTINGS.settle_pct / 100 * corner.vdd + margin_v
    vout = corner.vdd - off if rail else off
    _level_run(monkeypatch, f"leak = 2.0383e-17\nvout = {vout:.9e}\n")
    if passes:
        result = tables.characterise(cell, corner, SETTINGS, tmp_path)
        assert (result.output, result.volts, result.transients) == (output, pytest.approx(vout), 0)
    else:
        with pytest.raises(CharError, match=rf"{cell} at tt: {output} sits at .* not within 2% of"):
            tables.characterise(cell, corner, SETTINGS, tmp_path)


@pytest.mark.parametrize("text, what", [("vout = 1.8\n", "leakage"),
                                        ("leak = 2.0383e-17\n", "the level of HI"),
                                        ("Error: no such vector\n", "the level of HI")])
def test_tie_missing_value_fails(monkeypatch, tmp_path, text, what):
    _level_run(monkeypatch, text)
    with pytest.raises(CharError, match=f"pt_ck12__tiehi_1 at tt: {what} did not resolve"):
        tables.characterise("pt_ck12__tiehi_1", CORNERS[0], SETTINGS, tmp_path)


def test_tie_run_without_its_time_point_count_fails(monkeypatch, tmp_path):
    text = "leak = 2.0383e-17\nvout = 1.8\n"
    monkeypatch.setattr(ngspice, "run", lambda *a: ngspice.Run(ngspice.parse(text), 0, 0.0, text))
    with pytest.raises(CharError, match="pt_ck12__tiehi_1 at tt: ngspice printed no time-point count"):
        tables.characterise("pt_ck12__tiehi_1", CORNERS[0], SETTINGS, tmp_path)


@pytest.mark.parametrize("leak_a", ["1.1e-12", "1e-9"])
def test_tie_negative_leakage_fails(monkeypatch, tmp_path, leak_a):
    # current into VPWR past abstol: the supplies would take power back
    _level_run(monkeypatch, f"leak = {leak_a}\nvout = 1.8\n")
    with pytest.raises(CharError, match="leakage comes out negative"):
        tables.characterise("pt_ck12__tiehi_1", CORNERS[0], SETTINGS, tmp_path)


@pytest.mark.parametrize("leak_a, nw", [("2.0383e-17", 0.0), ("-1.38778e-17", 0.0), ("9e-13", 0.0),
                                        ("-5e-12", 0.009)])
def test_tie_leakage_under_abstol_is_zero(monkeypatch, tmp_path, leak_a, nw):
    _level_run(monkeypatch, f"leak = {leak_a}\nvout = 1.8\n")
    result = tables.characterise("pt_ck12__tiehi_1", CORNERS[0], SETTINGS, tmp_path)
    assert result.leakage_nw == pytest.approx(nw) and result.leakage_nw >= 0


def test_tie_liberty_group(tmp_path):
    corner = CORNERS[0]
    result = tables.LevelResult("pt_ck12__tielo_1", corner, "LO", "0", 0.0, 0.0125, 0, 0.0, 0)
    group = liberty.cell_group("pt_ck12__tielo_1", 5.6304, ["LO", "VGND", "VNB", "VPB", "VPWR"], result)
    path = liberty.write(tmp_path / corner.liberty, corner, liberty.library_group(corner, SETTINGS, [group]), "t", SETTINGS)
    cell = _cell(liberty.read(path), "pt_ck12__tielo_1")
    assert float(cell["cell_leakage_power"]) == 0.0125
    (leak,) = cell.get_groups("leakage_power")
    assert float(leak["value"]) == 0.0125 and leak.get("when") is None
    (pin,) = cell.get_groups("pin")
    assert (pin.args[0], pin["direction"], str(pin["function"])) == ("LO", "output", '"0"')
    assert not pin.get_groups("timing") and not pin.get_groups("internal_power")
    assert [g.args[0] for g in cell.get_groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]


def test_tie_cells_in_this_runs_liberty(libs):
    assert sorted(TIES) == ["pt_ck12__tiehi_1", "pt_ck12__tielo_1"]
    for corner in CORNERS:
        for cell in TIES:
            group = _cell(libs[corner.name], cell)
            (output, level), = SETTINGS.cells[cell].function.items()
            (pin,) = group.get_groups("pin")
            assert (pin.args[0], pin["direction"], str(pin["function"]).strip('"')) == (output, "output", level)
            assert not pin.get_groups("timing")
            (leak,) = group.get_groups("leakage_power")
            assert leak.get("when") is None
            assert float(leak["value"]) == float(group["cell_leakage_power"]) >= 0


def test_tie_leakage_against_hand_calculation(libs):
    # By hand: the diode-connected device has its gate and drain at its source's rail, and the
    # output device drives no load, so every device has Vds = 0 and carries no channel current,
    # and every junction sits at zero bias. The leakage is 0 W, which the Liberty must give to
    # within abstol x VPWR.
    for corner in CORNERS:
        bound_nw = combinational.ABSTOL_A * corner.vdd * 1e9
        for cell in TIES:
            assert float(_cell(libs[corner.name], cell)["cell_leakage_power"]) <= bound_nw


# max_capacitance: the slower edge, linear between the loads around the limit

LOADS = (0.1, 0.2, 0.4)


@pytest.mark.parametrize("rise, fall", [((0.5, 1.0, 2.0), (0.4, 0.8, 1.6)), ((0.4, 0.8, 1.6), (0.5, 1.0, 2.0))])
def test_max_capacitance_takes_the_slower_edge_in_either_order(rise, fall):
    assert tables.max_capacitance(LOADS, rise, fall, 1.5, "t") == pytest.approx(0.3)


def test_max_capacitance_at_a_point_and_just_past_the_table():
    assert tables.max_capacitance(LOADS, (0.5, 1.0, 2.0), (0, 0, 0), 2.0, "t") == pytest.approx(0.4)
    with pytest.raises(CharError, match="raise load_max_ff"):
        tables.max_capacitance(LOADS, (0.5, 1.0, 2.0), (0, 0, 0), 2.001, "t")
    with pytest.raises(CharError, match="already past"):
        tables.max_capacitance(LOADS, (0.5, 1.0, 2.0), (0, 0, 0), 0.5, "t")


def test_max_capacitance_second_simulation(libs, tmp_path):
    """At clkinv_1 and the slow corner: a transient of its own at the stated max_capacitance,
    largest input transition; the slower output transition is max_transition within 5%."""
    cell, corner = "pt_ck12__clkinv_1", next(c for c in CORNERS if c.process == "ss")
    pin, _ = _timing(libs[corner.name], cell)
    cmax = float(pin["max_capacitance"])
    ramp = SETTINGS.slews_ns[-1] / 0.6
    v = corner.vdd
    slower = slower_transition_ns(tmp_path, corner, cell,
                                  [f"va a 0 pwl(0 0 1n 0 {1 + ramp}n {v} 20n {v} {20 + ramp}n 0)",
                                   f"c1 y 0 {cmax}p"], f"x1 a 0 0 vdd vdd y {cell}", "y", 40, 0.002)
    assert slower == pytest.approx(SETTINGS.max_transition_ns, rel=0.05), cmax


# the Liberty that this run wrote

def test_liberty_tables_and_axes(libs):
    for corner in CORNERS:
        for cell in COMBINATIONAL:
            pin, timing = _timing(libs[corner.name], cell)
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = timing.get_groups(kind)[0]
                assert table.get_array("values").shape == (7, 7)
                assert np.allclose(table.get_array("index_1")[0], SETTINGS.slews_ns)
                loads = table.get_array("index_2")[0]
                assert np.allclose(loads * 1000, SETTINGS.loads_ff(cell))
                assert (np.diff(table.get_array("values"), axis=1) > 0).all(), f"{cell} {kind} not rising with load"
            assert 0 < float(pin["max_capacitance"]) < loads[-1]
    for corner in CORNERS:
        for cell in settings.library_cells():
            assert float(_cell(libs[corner.name], cell)["area"]) > 0


def test_clock_cells_balanced_at_the_typical_mid_point(libs):
    """Rise and fall delay at the middle of the typical tables agree within 5%."""
    typical = next(c.name for c in CORNERS if c.process == "tt")
    skew = {}
    for cell in CLOCK_CELLS:
        _, timing = _timing(libs[typical], cell)
        rise, fall = (timing.get_groups(k)[0].get_array("values")[3, 3] for k in ("cell_rise", "cell_fall"))
        skew[cell] = abs(rise - fall) / max(rise, fall)
    assert all(v <= 0.05 for v in skew.values()), skew


# settings

def test_settings_refuse_garbled_tables(tmp_path):
    path = tmp_path / "char.toml"
    good = (ROOT / "rules" / "char.toml").read_text()
    for bad, message in [("[library\n", "not TOML"),
                         (good.replace("points = 7", "points = 1"), "points"),
                         (good.replace('function = {Y = "!A"}', 'function = {Y = "!A"}\nphysical = true'), "either"),
                         (good.replace("load_max_ff = 250", "load_max_ff = 0.5"), "not above")]:
        path.write_text(bad)
        with pytest.raises(CharError, match=message):
            settings.load(path)
    with pytest.raises(CharError, match="cannot read"):
        settings.load(tmp_path / "none.toml")


def test_axes_run_from_end_to_end():
    assert SETTINGS.slews_ns[0] == 0.01 and SETTINGS.slews_ns[-1] == 1.5 and len(SETTINGS.slews_ns) == 7
    assert SETTINGS.loads_ff("pt_ck12__clkinv_1")[-1] == 250


def test_only_one_input_cells_are_characterised_yet():
    assert combinational.arcs_of({"Y": "!A"}) == [combinational.Arc("A", "Y", "negative_unate")]
    assert combinational.arcs_of({"X": "(A)"}) == [combinational.Arc("A", "X", "positive_unate")]
    with pytest.raises(CharError, match="one-input"):
        combinational.arcs_of({"X": "A & B"})
