from __future__ import annotations

import re

import pytest

from benches import common, div2_duty
from benches.div2_duty import DutyError
from pulsetread import ngspice
from pulsetread.char import liberty
from pulsetread.char.settings import CharError
from pulsetread.rules import ROOT
from tables import arc_delays_ns, bilinear

CASES = ROOT / "tests" / "cases" / "div2_duty"
VDD = 1.8
AFTER_NS = 9.3
FIRST_RISE_NS = 10.7
EDGE_NS = 0.1


def square(highs_ns, period_ns=10.0, first_ns=FIRST_RISE_NS, vdd=VDD):
    """A Q with straight edges: one rise a period, each followed by a fall high_ns later."""
    times, volts = [0.0], [0.0]
    for k, high in enumerate(highs_ns):
        rise = first_ns + k * period_ns
        for t, v in ((rise - EDGE_NS / 2, 0.0), (rise + EDGE_NS / 2, vdd),
                     (rise + high - EDGE_NS / 2, vdd), (rise + high + EDGE_NS / 2, 0.0)):
            times.append(t)
            volts.append(v)
    times.append(times[-1] + period_ns)
    volts.append(0.0)
    return times, volts


def duty_of(highs_ns, **kw):
    times, volts = square(highs_ns, **kw)
    return div2_duty.duty_pct(times, volts, VDD, AFTER_NS, "test")


# crossings and the duty of one load

def test_flat_q_has_no_duty():
    with pytest.raises(DutyError, match=r"0 times .*0 rises, 0 falls.*does not toggle"):
        div2_duty.duty_pct([0.0, 50.0, 100.0], [0.0, 0.0, 0.0], VDD, AFTER_NS, "2ff")


def test_q_with_one_edge_has_no_duty():
    times, volts = [0.0, 10.65, 10.75, 100.0], [0.0, 0.0, VDD, VDD]
    with pytest.raises(DutyError, match=r"1 times .*1 rises, 0 falls.*need 10 rises"):
        div2_duty.duty_pct(times, volts, VDD, AFTER_NS, "max")


def test_one_period_short_fails_and_enough_passes():
    with pytest.raises(DutyError, match="9 rises"):
        duty_of([5.0] * 9)
    assert duty_of([5.0] * 10) == pytest.approx(50.0, abs=1e-9)


def test_edges_before_reset_release_do_not_count():
    with pytest.raises(DutyError, match="9 rises"):
        duty_of([5.0] * 10, first_ns=AFTER_NS - 1.0)


@pytest.mark.parametrize("high_ns, duty", [(5.2, 52.0), (4.8, 48.0), (5.0, 50.0)])
def test_unequal_high_and_low(high_ns, duty):
    assert duty_of([high_ns] * 10) == pytest.approx(duty, abs=1e-9)


def test_first_period_after_release_is_skipped():
    assert duty_of([3.0] + [5.2] * 9) == pytest.approx(52.0, abs=1e-9)
    assert duty_of([5.2] * 9 + [3.0]) == pytest.approx(52.0, abs=1e-9)
    assert duty_of([5.2] * 8 + [3.0, 5.2]) == pytest.approx(49.25, abs=1e-9)


@pytest.mark.parametrize("period_ns, passes", [(10.09, True), (10.11, False), (9.91, True), (9.89, False)])
def test_period_just_inside_and_outside_the_tolerance(period_ns, passes):
    if passes:
        assert duty_of([period_ns / 2] * 10, period_ns=period_ns) == pytest.approx(50.0, abs=1e-9)
    else:
        with pytest.raises(DutyError, match="does not divide CLK by 2"):
            duty_of([period_ns / 2] * 10, period_ns=period_ns)


def test_q_at_the_clock_rate_fails():
    with pytest.raises(DutyError, match="does not divide CLK by 2"):
        duty_of([2.5] * 20, period_ns=5.0)


# the worse of the two loads

@pytest.mark.parametrize("highs, worse_duty", [((5.2, 4.95), 52.0), ((4.8, 5.05), 48.0), ((5.1, 4.85), 48.5)])
@pytest.mark.parametrize("swap", [False, True])
def test_worse_of_two_loads_in_both_orders(highs, worse_duty, swap):
    names = ("max", "2ff") if swap else ("2ff", "max")
    duties = {name: duty_of([high] * 10) for name, high in zip(names, highs)}
    load, value = div2_duty.worse(duties)
    assert value == pytest.approx(worse_duty, abs=1e-9)
    assert load == names[0 if abs(highs[0] - 5.0) > abs(highs[1] - 5.0) else 1]


@pytest.mark.parametrize("duties", [{"2ff": 52.0, "max": 48.0}, {"max": 48.0, "2ff": 52.0}])
def test_worse_on_a_tie_takes_the_lower(duties):
    assert div2_duty.worse(duties) == ("max", 48.0)


def test_worse_refuses_no_load_and_nan():
    with pytest.raises(DutyError, match="no load"):
        div2_duty.worse({})
    with pytest.raises(DutyError, match="not a number"):
        div2_duty.worse({"2ff": 50.0, "max": float("nan")})


# the deck

PORTS = "CLK Q RESET_B VGND VNB VPB VPWR"


def _cell(tmp_path, ports=PORTS, body="r1 Q VGND 1k"):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt pt_ck12__clkdiv2_1 {ports}\n{body}\n.ends\n")
    return path


