from __future__ import annotations

import re

import numpy as np
import pytest

from pulsetread import ngspice
from pulsetread.char import liberty, settings
from pulsetread.char.settings import CharError
from pulsetread.rules import ROOT
from pulsetread.views import verilog
from mux_standin import CELL, SS, TT, result, write

TYPICAL = np.array([[0.10, 0.20, 0.30], [0.15, 0.25, 0.35], [0.20, 0.30, 0.40]])


def test_specify_inside_both_ranges():
    slow = TYPICAL * 1.5
    assert verilog.specify_value("a", TYPICAL, {"tt": TYPICAL, "ss": slow}) == 0.25


def test_specify_moves_to_the_nearest_entry_inside_every_range():
    slow = TYPICAL + 0.16      # slow minimum 0.26 ns, typical middle 0.25 ns
    # index distance 1 holds 0.20, 0.15, 0.35 and 0.30; 0.30 and 0.35 fit, 0.30 is nearer 0.25
    assert verilog.specify_value("a", TYPICAL, {"tt": TYPICAL, "ss": slow}) == 0.30
    assert verilog.specify_value("a", TYPICAL, {"ss": slow, "tt": TYPICAL}) == 0.30
    slow = TYPICAL + 0.15      # slow minimum exactly 0.25 ns: the middle stays
    assert verilog.specify_value("a", TYPICAL, {"tt": TYPICAL, "ss": slow}) == 0.25


def test_specify_of_a_one_row_table():
    row = np.array([[0.18, 0.21, 0.57]])
    assert verilog.specify_value("w", row, {"tt": row, "ss": np.array([[0.29, 0.32, 1.01]])}) == 0.57
    assert verilog.specify_value("w", row, {"tt": row, "ss": row * 1.1}) == 0.21


@pytest.mark.parametrize("shift, corner", [(1.0, "ss"), (-1.0, "ff")])
def test_specify_refused_when_no_entry_fits(shift, corner):
    other = TYPICAL + shift
    with pytest.raises(CharError, match=f"outside {corner}"):
        verilog.specify_value("a", TYPICAL, {"tt": TYPICAL, corner: other})
    with pytest.raises(CharError, match=f"outside {corner}"):
        verilog.specify_value("a", TYPICAL, {corner: other, "tt": TYPICAL})


def test_model_without_endmodule_refused():
    with pytest.raises(CharError, match="no endmodule"):
        verilog.with_specify("module m (A, Y);\n", "m", [("A", "Y", 0.1, 0.2)])
    assert verilog.with_specify("module m;\nendmodule\n", "m", []) == "module m;\nendmodule\n"


def _table(pin, kind, table):
    timing, = [t for t in pin.get_groups("timing") if str(t["timing_type"]).strip('"') == kind]
    return np.atleast_2d(timing.get_groups(table)[0].get_array("values"))


