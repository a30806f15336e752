import numpy as np
import pytest

from pulsetread import ngspice
from pulsetread.char import liberty
from pulsetread.rules import ROOT

CELL = "pt_ck12__clkmux2_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
PINS = ("CLK0", "CLK1", "GCLK", "RESET_B", "SEL")
SLEW_NS = 0.1225
RAMP_NS = SLEW_NS / 0.6
FALL_NS = 3.0
END_NS = 6.0
# storage nodes of each side: master input, its NAND, its feedback, slave input, enable, feedback
STORES = ("ma", "mb", "mf", "sa", "en", "sf")


def state(m0, en0, m1, en1):
    levels = {}
    for side, m, en in ((0, m0, en0), (1, m1, en1)):
        levels |= {f"ma{side}": m, f"mb{side}": 1 - m, f"mf{side}": m, f"sa{side}": 1 - en,
                   f"en{side}": en, f"sf{side}": 1 - en}
    return levels


def table(lib, pin, related, kind, name):
    p = lib.get_groups("cell", CELL)[0].get_groups("pin", pin)[0]
    for t in p.get_groups("timing"):
        if str(t["timing_type"]).strip('"') == kind and str(t["related_pin"]).strip('"') == related:
            return np.atleast_2d(t.get_groups(name)[0].get_array("values"))
    raise AssertionError(f"{pin} {kind} against {related}: no {name}")


def power(lib, pin, name):
    p = lib.get_groups("cell", CELL)[0].get_groups("pin", pin)[0]
    (group,) = p.get_groups("internal_power")
    return float(np.ravel(group.get_groups(name)[0].get_array("values"))[3])


def edge(at, low_to_high, vdd):
    a, b = (0.0, vdd) if low_to_high else (vdd, 0.0)
    return [(0, a), (at - RAMP_NS / 2, a), (at + RAMP_NS / 2, b)]


def pulse(start, width, vdd):
    """A high pulse whose 50% points lie `width` apart from `start`."""
    return [(0, 0), (start - RAMP_NS / 2, 0), (start + RAMP_NS / 2, vdd), (start + width - RAMP_NS / 2, vdd),
            (start + width + RAMP_NS / 2, 0)]


def level(v, vdd):
    return [(0, v * vdd), (1, v * vdd)]


