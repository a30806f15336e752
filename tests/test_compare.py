from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest
import numpy as np

from benches import compare
from pulsetread import ngspice
from pulsetread.char import liberty, settings
from pulsetread.rules import ROOT
from char_toml import edited

EXPECTED = {"dr0": "cell_a: delay_rise_ps", "df0": "cell_a: delay_fall_ps"}
DIVIDER_PORTS = "CLK Q RESET_B VGND VNB VPB VPWR"
KIT_DIVIDER_PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q"
MUX = "pt_ck12__clkmux2_1"
MUX_PORTS = "CLK0 CLK1 GCLK RESET_B SEL VGND VNB VPB VPWR"


@pytest.fixture(scope="module")
def runs():
    """clkbuf_2 and the mux with the kit's divider at tt, clkinv_1 at ss (whose edges differ
    by about a fifth), and our divider at ss: the three ngspice processes of this file, two at
    a time. A run that fails fails only the tests that read it."""
    started = []
    real = ngspice.batch

    def counted(deck, workdir, name):
        started.append(deck)
        return real(deck, workdir, name)

    jobs = {"tt": ("tt", ["pt_ck12__clkbuf_2", "sky130_fd_sc_hd__dfrtp_1", MUX]),
            "ss": ("ss", ["pt_ck12__clkinv_1"]),
            "ss_divider": ("ss", ["pt_ck12__clkdiv2_1"])}
    with pytest.MonkeyPatch.context() as mp, ThreadPoolExecutor(2) as pool:
        mp.setattr(ngspice, "batch", counted)
        futures = {key: pool.submit(compare.run_corner, *job) for key, job in jobs.items()}
        result = {}
        for key, future in futures.items():
            try:
                result[key] = future.result()
            except compare.CompareError as e:
                result[key] = e
    assert len(started) <= len(jobs)
    return result


def _run_of(runs, key: str, cell: str) -> dict:
    if isinstance(runs[key], compare.CompareError):
        raise runs[key]
    return runs[key][cell]


@pytest.fixture(scope="module")
def clkbuf_tt(runs):
    return _run_of(runs, "tt", "pt_ck12__clkbuf_2")


def _lookup(group, slew_ns: float, load_pf: float) -> float:
    """Bilinear interpolation in a Liberty table, as a timer reads it."""
    x, y = group.get_array("index_1")[0], group.get_array("index_2")[0]
    v = group.get_array("values")
    i = int(np.clip(np.searchsorted(x, slew_ns) - 1, 0, len(x) - 2))
    j = int(np.clip(np.searchsorted(y, load_pf) - 1, 0, len(y) - 2))
    tx, ty = (slew_ns - x[i]) / (x[i + 1] - x[i]), (load_pf - y[j]) / (y[j + 1] - y[j])
    return float((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
                 + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])


# cell -> the input that the bench drives and the output it measures
BENCH_PINS = {"pt_ck12__clkbuf_2": ("A", "X"), "pt_ck12__clkinv_1": ("A", "Y"), MUX: ("CLK0", "GCLK")}


def _liberty_arc(corner_name: str, cell: str):
    corner = next(c for c in ngspice.corners() if c.name == corner_name)
    lib = liberty.read(ROOT / "build" / "lib" / corner.liberty)
    related, output = BENCH_PINS[cell]
    pin = lib.get_groups("cell", cell)[0].get_groups("pin", output)[0]
    timing = [g for g in pin.get_groups("timing") if g["related_pin"] == related]
    power = [g for g in pin.get_groups("internal_power") if g["related_pin"] == related]
    return corner, timing[0], power[0]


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
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: pytest.fail("ngspice started"))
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
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: next(answers))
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
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: (1, stop))
    with pytest.raises(compare.CompareError, match="ss: pt_ck12__clkinv_1: every figure: ngspice stops"):
        compare.run_corner("ss", ["pt_ck12__clkinv_1", "sky130_fd_sc_hd__clkinv_1"])