def test_built_specify_equals_typical_mid_point():
    """build/verilog/pt_ck12.v of this run against build/lib of this run, one arc each; cells
    with no arc (ties, fillers, the tap) have no specify block; a flop's delays, recovery and
    removal are the typical entries that specify_value picks (the middle where it lies inside
    every corner's table), inside every corner's table, and it has no $width."""
    text = (ROOT / "build" / "verilog" / "pt_ck12.v").read_text()
    corner = ngspice.typical(ngspice.corners())
    libs = {c.name: liberty.read(ROOT / "build" / "lib" / c.liberty) for c in ngspice.corners()}
    lib = libs[corner.name]
    setups = settings.load().cells
    for cell in settings.library_cells():
        module = re.search(rf"module {cell} .*?endmodule", text, re.S)
        assert module, f"{cell}: no module in build/verilog/pt_ck12.v"
        module = module[0]
        if setups[cell].physical or setups[cell].constant:
            assert "specify" not in module, f"{cell} has no arc, so no specify block"
            continue
        pins = {p.args[0]: p for p in lib.get_groups("cell", cell)[0].get_groups("pin")}
        if setups[cell].ff:
            number = r"(-?[\d.]+)"
            (rise, fall), = re.findall(rf"\(posedge CLK => \(Q : CLK\)\) = \({number}, {number}\);", module)
            cleared, = re.findall(rf"\(negedge RESET_B => \(Q \+: RESET_B\)\) = \({number}\);", module)
            (recovery, removal), = re.findall(rf"\$recrem\(posedge RESET_B, posedge CLK, {number}, {number}\);", module)
            assert "$width" not in module, "pulse widths stay in the Liberty"
            expected = [(rise, "Q", "rising_edge", "cell_rise"), (fall, "Q", "rising_edge", "cell_fall"),
                        (cleared, "Q", "clear", "cell_fall"), (recovery, "RESET_B", "recovery_rising", "rise_constraint"),
                        (removal, "RESET_B", "removal_rising", "rise_constraint")]
            for value, pin, kind, table in expected:
                tables = {name: _table(l.get_groups("cell", cell)[0].get_groups("pin", pin)[0], kind, table)
                          for name, l in libs.items()}
                chosen = verilog.specify_value(f"{cell} {pin} {kind}", tables[corner.name], tables)
                assert float(value) == pytest.approx(chosen, abs=5e-4), (pin, kind, table)
                assert all(t.min() <= chosen <= t.max() for t in tables.values())
            continue
        if setups[cell].mux:
            _check_mux_specify(cell, module, libs, corner.name)
            continue
        (a, y, rise, fall), = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", module)
        timing = pins[y].get_groups("timing")[0]
        for value, table in ((rise, "cell_rise"), (fall, "cell_fall")):
            assert float(value) == pytest.approx(timing.get_groups(table)[0].get_array("values")[3, 3], abs=5e-4)


def _check_mux_specify(cell, module, libs, typical):
    """Each delay and $setuphold value of the mux is the entry specify_value picks; a $width
    is that entry too, or a comment where no typical entry lies inside every corner's table."""
    def chosen(pin, related, kind, table):
        tables = {}
        for name, lib in libs.items():
            p = lib.get_groups("cell", cell)[0].get_groups("pin", pin)[0]
            timing, = [t for t in p.get_groups("timing") if str(t["timing_type"] or "combinational").strip('"') == kind
                       and str(t["related_pin"]).strip('"') == related]
            tables[name] = np.atleast_2d(timing.get_groups(table)[0].get_array("values"))
        return verilog.specify_value(f"{cell} {pin}", tables[typical], tables)

    delays = re.findall(r"\((CLK\d) => GCLK\) = \(([\d.]+), ([\d.]+)\);", module)
    assert sorted(c for c, _, _ in delays) == ["CLK0", "CLK1"]
    for clock, rise, fall in delays:
        assert float(rise) == pytest.approx(chosen("GCLK", clock, "combinational", "cell_rise"), abs=5e-4)
        assert float(fall) == pytest.approx(chosen("GCLK", clock, "combinational", "cell_fall"), abs=5e-4)
    checks = re.findall(r"\$setuphold\(negedge (CLK\d), (posedge|negedge) (\w+), (-?[\d.]+), (-?[\d.]+)\);", module)
    assert len(checks) == 6
    for clock, edge, pin, setup, hold in checks:
        table = "rise_constraint" if edge == "posedge" else "fall_constraint"
        assert float(setup) == pytest.approx(chosen(pin, clock, "setup_falling", table), abs=5e-4)
        assert float(hold) == pytest.approx(chosen(pin, clock, "hold_falling", table), abs=5e-4)
    for clock in ("CLK0", "CLK1"):
        for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            found = re.findall(rf"\$width\({edge} {clock}, ([\d.]+)\);", module)
            if found:
                assert float(found[0]) == pytest.approx(chosen(clock, clock, "min_pulse_width", table), abs=5e-4)
            else:
                assert f"// no $width({edge} {clock})" in module