# figures that signoff's arcs check leaves unsimulated, and one input energy, each against a
# deck written apart from the characteriser, at tt and the middle slew: a little inside the
# figure the flop must do as it says, well outside it must not
@pytest.fixture(scope="module")
def second():
    corner = ngspice.typical(ngspice.corners())
    vdd = corner.vdd
    lib = liberty.read(ROOT / "build" / "lib" / corner.liberty)
    mid = (1, 1)
    setup_sel = table(lib, "SEL", "CLK1", "setup_falling", "rise_constraint")[mid]
    hold_sel = table(lib, "SEL", "CLK0", "hold_falling", "rise_constraint")[mid]
    setup_rb = table(lib, "RESET_B", "CLK0", "setup_falling", "rise_constraint")[mid]
    high = float(np.ravel(table(lib, "CLK0", "CLK0", "min_pulse_width", "rise_constraint"))[1])
    energy = power(lib, "SEL", "rise_power")

    clock_high = [(0, vdd), (1, vdd)]
    clock_falls = edge(FALL_NS, False, vdd)
    # instance: (sources by pin, start state, enable watched, level it must end at)
    cases = {
        # SEL rises before CLK1 falls, CLK0 high with master 0 holding the opposing 1 (TR-6)
        "setup_in": ({"CLK0": clock_high, "CLK1": clock_falls, "SEL": edge(FALL_NS - 1.1 * setup_sel, True, vdd),
                      "RESET_B": level(1, vdd)}, state(1, 0, 0, 0), "en1", 1),
        "setup_out": ({"CLK0": clock_high, "CLK1": clock_falls, "SEL": edge(FALL_NS - 0.5 * setup_sel, True, vdd),
                       "RESET_B": level(1, vdd)}, state(1, 0, 0, 0), "en1", 0),
        # SEL rises around CLK0's fall with CLK1 low: late enough, flop 0 keeps the 1 it sampled
        "hold_in": ({"CLK0": clock_falls, "CLK1": level(0, vdd), "SEL": edge(FALL_NS + hold_sel + 0.03, True, vdd),
                     "RESET_B": level(1, vdd)}, state(1, 0, 0, 0), "en0", 1),
        "hold_out": ({"CLK0": clock_falls, "CLK1": level(0, vdd), "SEL": edge(FALL_NS + 2 * hold_sel - 0.15, True, vdd),
                      "RESET_B": level(1, vdd)}, state(1, 0, 0, 0), "en0", 0),
        # RESET_B released before CLK0's fall: flop 0 takes its 1; released after, it stays cleared
        "release_in": ({"CLK0": clock_falls, "CLK1": level(0, vdd), "SEL": level(0, vdd),
                        "RESET_B": edge(FALL_NS - setup_rb - 0.02, True, vdd)}, state(0, 0, 0, 0), "en0", 1),
        "release_out": ({"CLK0": clock_falls, "CLK1": level(0, vdd), "SEL": level(0, vdd),
                         "RESET_B": edge(FALL_NS - setup_rb + 0.1, True, vdd)}, state(0, 0, 0, 0), "en0", 0),
        # a CLK0 high pulse from the cleared state, SEL low: flop 0 must take its 1
        "high_in": ({"CLK0": pulse(1.0, 1.1 * high, vdd), "CLK1": level(0, vdd), "SEL": level(0, vdd),
                     "RESET_B": level(1, vdd)}, state(0, 0, 0, 0), "en0", 1),
        "high_out": ({"CLK0": pulse(1.0, 0.5 * high, vdd), "CLK1": level(0, vdd), "SEL": level(0, vdd),
                      "RESET_B": level(1, vdd)}, state(0, 0, 0, 0), "en0", 0),
        # SEL rises with both clocks low and CLK0 selected: GCLK stays low
        "energy": ({"CLK0": level(0, vdd), "CLK1": level(0, vdd), "SEL": edge(2.0, True, vdd),
                    "RESET_B": level(1, vdd)}, state(1, 1, 0, 0), "en0", 1),
    }
    lines = ngspice.preamble("pt_ck12 clkmux2_1 second simulation", corner, [NETLIST])
    measures = []
    for k, (sources, start, enable, _) in cases.items():
        nodes = {"VGND": "0", "VNB": "0", "VPWR": f"vp_{k}", "VPB": f"vp_{k}", "GCLK": f"g_{k}"}
        lines.append(f"vpwr_{k} vp_{k} 0 {vdd:g}")
        for pin, points in sources.items():
            nodes[pin] = f"{pin.lower()}_{k}"
            lines.append(f"v{pin.lower()}_{k} {nodes[pin]} 0 pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")")
        lines += [f"x{k} {' '.join(nodes[p] for p in ('CLK0', 'CLK1', 'GCLK', 'RESET_B', 'SEL', 'VGND', 'VNB', 'VPB', 'VPWR'))} {CELL}",
                  f"c_{k} g_{k} 0 2f",
                  ngspice.initial(start, vdd, f"x{k}")]
        measures.append(f"meas tran e_{k} find v(x{k}.{enable}) at={END_NS - 0.05}n")
    measures += [f"meas tran q_edge integ i(vpwr_energy) from=1.5n to=3.5n",
                 f"meas tran q_rest integ i(vpwr_energy) from=4.0n to=6.0n",
                 f"meas tran g_max max v(g_energy) from=1.5n to=3.5n"]
    lines += [".control", ngspice.tran(0.01, END_NS, 0.01), *measures, "quit", ".endc", ".end", ""]
    run = ngspice.run("\n".join(lines), name="mux_second_sim")
    return {"vdd": vdd, "cases": cases, "values": run.values, "energy_pj": energy}


@pytest.mark.parametrize("k", ["setup_in", "setup_out", "hold_in", "hold_out", "release_in", "release_out",
                               "high_in", "high_out"])
def test_flop_does_as_the_figure_says(second, k):
    vdd, (_, _, enable, want) = second["vdd"], second["cases"][k]
    got = second["values"][f"e_{k}"]
    assert abs(got - want * vdd) < 0.1 * vdd, f"{k}: {enable} ends at {got:.3f} V, want {want * vdd:g} V"


def test_sel_rise_energy_against_a_second_simulation(second):
    vals, vdd = second["values"], second["vdd"]
    assert vals["g_max"] < 0.1 * vdd, "GCLK moved during the SEL edge"
    # supply energy over the edge, less the same window at rest
    edge_pj = -vdd * (vals["q_edge"] - vals["q_rest"]) * 1e12
    assert edge_pj == pytest.approx(second["energy_pj"], rel=0.35)
