from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..ngspice import COUNT, Corner, preamble, tran
from .settings import CharError, Settings

LEAD_NS = 0.1
ABSTOL_A = 1e-12         # ngspice's default, written into the level deck


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    unate: str      # positive_unate | negative_unate


def arcs_of(function: dict[str, str]) -> list[Arc]:
    """One-input combinational arcs: "A" gives a positive arc, "!A" a negative one."""
    arcs = []
    for out, expr in function.items():
        m = re.fullmatch(r"\s*(!?)\s*\(?\s*([A-Za-z_]\w*)\s*\)?\s*", expr)
        if not m:
            raise CharError(f"function {out} = {expr!r}: only a one-input buffer or inverter is characterised yet")
        arcs.append(Arc(m[2], out, "negative_unate" if m[1] else "positive_unate"))
    if len({a.input for a in arcs}) != 1 or len(arcs) != 1:
        raise CharError(f"function {function}: one input and one output per cell are characterised yet")
    return arcs


@dataclass
class Point:
    slew_ns: float
    load_ff: float
    ramp_ns: float          # 0 to 100% of the input ramp
    half_ns: float          # each half-period
    step_ns: float          # largest time step

    def edges(self):
        """(start of the rising input ramp, start of the falling one)."""
        return LEAD_NS, LEAD_NS + self.half_ns


# The largest time step of every table transient. Against the former step (the ramp / 25 or the
# half-period / 1000, 0.2 ps at least) it moved no delay or transition of clkinv_1, clkbuf_2 or
# clkbuf_4 by more than 0.64 ps at tt or ss, where 10 ps moved them by up to 2.1 ps, and it takes
# 190 thousand time points a corner for the three cells instead of 466 thousand.
STEP_NS = 0.005


def plan(settings: Settings, cell: str) -> list[list[Point]]:
    """The transient of each (slew, load) point: its ramp, half-period and time step."""
    lo, hi = settings.slew_pct
    loads = settings.loads_ff(cell)
    top = loads[-1]
    grid = []
    for slew in settings.slews_ns:
        ramp = slew * 100.0 / (hi - lo)
        row = []
        for load in loads:
            # the output's own transition grows with load; 2 x max_transition at the top load
            # bounds the slow corners seen here, and the settle check catches a short window
            out = 2 * settings.max_transition_ns * load / top
            half = 1.5 * ramp + 3 * out + 0.3
            row.append(Point(slew, load, ramp, float(f"{half:.6g}"), STEP_NS))
        grid.append(row)
    return grid


def _tag(i: int, j: int) -> str:
    return f"{i}_{j}"


def cell_preamble(cell: str, netlist: Path, corner: Corner, lib: Path | None = None) -> list[str]:
    return preamble(f"pt_ck12 characterisation: {cell} at {corner.name}", corner, [netlist], lib)


def _preamble(cell: str, netlist: Path, corner: Corner, lib: Path | None) -> list[str]:
    return cell_preamble(cell, netlist, corner, lib) + [f"vpwr vpwr 0 {corner.vdd:g}", f"vpb vpb 0 {corner.vdd:g}"]


def deck(cell: str, netlist: Path, ports: list[str], arc: Arc, corner: Corner,
         settings: Settings, lib: Path | None = None) -> str:
    vdd = corner.vdd
    lo, hi = (p / 100 * vdd for p in settings.slew_pct)
    vth = settings.delay_pct / 100 * vdd
    nodes = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0",
             arc.input: "in", arc.output: "out"}
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise CharError(f"{cell}: ports {missing} have no role in the arc {arc.input} -> {arc.output}")
    lines = _preamble(cell, netlist, corner, lib) + [
             "vin in 0 dc 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)",
             f"xdut {' '.join(nodes[p] for p in ports)} {cell}",
             "cl out 0 1f",
             ".control",
             "set num_threads=1"]
    out_edge_a = "rise" if arc.unate == "positive_unate" else "fall"
    out_edge_b = "fall" if out_edge_a == "rise" else "rise"
    for i, row in enumerate(plan(settings, cell)):
        for j, p in enumerate(row):
            t = _tag(i, j)
            ta, tb = p.edges()
            end = float(f"{tb + p.half_ns:.6g}")
            pwl = f"0 0 {ta:g}n 0 {ta + p.ramp_ns:.6g}n {vdd:g} {tb:.6g}n {vdd:g} {tb + p.ramp_ns:.6g}n 0"
            lines += [f"alter @vin[pwl] = [ {pwl} ]",
                      f"alter cl = {p.load_ff:g}f",
                      tran(p.step_ns, end, p.step_ns)]
            for edge, in_edge in ((out_edge_a, "rise"), (out_edge_b, "fall")):
                first, last = (lo, hi) if edge == "rise" else (hi, lo)
                lines += [f"meas tran d{edge}_{t} trig v(in) val={vth:g} {in_edge}=1 targ v(out) val={vth:g} {edge}=1",
                          f"meas tran s{edge}_{t} trig v(out) val={first:g} {edge}=1 targ v(out) val={last:g} {edge}=1"]
            for half, (t0, t1) in (("a", (ta, tb)), ("b", (tb, end))):
                lines += [f"meas tran qp{half}_{t} integ i(vpwr) from={t0:.6g}n to={t1:.6g}n",
                          f"meas tran qb{half}_{t} integ i(vpb) from={t0:.6g}n to={t1:.6g}n",
                          f"meas tran v{half}_{t} find v(out) at={t1 - p.step_ns:.6g}n"]
                if i == j == len(row) // 2:
                    # pin capacitance comes from the middle point alone
                    lines.append(f"meas tran qi{half}_{t} integ i(vin) from={t0:.6g}n to={t1:.6g}n")
            lines.append("destroy all")
    for state, level in (("0", 0), ("1", vdd)):
        lines += [f"alter vin dc = {level:g}", "op", f"let leak{state} = i(vpwr) + i(vpb)",
                  f"let vout{state} = v(out)", f"print leak{state}", f"print vout{state}", "destroy all"]
    lines += [COUNT, ".endc", ".end", ""]
    return "\n".join(lines)


def level_deck(cell: str, netlist: Path, ports: list[str], output: str, corner: Corner,
               lib: Path | None = None) -> str:
    """One operating point of a constant-output cell: its output level and supply current."""
    nodes = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0", output: "out"}
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise CharError(f"{cell}: ports {missing} are neither supplies nor the output {output}")
    lines = _preamble(cell, netlist, corner, lib) + [
             f".option abstol={ABSTOL_A:g}",
             f"xdut {' '.join(nodes[p] for p in ports)} {cell}",
             ".control",
             "set num_threads=1",
             "op",
             "let leak = i(vpwr) + i(vpb)",
             "let vout = v(out)",
             "print leak",
             "print vout",
             COUNT,
             ".endc", ".end", ""]
    return "\n".join(lines)