def test_deck_stimulus_loads_and_step(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    text = div2_duty.deck(tmp_path / "h.spice", _cell(tmp_path, "VPWR Q CLK RESET_B VNB VGND VPB"), 1.6, 123.0)
    assert "set num_threads=1" in text.split(".control")[1]
    assert re.search(r"(?m)^tran 0\.001n \S+n 0 0\.01n$", text)
    assert re.search(r"(?m)^cl0 q0 0 2f$", text) and re.search(r"(?m)^cl1 q1 0 123f$", text)
    assert re.search(r"(?m)^x0 vpwr q0 clk rb 0 0 vpwr pt_ck12__clkdiv2_1$", text)
    assert re.search(r"(?m)^x1 vpwr q1 clk rb 0 0 vpwr pt_ck12__clkdiv2_1$", text)
    pulse = re.search(r"(?m)^vclk clk 0 pulse\((.*)\)$", text)[1].split()
    low, high, delay, rise, fall, width, period = (float(word.rstrip("n")) for word in pulse)
    assert (low, high, period) == (0.0, 1.6, 5.0)
    assert rise == fall == pytest.approx(0.05 / 0.6, abs=1e-5)
    # 50% points half a period apart
    assert width + rise == pytest.approx(2.5, abs=1e-5)
    # RESET_B's 50% point in a clock low phase, its ramp clear of both clock ramps
    release = div2_duty.release_ns()
    phase = (release - delay - rise / 2) % period
    assert 2.5 + rise < phase < 5.0 - rise
    assert div2_duty.end_ns() > delay + rise / 2 + (release // period + 1 + 2 * 9) * period + 1.0


def test_deck_refuses_other_ports(tmp_path):
    with pytest.raises(CharError, match="ports"):
        div2_duty.deck(tmp_path / "h.spice", _cell(tmp_path, "CLK Q VGND VNB VPB VPWR"), 1.8, 181.0)


# the command, end to end, on stand-in cells that need no models

def _run_main(monkeypatch, tmp_path, netlist, capsys):
    (tmp_path / "h.spice").write_text("* no models: the stand-in cells have no transistors\n")
    for key, value in {"DIR": tmp_path / "run", "HEADER": tmp_path / "h.spice", "NETLIST": netlist,
                       "CORNER": "tt", "VDD": "1.8"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    (tmp_path / "run").mkdir(exist_ok=True)
    code = div2_duty.main(["--lib-dir", str(CASES)])
    return code, *capsys.readouterr()


def test_command_fails_on_a_q_that_never_toggles(monkeypatch, tmp_path, capsys):
    code, out, err = _run_main(monkeypatch, tmp_path, _cell(tmp_path), capsys)
    assert code == 1
    assert "duty" not in out
    assert "load 2ff: Q crossed 50% 0 times" in err and "does not toggle" in err


def test_command_fails_on_an_ngspice_error(monkeypatch, tmp_path, capsys):
    code, out, err = _run_main(monkeypatch, tmp_path, _cell(tmp_path, body="xbad Q VGND no_such_cell"), capsys)
    assert code == 1
    assert "duty" not in out
    assert "ngspice" in err


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert div2_duty.main([]) == 1
    out, err = capsys.readouterr()
    assert "duty" not in out and "SIGNOFF_DIR" in err


def test_command_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    code, out, err = _run_main(monkeypatch, tmp_path, tmp_path / "none.spice", capsys)
    assert code == 1 and "duty" not in out and "no file" in err


# the bench against the Liberty, at tt 27 C

def test_bilinear_reads_a_plane_exactly_and_stays_inside():
    xs, ys = [0.01, 0.05, 0.2], [0.001, 0.004, 0.01]
    plane = [[1 + 2 * x + 3 * y + 5 * x * y for y in ys] for x in xs]
    for x, y in ((0.01, 0.001), (0.2, 0.01), (0.03, 0.002), (0.05, 0.004), (0.1, 0.009)):
        assert bilinear(xs, ys, plane, x, y) == pytest.approx(1 + 2 * x + 3 * y + 5 * x * y, abs=1e-12)
    with pytest.raises(ValueError):
        bilinear(xs, ys, plane, 0.009, 0.002)
    with pytest.raises(ValueError):
        bilinear(xs, ys, plane, 0.05, 0.0101)


def test_duty_hand_calculation(tmp_path):
    corner = next(c for c in ngspice.corners() if c.name == "tt")
    lib_path = ROOT / "build" / "lib" / corner.liberty
    netlist = ROOT / "build" / "extracted" / f"{div2_duty.CELL}.spice"
    assert lib_path.is_file(), f"no Liberty {lib_path} (make lib)"
    assert netlist.is_file(), f"no extracted netlist {netlist} (make extract)"
    assert (corner.process, corner.temp, corner.vdd) == ("tt", 27.0, 1.8)

    rise_ns, fall_ns = arc_delays_ns(liberty.read(lib_path), div2_duty.CELL, "Q", "CLK", div2_duty.SLEW_NS,
                                     div2_duty.LIGHT_LOAD_FF / 1000, "rising_edge")
    hand = 50.0 + (fall_ns - rise_ns) / (2 * div2_duty.CLK_PERIOD_NS) * 100.0

    (tmp_path / "header.spice").write_text(common.kit_header(corner, "div2_duty"))
    duties = div2_duty.simulate(tmp_path / "header.spice", netlist, corner.vdd,
                                common.max_capacitance_ff(lib_path, div2_duty.CELL, div2_duty.OUTPUT), tmp_path)
    assert duties["2ff"] == pytest.approx(hand, abs=0.1), (
        f"bench {duties['2ff']:.4f}%, Liberty clk-to-Q rise {rise_ns * 1000:.1f} ps, "
        f"fall {fall_ns * 1000:.1f} ps, hand {hand:.4f}%")
