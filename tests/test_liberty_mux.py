from __future__ import annotations

import dataclasses
import shutil
import subprocess

import numpy as np
import pytest

from pulsetread.char import liberty, statetable
from pulsetread.char.settings import CharError
from mux_standin import CELL, PORTS, SETTINGS, SS, TT, result, write


def _run(command: list[str], cwd) -> subprocess.CompletedProcess:
    assert shutil.which(command[0]), f"{command[0]} is not installed"
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)


def _sta(tmp_path, lib, lines: list[str]) -> str:
    script = tmp_path / "read.tcl"
    script.write_text("\n".join([f"read_liberty {lib}"] + lines + ["exit"]) + "\n")
    done = _run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    return text


@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_opensta_and_yosys_read_it_without_a_warning(tmp_path, corner):
    lib = write(tmp_path, corner)
    text = _sta(tmp_path, lib, [])
    bad = [line for line in text.splitlines() if "Warning" in line or "Error" in line]
    assert bad == [], text
    done = _run(["yosys", "-q", "-p", f"read_liberty -lib {lib}"], tmp_path)
    assert done.returncode == 0 and "warning" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr


def test_what_the_header_says_the_tools_do(tmp_path):
    """OpenSTA lists the nodes as pins of unknown direction and gives GCLK no function; Yosys
    reads the cell as a black box of the five signal pins with -lib, and stops without it."""
    lib = write(tmp_path, TT)
    header = " ".join(lib.read_text().split("*/")[0].split())
    assert "one statetable" in header and "Neither tool evaluates the statetable's nodes" in header
    library = liberty.read(lib).args[0]
    path = f"{library}/{CELL}"
    text = _sta(tmp_path, lib, [f"report_lib_cell {path}",
                                f"puts \"function=<[[get_lib_pins {path}/GCLK] function]>\""])
    for node in statetable.NODES:
        assert f" {node} unknown" in text, text
    assert "function=<>" in text
    arcs = text[text.index("Timing arcs"):]
    assert "SEL -> GCLK" not in arcs and "RESET_B -> GCLK" not in arcs
    assert "CLK0 -> GCLK" in arcs and "CLK1 -> GCLK" in arcs

    out = tmp_path / "blackbox.v"
    done = _run(["yosys", "-q", "-p", f"read_liberty -lib {lib}; write_verilog -blackboxes {out}"], tmp_path)
    assert done.returncode == 0, done.stderr
    module = out.read_text()
    assert f"module {CELL}(CLK0, CLK1, SEL, RESET_B, GCLK);" in module
    assert not any(node in module for node in statetable.NODES)
    done = _run(["yosys", "-q", "-p", f"read_liberty {lib}"], tmp_path)
    assert done.returncode != 0 and "Missing function on output GCLK" in done.stdout + done.stderr


def test_header_names_the_mux_only_with_a_statetable(tmp_path):
    plain = liberty.cell_group("pt_ck12__fill_1", 1.0, ["VGND", "VNB", "VPB", "VPWR"], None)
    path = liberty.write(tmp_path / "plain.lib", TT, liberty.library_group(TT, SETTINGS, [plain]),
                         "rules/char.toml", SETTINGS)
    assert "statetable" not in path.read_text()


def _close(written, given) -> bool:
    """Liberty holds six decimals."""
    return np.allclose(written, given, rtol=0, atol=5e-7)


def _pin(cell, name):
    pin, = cell.get_groups("pin", name)
    return pin


def _timings(pin, kind):
    return {str(t["related_pin"]).strip('"'): t for t in pin.get_groups("timing")
            if str(t["timing_type"]).strip('"') == kind}


