from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest
import numpy as np

from benches import compare
from pulsetread import models
from pulsetread.char import liberty, settings
from pulsetread.rules import ROOT

EXPECTED = {"dr0": "cell_a: delay_rise_ps", "df0": "cell_a: delay_fall_ps"}


@pytest.fixture(scope="module")
def runs():
    """clkbuf_2 at tt and clkinv_1 at ss (whose edges differ by about a fifth): the two
    ngspice processes of this file, run at once."""
    started = []
    real = models._ngspice

    def counted(deck):
        started.append(deck)
        return real(deck)

    with pytest.MonkeyPatch.context() as mp, ThreadPoolExecutor(2) as pool:
        mp.setattr(models, "_ngspice", counted)
        tt = pool.submit(compare.run_corner, "tt", ["pt_ck12__clkbuf_2"])
        ss = pool.submit(compare.run_corner, "ss", ["pt_ck12__clkinv_1"])
        result = {"tt": tt.result()["pt_ck12__clkbuf_2"], "ss": ss.result()["pt_ck12__clkinv_1"]}
    assert len(started) == 2
    return result


@pytest.fixture(scope="module")
def clkbuf_tt(runs):
    return runs["tt"]


def _lookup(group, slew_ns: float, load_pf: float) -> float:
    """Bilinear interpolation in a Liberty table, as a timer reads it."""
    x, y = group.get_array("index_1")[0], group.get_array("index_2")[0]
    v = group.get_array("values")
    i = int(np.clip(np.searchsorted(x, slew_ns) - 1, 0, len(x) - 2))
    j = int(np.clip(np.searchsorted(y, load_pf) - 1, 0, len(y) - 2))
    tx, ty = (slew_ns - x[i]) / (x[i + 1] - x[i]), (load_pf - y[j]) / (y[j + 1] - y[j])
    return float((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
                 + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])


def _liberty_arc(corner_name: str, cell: str):
    corner = next(c for c in settings.corners() if c.name == corner_name)
    lib = liberty.read(ROOT / "build" / "lib" / corner.lib)
    pin = [p for p in lib.get_groups("cell", cell)[0].get_groups("pin") if p.get_groups("timing")][0]
    return corner, pin.get_groups("timing")[0], pin.get_groups("internal_power")[0]


def test_parser_reads_printed_measurements():
    text = ("dr0                 =  1.263599e-10 targ=  4.728422e-09 trig=  4.602062e-09\n"
            "df0 = 1.099397e-10 targ=  7.120018e-10 trig=  6.020621e-10\n")
    assert compare.parse_measurements(text, EXPECTED) == {"dr0": 1.263599e-10, "df0": 1.099397e-10}


def test_parser_refuses_a_missing_value():
    text = ("dr0 = 1.263599e-10 targ=  4.728422e-09 trig=  4.602062e-09\n"
            "Error: measure  df0  trig(TRIG) : out of interval\n"
            " meas tran df0 trig v(a0) val=0.9 rise=1 targ v(y0) val=0.9 fall=1 failed!\n")
    with pytest.raises(compare.MeasureError, match="cell_a: delay_fall_ps: ngspice printed no df0"):
        compare.parse_measurements(text, EXPECTED)


@pytest.mark.parametrize("raw", ["nan", "failed", "1.2e-10s", "inf"])
def test_parser_refuses_a_value_that_is_not_a_number(raw):
    text = f"dr0 = {raw}\ndf0 = 1.0e-10\n"
    with pytest.raises(compare.MeasureError, match="cell_a: delay_rise_ps: .* not a number"):
        compare.parse_measurements(text, EXPECTED)