def test_energy_holds_the_load_and_more(clkbuf_tt):
    load_energy_fj = clkbuf_tt["load_fF"] * 1.8 ** 2
    assert 0 < clkbuf_tt["energy_cycle_fJ"] - load_energy_fj < clkbuf_tt["energy_cycle_fJ"]


@pytest.mark.parametrize("corner, cell", [("tt", "pt_ck12__clkbuf_2"), ("ss", "pt_ck12__clkinv_1"), ("tt", MUX)])
def test_delays_agree_with_liberty(runs, corner, cell):
    """A second simulation of the bench against this run's Liberty, same slew and load,
    within 5% on each edge; clkinv_1's edges differ by about 20% at ss, so a swapped edge fails."""
    _, timing, _ = _liberty_arc(corner, cell)
    got = _run_of(runs, corner, cell)
    for edge in ("rise", "fall"):
        for figure, table in ((f"delay_{edge}_ps", f"cell_{edge}"), (f"transition_{edge}_ps", f"{edge}_transition")):
            value = _lookup(timing.get_groups(table)[0], compare.SLEW_NS, got["load_fF"] / 1000) * 1000
            assert got[figure] == pytest.approx(value, rel=0.05), (figure, got, value)


@pytest.mark.parametrize("corner, cell", [("tt", "pt_ck12__clkbuf_2"), ("ss", "pt_ck12__clkinv_1"), ("tt", MUX)])
def test_input_capacitance_agrees_with_liberty(runs, corner, cell):
    """The bench's input charge over swing (10 fF load) against the Liberty's pin capacitance
    (taken at the table's middle load), within 5% on each edge."""
    corner_row = next(c for c in ngspice.corners() if c.name == corner)
    lib = liberty.read(ROOT / "build" / "lib" / corner_row.liberty)
    pin = lib.get_groups("cell", cell)[0].get_groups("pin", BENCH_PINS[cell][0])[0]
    got = _run_of(runs, corner, cell)
    for edge in ("rise", "fall"):
        assert got[f"cin_{edge}_fF"] == pytest.approx(float(pin[f"{edge}_capacitance"]) * 1000, rel=0.05)


@pytest.mark.parametrize("cell", ["pt_ck12__clkbuf_2", MUX])
def test_energy_agrees_with_liberty(runs, cell):
    """Energy a cycle less the load's C V^2 against the Liberty's rise plus fall internal energy."""
    got = _run_of(runs, "tt", cell)
    corner, _, power = _liberty_arc("tt", cell)
    internal_fj = sum(_lookup(power.get_groups(kind)[0], compare.SLEW_NS, got["load_fF"] / 1000)
                      for kind in ("rise_power", "fall_power")) * 1000
    bench_fj = got["energy_cycle_fJ"] - got["load_fF"] * corner.vdd ** 2
    assert bench_fj == pytest.approx(internal_fj, rel=0.10), (bench_fj, internal_fj)


@pytest.mark.parametrize("corner, cell", [("tt", "sky130_fd_sc_hd__dfrtp_1"),
                                          ("ss_divider", "pt_ck12__clkdiv2_1")])
def test_divider_toggles_and_holds_its_load(runs, corner, cell):
    """Each Q edge within half a CLK period of its rise, and a CLK cycle's energy more than
    the half of the load's C V^2 that falls to it (Q moves once a CLK cycle)."""
    got = _run_of(runs, corner, cell)
    vdd = compare.CORNERS[corner[:2]].vdd
    for edge in ("rise", "fall"):
        assert 0 < got[f"clk_to_q_{edge}_ps"] < compare.CLK_PERIOD_NS / 2 * 1e3
    assert got["load_fF"] * vdd ** 2 / 2 < got["energy_clk_cycle_fJ"] < 10 * got["load_fF"] * vdd ** 2