def test_read_back(tmp_path):
    r = result(TT)
    cell, = liberty.read(write(tmp_path, TT)).get_groups("cell", CELL)
    assert statetable.from_cell(cell) == statetable.rows()
    whens = sorted(str(g["when"]).strip('"') for g in cell.get_groups("leakage_power"))
    assert whens == sorted(r.leakage_nw)
    assert float(cell["cell_leakage_power"]) == pytest.approx(np.mean(list(r.leakage_nw.values())), rel=1e-5)
    assert sorted(g.args[0] for g in cell.get_groups("pg_pin")) == ["VGND", "VNB", "VPB", "VPWR"]

    for clock in ("CLK0", "CLK1"):
        pin = _pin(cell, clock)
        assert str(pin["clock"]) == "true" and str(pin["direction"]) == "input"
        assert float(pin["rise_capacitance"]) == pytest.approx(r.caps_pf[clock][0])
        power, = pin.get_groups("internal_power")
        for edge in ("rise", "fall"):
            assert _close(power.get_groups(f"{edge}_power")[0].get_array("values").ravel(),
                               r.input_energy_pj[clock, edge])
        width = _timings(pin, "min_pulse_width")[clock]
        for kind, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
            assert _close(width.get_groups(kind)[0].get_array("values").ravel(), r.pulse_ns[clock, level])

    for name, edges in (("SEL", ("rise", "fall")), ("RESET_B", ("rise",))):
        pin = _pin(cell, name)
        for check in ("setup", "hold"):
            timings = _timings(pin, f"{check}_falling")
            assert sorted(timings) == ["CLK0", "CLK1"]
            for clock, timing in timings.items():
                kinds = sorted(g.group_name for g in timing.groups)
                assert kinds == sorted(f"{e}_constraint" for e in edges), (name, check, clock)
                for edge in edges:
                    table = timing.get_groups(f"{edge}_constraint")[0].get_array("values")
                    assert table.shape == (3, 3)
                    assert _close(table, r.constraints[name, clock, check, edge])

    out = _pin(cell, "GCLK")
    assert str(out["direction"]) == "output"
    assert str(out["state_function"]).strip('"') == "(CLK0&EN0) | (CLK1&EN1)"
    assert out["function"] is None
    assert float(out["max_capacitance"]) == pytest.approx(r.max_capacitance_pf)
    arcs = _timings(out, "combinational")
    assert sorted(arcs) == ["CLK0", "CLK1"]
    for clock, arc in arcs.items():
        assert str(arc["timing_sense"]) == "positive_unate"
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = arc.get_groups(kind)[0].get_array("values")
            assert table.shape == (7, 7) and _close(table, r.arcs[clock][kind])
    powers = {str(p["related_pin"]).strip('"'): p for p in out.get_groups("internal_power")}
    assert sorted(powers) == ["CLK0", "CLK1"]
    for clock, power in powers.items():
        for kind in ("rise_power", "fall_power"):
            assert _close(power.get_groups(kind)[0].get_array("values"), r.arcs[clock][kind])


def _group(r):
    return liberty.cell_group(CELL, 40.0, PORTS, r)


def test_missing_parts_refused():
    r = result(TT)
    for field, key, message in (("constraints", ("SEL", "CLK1", "hold", "fall"), "no \\('SEL', 'CLK1', 'hold', 'fall'\\)"),
                                ("pulse_ns", ("CLK0", "low"), "no \\('CLK0', 'low'\\)"),
                                ("caps_pf", "RESET_B", "no RESET_B"),
                                ("input_energy_pj", ("SEL", "rise"), "no \\('SEL', 'rise'\\)"),
                                ("arcs", "CLK1", "no CLK1")):
        table = dict(getattr(r, field))
        del table[key]
        with pytest.raises(CharError, match=message):
            _group(dataclasses.replace(r, **{field: table}))
    arcs = {clock: dict(tables) for clock, tables in r.arcs.items()}
    del arcs["CLK0"]["fall_power"]
    with pytest.raises(CharError, match="no fall_power"):
        _group(dataclasses.replace(r, arcs=arcs))
    with pytest.raises(CharError, match="no leakage state"):
        _group(dataclasses.replace(r, leakage_nw={}))
    with pytest.raises(CharError, match="no pin SEL"):
        liberty.cell_group(CELL, 40.0, [p for p in PORTS if p != "SEL"], r)


def test_garbled_tables_refused():
    r = result(TT)
    constraints = dict(r.constraints)
    constraints["SEL", "CLK0", "setup", "rise"] = constraints["SEL", "CLK0", "setup", "rise"][:2]
    with pytest.raises(CharError, match="want 3 x 3"):
        _group(dataclasses.replace(r, constraints=constraints))
    arcs = {clock: dict(tables) for clock, tables in r.arcs.items()}
    arcs["CLK1"]["cell_rise"] = np.where(np.eye(7, dtype=bool), np.nan, arcs["CLK1"]["cell_rise"])
    with pytest.raises(CharError, match="want 7 x 7 finite"):
        _group(dataclasses.replace(r, arcs=arcs))
    pulse = dict(r.pulse_ns)
    pulse["CLK1", "high"] = ["0.3", "wide", "0.9"]
    with pytest.raises(CharError, match="not a table of numbers"):
        _group(dataclasses.replace(r, pulse_ns=pulse))
