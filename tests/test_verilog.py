from __future__ import annotations

import re

import numpy as np
import pytest

from pulsetread import ngspice
from pulsetread.char import liberty, settings
from pulsetread.char.settings import CharError
from pulsetread.rules import ROOT
from pulsetread.views import verilog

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
        (a, y, rise, fall), = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", module)
        timing = pins[y].get_groups("timing")[0]
        for value, table in ((rise, "cell_rise"), (fall, "cell_fall")):
            assert float(value) == pytest.approx(timing.get_groups(table)[0].get_array("values")[3, 3], abs=5e-4)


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