def _netlists(folder, cells=("pt_ck12__clkdiv2_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__clkinv_1"),
              ports=None):
    """Empty subcircuits with the cells' ports, for runs whose ngspice is a stand-in."""
    ports = {"pt_ck12__clkdiv2_1": DIVIDER_PORTS, "sky130_fd_sc_hd__dfrtp_1": KIT_DIVIDER_PORTS,
             "sky130_fd_sc_hd__clkinv_1": "A VGND VNB VPB VPWR Y", MUX: MUX_PORTS,
             "sky130_fd_sc_hd__clkbuf_2": "A VGND VNB VPB VPWR X"} | (ports or {})
    for cell in cells:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {ports[cell]}\n.ends\n")
    return folder


def _lef_without_divider(tmp_path, monkeypatch):
    lef = tmp_path / "own.lef"
    lef.write_text("MACRO pt_ck12__clkinv_1\n  SIZE 1.38 BY 4.08 ;\nEND pt_ck12__clkinv_1\n")
    monkeypatch.setattr(compare, "OWN_LEF", lef)


def _divider_printout(i: int, q_rise_ns: float | None, q_fall_ns: float | None,
                      levels=(1.8, 0.0, 1.8), energy_j=1.2e-13) -> str:
    """What ngspice prints for divider number i in the window from 10.5 ns (tt); a Q edge
    given as None was never found, so ngspice prints no value for it."""
    values = {"cka": 10.602e-9, "ckb": 15.602e-9,
              "qu": None if q_rise_ns is None else q_rise_ns * 1e-9,
              "qd": None if q_fall_ns is None else q_fall_ns * 1e-9,
              "la": levels[0], "lb": levels[1], "lc": levels[2], "ec": energy_j}
    return "".join(f"{key}{i} = {value:e}\n" for key, value in values.items() if value is not None)


@pytest.mark.parametrize("rising_first", [False, True])
@pytest.mark.parametrize("rises_in_order", [True, False])
def test_clk_to_q_is_not_swapped(rising_first, rises_in_order):
    """Q rise 150 ps and Q fall 200 ps after their own CLK rises, whichever comes first in
    the window and in whatever order the CLK rises are given."""
    rises = [10.602e-9, 15.602e-9]
    first, second = rises
    q_rise, q_fall = ((first + 150e-12, second + 200e-12) if rising_first
                      else (second + 150e-12, first + 200e-12))
    got = compare.clk_to_q(rises if rises_in_order else rises[::-1], q_rise, q_fall, 2.5e-9)
    assert got == pytest.approx((150e-12, 200e-12))


def test_clk_to_q_limit():
    """A Q edge 1 ps inside half a period of its CLK rise counts, one 1 ps past it does not."""
    rises = [10e-9, 15e-9]
    assert compare.clk_to_q(rises, 10e-9 + 2.499e-9, 15e-9 + 0.1e-9, 2.5e-9)[0] == pytest.approx(2.499e-9)
    with pytest.raises(compare.MeasureError, match="Q rises at 12.5 ns, not within 2.5 ns"):
        compare.clk_to_q(rises, 10e-9 + 2.501e-9, 15e-9 + 0.1e-9, 2.5e-9)
    with pytest.raises(compare.MeasureError, match="Q falls at 9.9 ns, not within 2.5 ns"):
        compare.clk_to_q(rises, 15e-9 + 0.1e-9, 9.9e-9, 2.5e-9)


def test_clk_to_q_refuses_two_edges_after_one_rise():
    with pytest.raises(compare.MeasureError, match="rises and falls after the same CLK rise"):
        compare.clk_to_q([10e-9, 15e-9], 10.2e-9, 10.4e-9, 2.5e-9)