FLOP_LIB = """library (t) {
  cell (f) {
    pin (CLK) { direction : input; }
    pin (RESET_B) { direction : input;
      timing () { related_pin : "CLK"; timing_type : %s;
        rise_constraint (c) { index_1 ("1, 2, 3"); index_2 ("1, 2, 3");
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3"); } } }
  }
}
"""


@pytest.mark.parametrize("kind, message", [("recovery_rising", "come as a pair"), ("setup_rising", "no specify form")])
def test_flop_specify_refuses_a_lone_recovery_or_an_unknown_check(tmp_path, kind, message):
    path = tmp_path / "t.lib"
    path.write_text(FLOP_LIB % kind)
    lib = liberty.read(path)
    with pytest.raises(CharError, match=message):
        verilog.specify_lines({"tt": lib}, "tt", "f")


def test_flop_specify_recrem_from_the_middle_entries(tmp_path):
    text = FLOP_LIB % "recovery_rising"
    text = text.replace("  }\n}", "    pin (X) { direction : input; }\n  }\n}")
    both = text.replace('pin (RESET_B) { direction : input;\n', 'pin (RESET_B) { direction : input;\n'
                        '      timing () { related_pin : "CLK"; timing_type : removal_rising;\n'
                        '        rise_constraint (c) { index_1 ("1, 2, 3"); index_2 ("1, 2, 3");\n'
                        '          values ("-0.1, -0.2, -0.3", "-0.1, -0.25, -0.3", "-0.1, -0.2, -0.3"); } }\n')
    path = tmp_path / "t.lib"
    path.write_text(both)
    lines = verilog.specify_lines({"tt": liberty.read(path)}, "tt", "f")
    assert lines == ["$recrem(posedge RESET_B, posedge CLK, 0.200, -0.250);"]


MUX_SCALE_SS = 1.3


@pytest.fixture()
def mux_libs(tmp_path):
    return {"tt": liberty.read(write(tmp_path, TT)), "ss": liberty.read(write(tmp_path, SS, MUX_SCALE_SS))}


def _mux_pin(lib, name):
    return lib.get_groups("cell", CELL)[0].get_groups("pin", name)[0]


def test_mux_specify_from_a_stand_in_pair(mux_libs):
    """Delays and constraints are the typical middles, which lie inside the slow tables; the
    pulse widths' middle (0.35 ns) lies under the slow table (0.39 to 1.17 ns), so 0.9 ns."""
    r = result(TT)
    lines = verilog.specify_lines(mux_libs, "tt", CELL)
    want = []
    for clock in ("CLK0", "CLK1"):
        rise, fall = (r.arcs[clock][k][3][3] for k in ("cell_rise", "cell_fall"))
        want.append(f"({clock} => GCLK) = ({rise:.3f}, {fall:.3f});")
    for pin, edges in (("SEL", ("rise", "fall")), ("RESET_B", ("rise",))):
        for clock in ("CLK0", "CLK1"):
            for edge in edges:
                setup, hold = (r.constraints[pin, clock, check, edge][1][1] for check in ("setup", "hold"))
                word = "posedge" if edge == "rise" else "negedge"
                want.append(f"$setuphold(negedge {clock}, {word} {pin}, {setup:.3f}, {hold:.3f});")
    want += [f"$width({edge} {clock}, 0.900);" for clock in ("CLK0", "CLK1") for edge in ("posedge", "negedge")]
    assert sorted(lines) == sorted(want)
    assert len(lines) == 2 + 6 + 4


def test_mux_setup_without_its_hold_refused(mux_libs):
    pin = _mux_pin(mux_libs["tt"], "SEL")
    hold, = [t for t in pin.get_groups("timing") if str(t["timing_type"]) == "hold_falling"
             and str(t["related_pin"]).strip('"') == "CLK1"]
    pin.groups.remove(hold)
    with pytest.raises(CharError, match="setup and hold come as a pair"):
        verilog.specify_lines(mux_libs, "tt", CELL)