def test_missing_netlist_fails_naming_the_cell(tmp_path, monkeypatch, capsys):
    (tmp_path / "pt_ck12__clkinv_1.spice").write_text(
        ".subckt pt_ck12__clkinv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(models, "_ngspice", lambda deck: pytest.fail("ngspice started"))
    argv = ["--corner", "tt", "--cells", "pt_ck12__clkinv_1", "pt_ck12__clkbuf_2",
            "--netlists", str(tmp_path)]
    assert compare.main(argv) == 1
    err = capsys.readouterr().err
    assert "tt: pt_ck12__clkbuf_2: every figure: no netlist" in err
    assert "pt_ck12__clkinv_1" not in err


def test_kit_cell_that_stops_ngspice_is_reported(monkeypatch):
    """No ngspice: the first run stops at the kit cell's model check, the second prints figures."""
    stop = ("Fatal: Pclm = -0.186547 is not positive.\n"
            "Fatal error: detected during BSIM4v5.5.0 parameter checking for \n"
            "    model x1.x0:phighvt_model.46 of device instance m.x1.x0.msky130_fd_pr__pfet_01v8_hvt\n")
    # pt_ck12__clkinv_1 alone: delays and charges of plausible size and sign
    values = {"dr0": 1.2e-10, "df0": 1.1e-10, "tr0": 1.1e-10, "tf0": 8e-11, "e0": 3.0e-14,
              "qr0": -3.6e-15, "qf0": 3.6e-15, "vr0": 0.0, "vf0": 1.6}
    answers = iter([(1, stop), (0, "".join(f"{k} = {v:e}\n" for k, v in values.items()))])
    monkeypatch.setattr(models, "_ngspice", lambda deck: next(answers))
    result = compare.run_corner("ss", ["pt_ck12__clkinv_1", "sky130_fd_sc_hd__clkinv_1"])
    kit = result["sky130_fd_sc_hd__clkinv_1"]
    assert kit["not_simulated"].startswith("does not simulate at ss_125C_1v60")
    assert "Pclm" in kit["not_simulated"] and "delay_rise_ps" not in kit
    assert result["pt_ck12__clkinv_1"]["delay_rise_ps"] == pytest.approx(120)
    table = "\n".join(compare.format_table("ss", result))
    assert "| sky130_fd_sc_hd__clkinv_1 | 10 | does not simulate at ss_125C_1v60" in table
    assert "no ratio, sky130_fd_sc_hd__clkinv_1 does not simulate" in table


def test_own_cell_that_stops_ngspice_fails(monkeypatch):
    stop = "    model x0.x0:phighvt_model.46 of device instance m.x0.x0.msky130_fd_pr__pfet_01v8_hvt\n"
    monkeypatch.setattr(models, "_ngspice", lambda deck: (1, stop))
    with pytest.raises(compare.CompareError, match="ss: pt_ck12__clkinv_1: every figure: ngspice stops"):
        compare.run_corner("ss", ["pt_ck12__clkinv_1", "sky130_fd_sc_hd__clkinv_1"])


def test_energy_holds_the_load_and_more(clkbuf_tt):
    load_energy_fj = clkbuf_tt["load_fF"] * 1.8 ** 2
    assert 0 < clkbuf_tt["energy_cycle_fJ"] - load_energy_fj < clkbuf_tt["energy_cycle_fJ"]


@pytest.mark.parametrize("corner, cell", [("tt", "pt_ck12__clkbuf_2"), ("ss", "pt_ck12__clkinv_1")])
def test_delays_agree_with_liberty(runs, corner, cell):
    """A second simulation of the bench against this run's Liberty, same slew and load,
    within 5% on each edge; clkinv_1's edges differ by about 20% at ss, so a swapped edge fails."""
    _, timing, _ = _liberty_arc(corner, cell)
    got = runs[corner]
    for edge in ("rise", "fall"):
        for figure, table in ((f"delay_{edge}_ps", f"cell_{edge}"), (f"transition_{edge}_ps", f"{edge}_transition")):
            value = _lookup(timing.get_groups(table)[0], compare.SLEW_NS, got["load_fF"] / 1000) * 1000
            assert got[figure] == pytest.approx(value, rel=0.05), (figure, got, value)


@pytest.mark.parametrize("corner, cell", [("tt", "pt_ck12__clkbuf_2"), ("ss", "pt_ck12__clkinv_1")])
def test_input_capacitance_agrees_with_liberty(runs, corner, cell):
    """The bench's input charge over swing (10 fF load) against the Liberty's pin capacitance
    (taken at the table's middle load), within 5% on each edge."""
    corner_row = next(c for c in settings.corners() if c.name == corner)
    lib = liberty.read(ROOT / "build" / "lib" / corner_row.lib)
    pin = lib.get_groups("cell", cell)[0].get_groups("pin", "A")[0]
    for edge in ("rise", "fall"):
        assert runs[corner][f"cin_{edge}_fF"] == pytest.approx(float(pin[f"{edge}_capacitance"]) * 1000, rel=0.05)


def test_energy_agrees_with_liberty(clkbuf_tt):
    """Energy a cycle less the load's C V^2 against the Liberty's rise plus fall internal energy."""
    corner, _, power = _liberty_arc("tt", "pt_ck12__clkbuf_2")
    internal_fj = sum(_lookup(power.get_groups(kind)[0], compare.SLEW_NS, clkbuf_tt["load_fF"] / 1000)
                      for kind in ("rise_power", "fall_power")) * 1000
    bench_fj = clkbuf_tt["energy_cycle_fJ"] - clkbuf_tt["load_fF"] * corner.vdd ** 2
    assert bench_fj == pytest.approx(internal_fj, rel=0.10), (bench_fj, internal_fj)