def test_divider_figures_and_kit_area(tmp_path, monkeypatch):
    """Stand-in ngspice for both dividers: figures and ratios from the printed times, the
    kit's area its flop's and its inverter's."""
    netlists = _netlists(tmp_path)
    decks = []
    printout = _divider_printout(0, 15.752, 10.802) + _divider_printout(1, 15.902, 10.952)
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: decks.append(deck) or (0, printout))
    result = compare.run_corner("tt", ["pt_ck12__clkdiv2_1", "sky130_fd_sc_hd__dfrtp_1"], netlists)
    own, kit = result["pt_ck12__clkdiv2_1"], result["sky130_fd_sc_hd__dfrtp_1"]
    assert (own["clk_to_q_rise_ps"], own["clk_to_q_fall_ps"]) == pytest.approx((150, 200))
    assert (kit["clk_to_q_rise_ps"], kit["clk_to_q_fall_ps"]) == pytest.approx((300, 350))
    assert own["energy_clk_cycle_fJ"] == pytest.approx(60)
    assert own["clk_to_q_rise_ratio"] == pytest.approx(0.5) and own["energy_ratio"] == pytest.approx(1)
    assert kit["area_um2"] == pytest.approx(9.2 * 2.72 + 1.38 * 2.72)
    # the kit's flop divides through its inverter; both by port name
    assert "x1 a1 d1 r1 0 0 vpb1 vpwr1 y1 sky130_fd_sc_hd__dfrtp_1" in decks[-1]
    assert "xf1 y1 0 0 vpb1 vpwr1 d1 sky130_fd_sc_hd__clkinv_1" in decks[-1]
    assert "x0 a0 y0 r0 0 0 vpb0 vpwr0 pt_ck12__clkdiv2_1" in decks[-1]


def test_divider_ports_are_wired_by_name(tmp_path, monkeypatch):
    netlists = _netlists(tmp_path, ports={"pt_ck12__clkdiv2_1": "VPWR Q VGND RESET_B VNB CLK VPB"})
    decks = []
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: decks.append(deck) or (0, _divider_printout(0, 10.8, 15.8)))
    compare.run_corner("tt", ["pt_ck12__clkdiv2_1"], netlists)
    assert "x0 vpwr0 y0 0 r0 0 a0 vpb0 pt_ck12__clkdiv2_1" in decks[0]


@pytest.mark.parametrize("q_rise_ns, q_fall_ns, levels, says", [
    (None, None, (0.0, 0.0, 0.0), "Q does not toggle .no Q rise in the window.: ngspice printed no qu0"),
    (10.752, 13.252, (0.0, 0.0, 0.0), "Q does not toggle on each CLK rise after reset"),
    (15.752, 10.802, (1.8, 0.9, 1.8), "Q does not toggle on each CLK rise after reset"),
])
def test_divider_that_does_not_toggle_fails(tmp_path, monkeypatch, capsys, q_rise_ns, q_fall_ns, levels, says):
    """Q stuck low, Q following CLK, and Q half way at the window's middle: no figure, and the run fails."""
    netlists = _netlists(tmp_path, cells=["pt_ck12__clkdiv2_1"])
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: (0, _divider_printout(0, q_rise_ns, q_fall_ns, levels)))
    argv = ["--corner", "tt", "--cells", "pt_ck12__clkdiv2_1", "--netlists", str(netlists)]
    assert compare.main(argv) == 1
    out, err = capsys.readouterr()
    assert "clk_to_q" not in out and "energy" not in out
    assert re.search(f"tt: pt_ck12__clkdiv2_1: every figure.*{says}", err)


@pytest.mark.parametrize("present, says", [
    (["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__clkinv_1"], "tt: pt_ck12__clkdiv2_1: every figure: no netlist"),
    (["pt_ck12__clkdiv2_1", "sky130_fd_sc_hd__clkinv_1"], "tt: sky130_fd_sc_hd__dfrtp_1: every figure: no netlist"),
    (["pt_ck12__clkdiv2_1", "sky130_fd_sc_hd__dfrtp_1"],
     "tt: sky130_fd_sc_hd__dfrtp_1: every figure: sky130_fd_sc_hd__clkinv_1: no netlist"),
])
def test_missing_divider_netlist_fails_naming_the_cell(tmp_path, monkeypatch, capsys, present, says):
    netlists = _netlists(tmp_path, cells=present)
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: pytest.fail("ngspice started"))
    argv = ["--corner", "tt", "--cells", "pt_ck12__clkdiv2_1", "sky130_fd_sc_hd__dfrtp_1",
            "--netlists", str(netlists)]
    assert compare.main(argv) == 1
    assert says in capsys.readouterr().err


