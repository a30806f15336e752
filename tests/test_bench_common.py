from __future__ import annotations

import pytest

from benches import common
from benches.common import BenchError
from pulsetread.char.settings import CharError
from pulsetread.rules import ROOT

CASES = ROOT / "tests" / "cases" / "div2_duty"
CELL = "pt_ck12__clkdiv2_1"


def test_crossings_interpolate_and_refuse_a_broken_time_axis():
    rises, falls = common.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.25)
    assert rises == pytest.approx([0.25]) and falls == pytest.approx([2.75])
    with pytest.raises(BenchError, match="not a waveform"):
        common.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(BenchError, match="not a waveform"):
        common.crossings([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.5)
    with pytest.raises(BenchError):
        common.crossings([0.0, 1.0], [0.0], 0.5)


# the waveform file

def _waves(path, text):
    path.write_text(text)
    return common.read_waves(path, ["q0", "q1"])


def test_waves_are_read_in_ns(tmp_path):
    times, waves = _waves(tmp_path / "w", " time v(q0) v(q1)\n 0.0 0.0 1.8\n 1.0e-9 1.8 0.0\n")
    assert times == pytest.approx([0.0, 1.0])
    assert waves == {"q0": [0.0, 1.8], "q1": [1.8, 0.0]}


@pytest.mark.parametrize("text, match", [
    ("", "empty file"),
    (" time v(q0)\n 0 0\n 1e-9 1\n", "header"),
    (" time v(q0) v(q2)\n 0 0 0\n 1e-9 1 1\n", "header"),
    (" time v(q0) v(q1)\n 0 0 0\n 1e-9 1.8 x\n", "line 3"),
    (" time v(q0) v(q1)\n 0 0 0\n 1e-9 1.8\n", "line 3"),
    (" time v(q0) v(q1)\n 0 0 0\n 1e-9 1.8 nan\n", "line 3"),
    (" time v(q0) v(q1)\n 0 0 0\n", "1 samples"),
])
def test_garbled_waves_fail(tmp_path, text, match):
    with pytest.raises(BenchError, match=match):
        _waves(tmp_path / "w", text)


def test_missing_or_binary_waves_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        common.read_waves(tmp_path / "none", ["q0", "q1"])
    (tmp_path / "bin").write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(BenchError, match="not text"):
        common.read_waves(tmp_path / "bin", ["q0", "q1"])


# the load from the corner's Liberty

@pytest.mark.parametrize("corner, load_ff", [("tt", 181.0), ("ss", 123.0)])
def test_max_capacitance_of_the_corner(corner, load_ff):
    path = common.corner_liberty(corner, CASES)
    assert path.parent == CASES
    assert common.max_capacitance_ff(path, CELL, "Q") == pytest.approx(load_ff)


def test_unknown_corner_fails():
    with pytest.raises(CharError, match="ff"):
        common.corner_liberty("ff", CASES)


@pytest.mark.parametrize("change, match", [
    (("max_capacitance : 0.181;", ""), "no pin Q with a max_capacitance"),
    (("pin (Q)", "pin (X)"), "no pin Q"),
    (("cell (pt_ck12__clkdiv2_1)", "cell (pt_ck12__clkinv_1)"), "0 groups of cell"),
    (("(1, pf)", "(1, ff)"), "capacitive_load_unit"),
    (("max_capacitance : 0.181;", "max_capacitance : -0.181;"), "not a load"),
])
def test_unusable_liberty_fails(tmp_path, change, match):
    text = (CASES / "pt_ck12__tt_027C_1v80.lib").read_text()
    assert change[0] in text
    (tmp_path / "x.lib").write_text(text.replace(*change))
    with pytest.raises(CharError, match=match):
        common.max_capacitance_ff(tmp_path / "x.lib", CELL, "Q")


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        common.max_capacitance_ff(tmp_path / "none.lib", CELL, "Q")
    text = (CASES / "pt_ck12__tt_027C_1v80.lib").read_text()
    (tmp_path / "cut.lib").write_text(text[:text.index("pin (Q)") + 12])
    with pytest.raises(CharError, match="not readable"):
        common.max_capacitance_ff(tmp_path / "cut.lib", CELL, "Q")


# what signoff gives a command bench

KEYS = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD")


def _environ(tmp_path, **changed):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* netlist\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    env.update({f"SIGNOFF_{key}": value for key, value in changed.items()})
    return {key: value for key, value in env.items() if value is not None}


def test_given_reads_what_signoff_sets(tmp_path):
    given = common.Given(_environ(tmp_path))
    assert (given.folder, given.corner, given.vdd) == (tmp_path, "tt", 1.8)
    assert given.header == tmp_path / "h.spice" and given.netlist == tmp_path / "n.spice"


@pytest.mark.parametrize("missing", KEYS)
def test_given_refuses_a_missing_key(tmp_path, missing):
    with pytest.raises(BenchError, match=f"SIGNOFF_{missing} is not set"):
        common.Given(_environ(tmp_path, **{missing: None}))
    with pytest.raises(BenchError, match=f"SIGNOFF_{missing} is not set"):
        common.Given(_environ(tmp_path, **{missing: ""}))


@pytest.mark.parametrize("changed, match", [({"VDD": "tt"}, "not a voltage"), ({"HEADER": "/nonexistent/h.spice"}, "no file"),
                                            ({"NETLIST": "/nonexistent/n.spice"}, "no file")])
def test_given_refuses_a_garbled_value(tmp_path, changed, match):
    with pytest.raises(BenchError, match=match):
        common.Given(_environ(tmp_path, **changed))