def test_mux_table_missing_at_the_slow_corner_refused(mux_libs):
    pin = _mux_pin(mux_libs["ss"], "RESET_B")
    setup, = [t for t in pin.get_groups("timing") if str(t["timing_type"]) == "setup_falling"
              and str(t["related_pin"]).strip('"') == "CLK0"]
    setup.groups.clear()
    with pytest.raises(CharError, match="RESET_B setup_falling rise_constraint: no such table at corner ss"):
        verilog.specify_lines(mux_libs, "tt", CELL)


def test_mux_width_of_one_level_refused(mux_libs):
    for lib in mux_libs.values():
        pin = _mux_pin(lib, "CLK1")
        width, = [t for t in pin.get_groups("timing") if str(t["timing_type"]) == "min_pulse_width"]
        width.groups = [g for g in width.groups if g.group_name != "fall_constraint"]
    with pytest.raises(CharError, match="CLK1 min_pulse_width: want both levels"):
        verilog.specify_lines(mux_libs, "tt", CELL)


LATCH_LIB = """library (t) {
  cell (f) {
    %s
    pin (CLK) { direction : input;
      timing () { related_pin : "CLK"; timing_type : min_pulse_width;
        rise_constraint (p) { index_1 ("1, 2, 3"); values ("0.3, 0.4, 0.5"); }
        fall_constraint (p) { index_1 ("1, 2, 3"); values ("0.3, 0.45, 0.5"); } } }
    pin (D) { direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_falling;
        fall_constraint (c) { index_1 ("1, 2, 3"); index_2 ("1, 2, 3");
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling;
        fall_constraint (c) { index_1 ("1, 2, 3"); index_2 ("1, 2, 3");
          values ("0.0, 0.05, 0.1", "0.0, 0.05, 0.1", "0.0, 0.05, 0.1"); } } }
  }
}
"""


def test_widths_only_for_a_statetable_cell(tmp_path):
    path = tmp_path / "t.lib"
    path.write_text(LATCH_LIB % "")
    setuphold = "$setuphold(negedge CLK, negedge D, 0.200, 0.050);"
    assert verilog.specify_lines({"tt": liberty.read(path)}, "tt", "f") == [setuphold]
    path.write_text(LATCH_LIB % 'statetable ("CLK D", "S") { table : "- - : - : N"; }')
    assert verilog.specify_lines({"tt": liberty.read(path)}, "tt", "f") == [
        setuphold, "$width(posedge CLK, 0.400);", "$width(negedge CLK, 0.450);"]


def test_mux_width_with_no_entry_inside_every_table_is_a_comment(tmp_path):
    path, slow = tmp_path / "tt.lib", tmp_path / "ss.lib"
    path.write_text(LATCH_LIB % 'statetable ("CLK D", "S") { table : "- - : - : N"; }')
    slow.write_text((LATCH_LIB % 'statetable ("CLK D", "S") { table : "- - : - : N"; }')
                    .replace('values ("0.3, 0.4, 0.5")', 'values ("0.6, 0.8, 1.0")'))
    lines = verilog.specify_lines({"tt": liberty.read(path), "ss": liberty.read(slow)}, "tt", "f")
    assert "// no $width(posedge CLK): no typical entry lies inside every corner's table" in lines
    assert "$width(negedge CLK, 0.450);" in lines
    assert not any(line.startswith("$width(posedge") for line in lines)


def test_inside_value_is_none_where_specify_value_stops_and_a_nan_fails_both():
    outside = TYPICAL + 10.0
    assert verilog.inside_value("w", TYPICAL, {"tt": TYPICAL, "ss": outside}) is None
    with pytest.raises(CharError, match="no typical entry lies inside"):
        verilog.specify_value("w", TYPICAL, {"tt": TYPICAL, "ss": outside})
    garbled = TYPICAL.copy()
    garbled.flat[0] = np.nan
    for pick in (verilog.inside_value, verilog.specify_value):
        with pytest.raises(CharError, match="not a finite number"):
            pick("w", TYPICAL, {"tt": TYPICAL, "ss": garbled})