def test_divider_without_reset_fails_naming_the_cell(tmp_path, monkeypatch):
    netlists = _netlists(tmp_path, ports={"pt_ck12__clkdiv2_1": "CLK Q VGND VNB VPB VPWR"})
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: pytest.fail("ngspice started"))
    with pytest.raises(compare.CompareError, match="tt: pt_ck12__clkdiv2_1: every figure: ports CLK Q VGND"):
        compare.run_corner("tt", ["pt_ck12__clkdiv2_1"], netlists)


def test_missing_area_is_reported_and_fails(tmp_path, monkeypatch, capsys):
    """Our divider not yet in the LEF: its figures are printed, the area is named missing,
    the run fails and writes no report."""
    (tmp_path / "netlists").mkdir()
    netlists = _netlists(tmp_path / "netlists")
    _lef_without_divider(tmp_path, monkeypatch)
    monkeypatch.setattr(compare, "JSON_DIR", tmp_path / "json")
    monkeypatch.setattr(compare, "commit", lambda: "0000000")
    printout = _divider_printout(0, 15.752, 10.802) + _divider_printout(1, 15.902, 10.952)
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: (0, printout))
    cells = ["--cells", "pt_ck12__clkdiv2_1", "sky130_fd_sc_hd__dfrtp_1", "--netlists", str(netlists)]

    assert compare.main(["--corner", "tt", *cells]) == 1
    out, err = capsys.readouterr()
    assert "tt.pt_ck12__clkdiv2_1.clk_to_q_rise_ps = 150" in out
    assert "tt.sky130_fd_sc_hd__dfrtp_1.area_um2 = 28.7776" in out
    assert f"tt: pt_ck12__clkdiv2_1: area_um2: no MACRO pt_ck12__clkdiv2_1 with a SIZE in {tmp_path / 'own.lef'}" in err
    assert "area_ratio" not in out

    report = tmp_path / "compare.md"
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: (0, printout if " tt\n" in deck else
                                                           printout.replace("1.800000e+00", "1.600000e+00")))
    assert compare.main(["--report", str(report), *cells]) == 1
    assert "no report written" in capsys.readouterr().err and not report.exists()


def test_kit_divider_whose_inverter_stops_ngspice_is_reported(tmp_path, monkeypatch):
    """A BSIM check in the kit divider's clkinv_1 (instance xf1) leaves the kit divider out."""
    netlists = _netlists(tmp_path)
    stop = "    model xf1.x0:phighvt_model.46 of device instance m.xf1.x0.msky130_fd_pr__pfet_01v8_hvt\n"
    answers = iter([(1, stop), (0, _divider_printout(0, 15.752, 10.802))])
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: next(answers))
    result = compare.run_corner("tt", ["pt_ck12__clkdiv2_1", "sky130_fd_sc_hd__dfrtp_1"], netlists)
    assert result["sky130_fd_sc_hd__dfrtp_1"]["not_simulated"].startswith("does not simulate at tt_027C_1v80")
    assert result["pt_ck12__clkdiv2_1"]["clk_to_q_fall_ps"] == pytest.approx(200)
    table = "\n".join(compare.format_table("tt", result))
    assert "| sky130_fd_sc_hd__dfrtp_1 + sky130_fd_sc_hd__clkinv_1 | 10 | does not simulate" in table
    assert "no ratio, sky130_fd_sc_hd__dfrtp_1 does not simulate" in table


def _buffer_printout(i: int, vdd: float = 1.8, **changed) -> str:
    """What ngspice prints for buffer or mux number i (non-inverting): 150 ps delays, 14.4 fF
    input C; a measurement given as None was never found, so ngspice prints no value for it,
    and one given as text is printed as it stands."""
    values = {"dr": 150e-12, "df": 160e-12, "tr": 55e-12, "tf": 48e-12, "e": 1.15e-13,
              "qr": -14.4e-15 * vdd, "qf": 14.4e-15 * vdd, "vr": vdd, "vf": 0.0} | changed
    return "".join(f"{key}{i} = {value if isinstance(value, str) else format(value, 'e')}\n"
                   for key, value in values.items() if value is not None)


def _ic_line(instance: str) -> str:
    nets = settings.load().cells[MUX].states["sel0"]
    return ".ic " + " ".join(f"v({instance}.{net})={level * 1.8:g}" for net, level in nets.items())


def test_mux_deck_beside_the_kit_buffer(tmp_path, monkeypatch):
    """Stand-in ngspice for the mux and the kit's clkbuf_2 at tt: one process, CLK0 driven by
    the buffer's ramp, the other inputs held, the start state of sel0 by .ic, the same load;
    the mux's ratios are taken against clkbuf_2 and sit in the buffers' tables."""
    netlists = _netlists(tmp_path, cells=[MUX, "sky130_fd_sc_hd__clkbuf_2"])
    decks = []
    printout = _buffer_printout(0) + _buffer_printout(1, dr=100e-12, e=1.0e-13)
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: decks.append(deck) or (0, printout))
    result = compare.run_corner("tt", [MUX, "sky130_fd_sc_hd__clkbuf_2"], netlists)
    (deck,) = decks
    lines = deck.splitlines()
    ramp = [line.split(" ", 3)[3] for line in lines if line.startswith("va")]
    assert len(ramp) == 2 and ramp[0] == ramp[1]
    assert {"vc0 c0 0 0", "vs0 s0 0 0", "vrb0 rb0 0 1.8"} <= set(lines)
    assert "x0 a0 c0 y0 rb0 s0 0 0 vpb0 vpwr0 pt_ck12__clkmux2_1" in lines
    assert "x1 a1 0 0 vpb1 vpwr1 y1 sky130_fd_sc_hd__clkbuf_2" in lines
    assert [line for line in lines if line.startswith(".ic")] == [_ic_line("x0")]
    assert lines.index(_ic_line("x0")) < lines.index(".control")
    assert {"cl0 y0 0 10f", "cl1 y1 0 10f"} <= set(lines)
    assert "meas tran dr0 trig v(a0) val=0.9 rise=1 targ v(y0) val=0.9 rise=1" in lines
    ngspice.check_tran(deck, "mux deck")

    mux = result[MUX]
    assert mux["delay_rise_ps"] == pytest.approx(150) and mux["cin_rise_fF"] == pytest.approx(14.4)
    assert mux["delay_rise_ratio"] == pytest.approx(1.5) and mux["energy_ratio"] == pytest.approx(1.15)
    assert mux["area_ratio"] == pytest.approx(mux["area_um2"] / result["sky130_fd_sc_hd__clkbuf_2"]["area_um2"])
    table = "\n".join(compare.format_table("tt", result))
    assert table.count("| sky130_fd_sc_hd__clkbuf_2 | 10 |") == 1
    assert "| pt_ck12__clkmux2_1 | 10 | 150.0 | 160.0 |" in table
    assert "| pt_ck12__clkmux2_1 | sky130_fd_sc_hd__clkbuf_2 | 1.50 | 1.00 | 1.15 |" in table


def test_bench_runs_clkbuf_2_once_for_both_rows():
    assert compare.CELLS.count("sky130_fd_sc_hd__clkbuf_2") == 1 and MUX in compare.CELLS


def test_mux_ports_are_wired_by_name(tmp_path, monkeypatch):
    netlists = _netlists(tmp_path, cells=[MUX], ports={MUX: "VPWR GCLK SEL VGND CLK1 RESET_B VNB CLK0 VPB"})
    decks = []
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: decks.append(deck) or (0, _buffer_printout(0)))
    compare.run_corner("tt", [MUX], netlists)
    assert "x0 vpwr0 y0 s0 0 c0 rb0 0 a0 vpb0 pt_ck12__clkmux2_1" in decks[0].splitlines()


@pytest.mark.parametrize("old, new, says", [
    ("pins = {CLK0 = 0, CLK1 = 0, SEL = 0, RESET_B = 1}", "pins = {CLK0 = 0, CLK1 = 1, SEL = 0, RESET_B = 1}",
     "states.sel0.pins: want CLK0 = 0, CLK1 = 0, RESET_B = 1, SEL = 0"),
    ("sa0 = 0, en0 = 1, sf0 = 0, ma1 = 0", "sa0 = 0, en0 = 0, sf0 = 0, ma1 = 0",
     "states.sel0: the enable of CLK0's flop does not start high"),
    ("sa0 = 0, en0 = 1, sf0 = 0, ma1 = 0", 'sa0 = 0, en0 = "1", sf0 = 0, ma1 = 0',
     "states.sel0.nets: want each name at 0 or 1"),
    ("[cell.pt_ck12__clkmux2_1.states.sel0]\n", "[cell.pt_ck12__clkmux2_1.states.sel0\n", "not TOML"),
    ("[cell.pt_ck12__clkmux2_1.states.sel0]\n", "[cell.pt_ck12__clkmux2_1.states.sel9]\n",
     "states must give sel0"),
])
def test_mux_start_state_that_is_garbled_fails(tmp_path, monkeypatch, capsys, old, new, says):
    """A sel0 in rules/char.toml that does not pass CLK0, or that the settings reader refuses:
    no ngspice, and the run fails naming the mux."""
    netlists = _netlists(tmp_path, cells=[MUX])
    monkeypatch.setattr(compare, "CHAR_SETTINGS", edited(tmp_path, old, new))
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: pytest.fail("ngspice started"))
    assert compare.main(["--corner", "tt", "--cells", MUX, "--netlists", str(netlists)]) == 1
    err = capsys.readouterr().err
    assert f"tt: {MUX}: every figure: {tmp_path / 'char.toml'}" in err and says in err


def test_mux_without_sel_fails_naming_the_cell(tmp_path, monkeypatch):
    netlists = _netlists(tmp_path, cells=[MUX], ports={MUX: "CLK0 CLK1 GCLK RESET_B VGND VNB VPB VPWR"})
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: pytest.fail("ngspice started"))
    with pytest.raises(compare.CompareError, match=f"tt: {MUX}: every figure: ports CLK0 CLK1 GCLK RESET_B VGND"):
        compare.run_corner("tt", [MUX], netlists)


def test_missing_mux_netlist_fails_naming_the_cell(tmp_path, monkeypatch):
    netlists = _netlists(tmp_path, cells=["sky130_fd_sc_hd__clkbuf_2"])
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: pytest.fail("ngspice started"))
    with pytest.raises(compare.CompareError, match=f"tt: {MUX}: every figure: no netlist"):
        compare.run_corner("tt", [MUX, "sky130_fd_sc_hd__clkbuf_2"], netlists)


@pytest.mark.parametrize("changed, says", [
    ({"df": None}, f"tt: {MUX}: delay_fall_ps: ngspice printed no df0"),
    ({"tr": "nan"}, f"tt: {MUX}: transition_rise_ps: ngspice printed tr0 = nan, not a number"),
    ({"vf": 0.9}, f"tt: {MUX}: every figure: output 0.900 V at the end of a half period, not settled to 0 V"),
    ({"vr": 0.0, "dr": None}, f"tt: {MUX}: delay_rise_ps: ngspice printed no dr0"),
])
def test_mux_with_a_missing_figure_or_no_settling_fails(tmp_path, monkeypatch, capsys, changed, says):
    """GCLK that does not follow CLK0, or a figure ngspice did not print: no figure, and the run fails."""
    netlists = _netlists(tmp_path, cells=[MUX])
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: (0, _buffer_printout(0, **changed)))
    assert compare.main(["--corner", "tt", "--cells", MUX, "--netlists", str(netlists)]) == 1
    out, err = capsys.readouterr()
    assert "delay" not in out and says in err


def test_report_says_how_the_mux_is_driven():
    text = compare.report({}, "command", "0000000", 1.0)
    assert "CLK1 and SEL are held low and RESET_B high" in text
    assert "state sel0 in `rules/char.toml`, set by `.ic`" in text
    assert "sky130_fd_sc_hd__clkbuf_2 is a buffer. It selects no clock and is not glitch-free" in text
