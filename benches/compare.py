#!/usr/bin/env python3
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # run as a script from benches/

from pulsetread import ngspice  # noqa: E402
from pulsetread.char import settings  # noqa: E402
from pulsetread.char.netlist import subckt_ports  # noqa: E402
from pulsetread.char.settings import CharError  # noqa: E402
from pulsetread.ngspice import SimError  # noqa: E402

NETLISTS = ROOT / "build" / "extracted"
OWN_LEF = ROOT / "lef" / "pt_ck12.lef"
JSON_DIR = ROOT / "build" / "compare"
COMMAND = ".venv/bin/python benches/compare.py"

SLEW_NS = 0.1224745  # input 20-80%
RAMP_NS = SLEW_NS / 0.6  # input 0-100%
HALF_PERIOD_NS = 4.0
RISE_NS = 0.5  # input edges start here
FALL_NS = RISE_NS + HALF_PERIOD_NS
END_NS = FALL_NS + HALF_PERIOD_NS
MAX_STEP_PS = 5
SETTLED_SHARE = 0.01  # of vdd, at the end of each half period

# divider rows: a 200 MHz CLK from RISE_NS, RESET_B released in a low phase
CLK_PERIOD_NS = 5.0
RELEASE_NS = RISE_NS + 3.5
WINDOW_NS = RISE_NS + 2 * CLK_PERIOD_NS  # two CLK cycles from the third rise, Q high
WINDOW_END_NS = WINDOW_NS + 2 * CLK_PERIOD_NS

# measurement -> the figure it makes
MEASURED = {"dr": "delay_rise_ps", "df": "delay_fall_ps", "tr": "transition_rise_ps",
            "tf": "transition_fall_ps", "e": "energy_cycle_fJ", "qr": "cin_rise_fF",
            "qf": "cin_fall_fF", "vr": "output settled before the falling input",
            "vf": "output settled at the end"}
DIVIDER_MEASURED = {"cka": "every figure, first CLK rise of the window",
                    "ckb": "every figure, second CLK rise of the window",
                    "qu": "every figure, Q does not toggle (no Q rise in the window)",
                    "qd": "every figure, Q does not toggle (no Q fall in the window)",
                    "la": "Q at the window's start", "lb": "Q at the window's middle",
                    "lc": "Q at the window's end", "ec": "energy_clk_cycle_fJ"}


class Pair(NamedTuple):
    own: str
    kit: str
    load_ff: float


PAIRS = (
    Pair("pt_ck12__clkinv_1", "sky130_fd_sc_hd__clkinv_1", 10.0),
    Pair("pt_ck12__clkbuf_2", "sky130_fd_sc_hd__clkbuf_2", 10.0),
    Pair("pt_ck12__clkbuf_4", "sky130_fd_sc_hd__clkbuf_4", 20.0),
)
# the kit's flop divides through its own clkinv_1 (Q to A, Y to D)
DIVIDER = Pair("pt_ck12__clkdiv2_1", "sky130_fd_sc_hd__dfrtp_1", 10.0)
FEEDBACK = "sky130_fd_sc_hd__clkinv_1"
DIVIDER_PORTS = {DIVIDER.own: ("CLK", "Q", "RESET_B", "VGND", "VNB", "VPB", "VPWR"),
                 DIVIDER.kit: ("CLK", "D", "Q", "RESET_B", "VGND", "VNB", "VPB", "VPWR")}
AREA_PARTS = {DIVIDER.kit: (DIVIDER.kit, FEEDBACK)}
# the mux starts in STATE of rules/char.toml, whose pin levels must be CLK0 low and MUX_HELD
MUX = Pair("pt_ck12__clkmux2_1", "sky130_fd_sc_hd__clkbuf_2", 10.0)
MUX_PORTS = ("CLK0", "CLK1", "GCLK", "RESET_B", "SEL", "VGND", "VNB", "VPB", "VPWR")
MUX_CLOCK = "CLK0"
MUX_HELD = {"CLK1": 0, "RESET_B": 1, "SEL": 0}
STATE = "sel0"
CHAR_SETTINGS = settings.SETTINGS
ROWS = (*PAIRS, MUX)

CELLS = tuple(dict.fromkeys(name for pair in (*ROWS, DIVIDER) for name in (pair.own, pair.kit)))
OWN_CELLS = {pair.own for pair in (*ROWS, DIVIDER)}
LOAD_FF = {name: pair.load_ff for pair in (*ROWS, DIVIDER) for name in (pair.own, pair.kit)}
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR")

CORNERS = {c.name: c for c in ngspice.corners()}

# simulated figures of the report: key, heading, format
COLUMNS = (("delay_rise_ps", "delay rise (ps)", ".1f"), ("delay_fall_ps", "delay fall (ps)", ".1f"),
           ("transition_rise_ps", "transition rise (ps)", ".1f"),
           ("transition_fall_ps", "transition fall (ps)", ".1f"),
           ("energy_cycle_fJ", "energy a cycle (fJ)", ".2f"),
           ("cin_rise_fF", "input C rise (fF)", ".3f"), ("cin_fall_fF", "input C fall (fF)", ".3f"))
RATIOS = (("delay_rise_ratio", "delay_rise_ps"), ("delay_fall_ratio", "delay_fall_ps"),
          ("energy_ratio", "energy_cycle_fJ"), ("area_ratio", "area_um2"))
DIVIDER_COLUMNS = (("clk_to_q_rise_ps", "CLK to Q rise (ps)", ".1f"),
                   ("clk_to_q_fall_ps", "CLK to Q fall (ps)", ".1f"),
                   ("energy_clk_cycle_fJ", "energy a CLK cycle (fJ)", ".2f"))
DIVIDER_RATIOS = (("clk_to_q_rise_ratio", "clk_to_q_rise_ps"),
                  ("clk_to_q_fall_ratio", "clk_to_q_fall_ps"),
                  ("energy_ratio", "energy_clk_cycle_fJ"), ("area_ratio", "area_um2"))


class CompareError(RuntimeError):
    pass


class MeasureError(ValueError):
    pass


class Cell(NamedTuple):
    name: str
    netlist: Path
    ports: tuple[str, ...]
    feedback: Cell | None = None
    start_nets: dict[str, int] | None = None    # internal net -> 0 or 1, by .ic

    @property
    def inverting(self) -> bool:
        return self.ports[-1] == "Y"

    @property
    def divider(self) -> bool:
        return self.name in DIVIDER_PORTS

    @property
    def mux(self) -> bool:
        return self.name == MUX.own


def kit_lef() -> Path:
    return ngspice.kit_lib().parents[2] / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def lef_areas(path: Path) -> dict[str, float]:
    """MACRO name -> SIZE width x height in um^2."""
    areas, macro = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[macro] = float(words[1]) * float(words[3])
        elif macro and words[:2] == ["END", macro]:
            macro = None
    return areas


def mux_start(path: Path | None = None) -> dict[str, int]:
    """Internal net -> level of the mux's STATE in rules/char.toml, a state in which CLK0
    passes to GCLK; CharError otherwise."""
    path = path or CHAR_SETTINGS
    setup = settings.load(path).cells.get(MUX.own)
    if setup is None or setup.mux is None:
        raise CharError(f"{path}: no [cell.{MUX.own}] with a mux")
    nets, pins = setup.states[STATE], setup.pins[STATE]
    levels = {MUX_CLOCK: 0, **MUX_HELD}
    if pins != levels:
        raise CharError(f"{path}: cell.{MUX.own}.states.{STATE}.pins: want "
                        f"{', '.join(f'{pin} = {level}' for pin, level in levels.items())}")
    clocks, enables = setup.mux["clocks"], setup.mux["enables"]
    if MUX_CLOCK not in clocks or nets[enables[clocks.index(MUX_CLOCK)]] != 1:
        raise CharError(f"{path}: cell.{MUX.own}.states.{STATE}: the enable of {MUX_CLOCK}'s flop "
                        f"does not start high")
    return dict(nets)


def read_cell(name: str, netlists: Path) -> Cell:
    """The extracted netlist of name, its ports checked; CompareError if unusable."""
    path = (netlists / f"{name}.spice").resolve()  # ngspice runs in a temporary folder
    if not path.is_file():
        raise CompareError(f"{name}: every figure: no netlist {path} "
                           f"(make gds, then signoff extract signoff/pt_ck12.toml {name})")
    try:
        ports = tuple(subckt_ports(path, name))
    except CharError as e:
        raise CompareError(f"{name}: every figure: {e}") from None
    if name == MUX.own:
        if sorted(ports) != sorted(MUX_PORTS):
            raise CompareError(f"{name}: every figure: ports {' '.join(ports)} in {path}, "
                               f"not {' '.join(MUX_PORTS)} in any order")
        try:
            return Cell(name, path, ports, start_nets=mux_start())
        except CharError as e:
            raise CompareError(f"{name}: every figure: {e}") from None
    if name in DIVIDER_PORTS:
        want = DIVIDER_PORTS[name]
        if sorted(ports) != sorted(want):
            raise CompareError(f"{name}: every figure: ports {' '.join(ports)} in {path}, "
                               f"not {' '.join(want)} in any order")
        if name != DIVIDER.kit:
            return Cell(name, path, ports)
        try:
            feedback = read_cell(FEEDBACK, netlists)
        except CompareError as e:
            raise CompareError(f"{name}: every figure: {str(e).replace(': every figure', '', 1)}") from None
        if not feedback.inverting:
            raise CompareError(f"{name}: every figure: {FEEDBACK} in {feedback.netlist} has no Y")
        return Cell(name, path, ports, feedback)
    if ports[:5] != PORTS or len(ports) != 6 or ports[5] not in ("X", "Y"):
        raise CompareError(f"{name}: every figure: ports {' '.join(ports)} in {path}, "
                           f"not {' '.join(PORTS)} X (or Y)")
    return Cell(name, path, ports)


def measures(i: int, cell: Cell, vdd: float) -> list[tuple[str, str, str]]:
    """(measurement name, key of MEASURED, ngspice meas command) of cell number i."""
    a, y = f"v(a{i})", f"v(y{i})"
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    out_rise_from = "fall" if cell.inverting else "rise"
    out_fall_from = "rise" if cell.inverting else "fall"
    commands = {
        "dr": f"trig {a} val={half:g} {out_rise_from}=1 targ {y} val={half:g} rise=1",
        "df": f"trig {a} val={half:g} {out_fall_from}=1 targ {y} val={half:g} fall=1",
        "tr": f"trig {y} val={low:g} rise=1 targ {y} val={high:g} rise=1",
        "tf": f"trig {y} val={high:g} fall=1 targ {y} val={low:g} fall=1",
        "e": f"integ p{i} from={RISE_NS:g}n to={END_NS:g}n",
        "qr": f"integ i(va{i}) from={RISE_NS:g}n to={FALL_NS:g}n",
        "qf": f"integ i(va{i}) from={FALL_NS:g}n to={END_NS:g}n",
        "vr": f"find {y} at={FALL_NS:g}n",
        "vf": f"find {y} at={END_NS:g}n",
    }
    return [(f"{key}{i}", key, f"meas tran {key}{i} {text}") for key, text in commands.items()]


def divider_measures(i: int, vdd: float) -> list[tuple[str, str, str]]:
    """(measurement name, key of DIVIDER_MEASURED, ngspice meas command) of divider number i."""
    clk, q = f"v(a{i})", f"v(y{i})"
    half, window = vdd / 2, f"td={WINDOW_NS:g}n"
    commands = {
        "cka": f"when {clk}={half:g} rise=1 {window}",
        "ckb": f"when {clk}={half:g} rise=2 {window}",
        "qu": f"when {q}={half:g} rise=1 {window}",
        "qd": f"when {q}={half:g} fall=1 {window}",
        "la": f"find {q} at={WINDOW_NS:g}n",
        "lb": f"find {q} at={WINDOW_NS + CLK_PERIOD_NS:g}n",
        "lc": f"find {q} at={WINDOW_END_NS:g}n",
        "ec": f"integ p{i} from={WINDOW_NS:g}n to={WINDOW_END_NS:g}n",
    }
    return [(f"{key}{i}", key, f"meas tran {key}{i} {text}") for key, text in commands.items()]


def cell_measures(i: int, cell: Cell, vdd: float) -> list[tuple[str, str, str]]:
    return divider_measures(i, vdd) if cell.divider else measures(i, cell, vdd)


def _connect(ports: tuple[str, ...], nets: dict[str, str]) -> str:
    return " ".join(nets[port] for port in ports)


def deck(cells: list[Cell], corner: ngspice.Corner) -> str:
    vdd = corner.vdd
    ramp = (f"pwl(0 0 {RISE_NS:g}n 0 {RISE_NS + RAMP_NS:.7g}n {vdd:g} "
            f"{FALL_NS:g}n {vdd:g} {FALL_NS + RAMP_NS:.7g}n 0)")
    clock = (f"pulse(0 {vdd:g} {RISE_NS:g}n {RAMP_NS:.7g}n {RAMP_NS:.7g}n "
             f"{CLK_PERIOD_NS / 2 - RAMP_NS:.7g}n {CLK_PERIOD_NS:g}n)")
    release = f"pwl(0 0 {RELEASE_NS:g}n 0 {RELEASE_NS + RAMP_NS:.7g}n {vdd:g})"
    netlists = [cell.netlist for cell in cells]
    netlists += [cell.feedback.netlist for cell in cells if cell.feedback]
    lines = ngspice.preamble(f"pt_ck12 compare, {corner.label}", corner, dict.fromkeys(netlists))
    for i, cell in enumerate(cells):
        lines += [f"* {cell.name}",
                  f"vpwr{i} vpwr{i} 0 {vdd:g}",
                  f"vpb{i} vpb{i} 0 {vdd:g}"]
        if cell.mux:
            nets = {MUX_CLOCK: f"a{i}", "CLK1": f"c{i}", "SEL": f"s{i}", "RESET_B": f"rb{i}",
                    "GCLK": f"y{i}", "VGND": "0", "VNB": "0", "VPB": f"vpb{i}", "VPWR": f"vpwr{i}"}
            lines.append(f"va{i} a{i} 0 {ramp}")
            lines += [f"v{nets[pin]} {nets[pin]} 0 {level * vdd:g}" for pin, level in MUX_HELD.items()]
            lines += [f"x{i} {_connect(cell.ports, nets)} {cell.name}",
                      ngspice.initial(cell.start_nets, vdd, f"x{i}")]
        elif not cell.divider:
            lines += [f"va{i} a{i} 0 {ramp}",
                      f"x{i} a{i} 0 0 vpb{i} vpwr{i} y{i} {cell.name}"]
        else:
            nets = {"CLK": f"a{i}", "D": f"d{i}", "Q": f"y{i}", "RESET_B": f"r{i}", "VGND": "0",
                    "VNB": "0", "VPB": f"vpb{i}", "VPWR": f"vpwr{i}"}
            lines += [f"va{i} a{i} 0 {clock}",
                      f"vr{i} r{i} 0 {release}",
                      f"x{i} {_connect(cell.ports, nets)} {cell.name}"]
            if cell.feedback:
                nets |= {"A": f"y{i}", "Y": f"d{i}"}
                lines.append(f"xf{i} {_connect(cell.feedback.ports, nets)} {cell.feedback.name}")
        lines.append(f"cl{i} y{i} 0 {LOAD_FF[cell.name]:g}f")
    end_ns = WINDOW_END_NS if any(cell.divider for cell in cells) else END_NS
    lines += [".control", "set num_threads=1", ngspice.tran(0.001, end_ns, MAX_STEP_PS / 1000)]
    for i, cell in enumerate(cells):
        # power drawn from VPWR and VPB (ngspice's i(v) flows into a source's + node)
        lines.append(f"let p{i} = -(i(vpwr{i}) + i(vpb{i})) * v(vpwr{i})")
        lines += [command for _, _, command in cell_measures(i, cell, vdd)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_measurements(text: str, expected: dict[str, str]) -> dict[str, float]:
    """Values of the expected `name = number` lines; MeasureError names each label not resolved."""
    printed = {m[1].lower(): m[2] for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", text, re.M)}
    values, bad = {}, []
    for name, label in expected.items():
        raw = printed.get(name.lower())
        if raw is None:
            bad.append(f"{label}: ngspice printed no {name}")
            continue
        try:
            value = float(raw)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            bad.append(f"{label}: ngspice printed {name} = {raw}, not a number")
            continue
        values[name] = value
    if bad:
        raise MeasureError("\n".join(bad))
    return values


def _fatal_instance(output: str) -> tuple[int, str] | None:
    """The cell number and reason of a BSIM parameter check that stopped ngspice, if any."""
    where = re.search(r"model (\S+) of device instance m\.xf?(\d+)\.", output)
    if where is None:
        return None
    checks = [s.strip() for s in output.splitlines() if s.startswith("Fatal:")]
    return int(where[2]), f"model {where[1]}: {'; '.join(checks)}"


class _ModelCheck(Exception):
    def __init__(self, cell: Cell, reason: str):
        super().__init__(reason)
        self.cell, self.reason = cell, reason


def _run(cells: list[Cell], corner: ngspice.Corner) -> str:
    """One ngspice process for cells: its output, or _ModelCheck naming the cell that stopped it."""
    try:
        return ngspice.run(deck(cells, corner), name="compare").output
    except SimError as e:
        fatal = _fatal_instance(e.output)
        if fatal is not None:
            raise _ModelCheck(cells[fatal[0]], fatal[1]) from e
        names = ", ".join(cell.name for cell in cells)
        raise CompareError(f"{names}: every figure: {e}") from e


def figures(i: int, cell: Cell, values: dict[str, float], vdd: float) -> dict[str, float]:
    v = {key: values[name] for name, key, _ in measures(i, cell, vdd)}
    result = {
        "delay_rise_ps": v["dr"] * 1e12,
        "delay_fall_ps": v["df"] * 1e12,
        "transition_rise_ps": v["tr"] * 1e12,
        "transition_fall_ps": v["tf"] * 1e12,
        "energy_cycle_fJ": v["e"] * 1e15,
        "cin_rise_fF": -v["qr"] / vdd * 1e15,
        "cin_fall_fF": v["qf"] / vdd * 1e15,
    }
    bad = [f"{cell.name}: {key}: {value:.4g} is not positive" for key, value in result.items()
           if value <= 0]
    bad += [f"{cell.name}: {key}: {value:.4g} ps is longer than the half period "
            f"({HALF_PERIOD_NS:g} ns)" for key, value in result.items()
            if key.endswith("_ps") and value >= HALF_PERIOD_NS * 1e3]
    # output at the end of each half period
    settled = {"vr": 0.0 if cell.inverting else vdd, "vf": vdd if cell.inverting else 0.0}
    bad += [f"{cell.name}: every figure: output {v[key]:.3f} V at the end of a half period, "
            f"not settled to {want:g} V" for key, want in settled.items()
            if abs(v[key] - want) > SETTLED_SHARE * vdd]
    if bad:
        raise CompareError("\n".join(bad))
    return {key: round(value, 4) for key, value in result.items()}


def clk_to_q(clock_rises: list[float], q_rise: float, q_fall: float,
             limit: float) -> tuple[float, float]:
    """(CLK to Q rise, CLK to Q fall), each Q edge timed from the last CLK rise before it.

    MeasureError unless each edge lies within limit of its own CLK rise and the two edges
    follow different rises, as a divide-by-2 does."""
    edges = {}
    for edge, at in (("rise", q_rise), ("fall", q_fall)):
        before = [t for t in sorted(clock_rises) if t < at]
        if not before or at - before[-1] >= limit:
            raise MeasureError(f"Q does not toggle on each CLK rise: Q {edge}s at {at * 1e9:.4g} ns, "
                               f"not within {limit * 1e9:g} ns of a CLK rise "
                               f"({', '.join(f'{t * 1e9:.4g}' for t in clock_rises)} ns)")
        edges[edge] = before[-1], at - before[-1]
    if edges["rise"][0] == edges["fall"][0]:
        raise MeasureError(f"Q does not toggle on each CLK rise: Q rises and falls after the "
                           f"same CLK rise ({edges['rise'][0] * 1e9:.4g} ns)")
    return edges["rise"][1], edges["fall"][1]


def divider_figures(i: int, cell: Cell, values: dict[str, float], vdd: float) -> dict[str, float]:
    v = {key: values[name] for name, key, _ in divider_measures(i, vdd)}
    # Q high, low, high across the window
    levels = ((WINDOW_NS, v["la"], vdd), (WINDOW_NS + CLK_PERIOD_NS, v["lb"], 0.0),
              (WINDOW_END_NS, v["lc"], vdd))
    if any(abs(got - want) > SETTLED_SHARE * vdd for _, got, want in levels):
        seen = ", ".join(f"{got:.3f} V at {at:g} ns" for at, got, _ in levels)
        want = ", ".join(f"{want:g} V" for _, _, want in levels)
        raise CompareError(f"{cell.name}: every figure: Q does not toggle on each CLK rise "
                           f"after reset (Q {seen}, not {want})")
    try:
        rise, fall = clk_to_q([v["cka"], v["ckb"]], v["qu"], v["qd"], CLK_PERIOD_NS / 2 * 1e-9)
    except MeasureError as e:
        raise CompareError(f"{cell.name}: every figure: {e}") from None
    # two CLK cycles, so one Q period
    result = {"clk_to_q_rise_ps": rise * 1e12, "clk_to_q_fall_ps": fall * 1e12,
              "energy_clk_cycle_fJ": v["ec"] / 2 * 1e15}
    bad = [f"{cell.name}: {key}: {value:.4g} is not positive" for key, value in result.items()
           if value <= 0]
    if bad:
        raise CompareError("\n".join(bad))
    return {key: round(value, 4) for key, value in result.items()}


def run_corner(corner_key: str, names=CELLS, netlists: Path = NETLISTS) -> dict[str, dict]:
    """cell -> figure -> value at one corner; CompareError names the corner, cell and figure.

    A cell whose LEF has no SIZE yet is simulated, and its area_missing says why it has no
    area; main fails such a run after printing its figures."""
    corner = CORNERS[corner_key]
    vdd = corner.vdd
    try:
        areas = lef_areas(OWN_LEF) | lef_areas(kit_lef())
    except OSError as e:
        raise CompareError(f"{corner_key}: every cell: area_um2: {e}") from None
    cells, bad = [], []
    for name in names:
        if name not in LOAD_FF:
            bad.append(f"{name}: not a cell of the bench ({', '.join(CELLS)})")
            continue
        try:
            cells.append(read_cell(name, netlists))
        except CompareError as e:
            bad.append(str(e))
    if bad:
        raise CompareError("\n".join(f"{corner_key}: {line}" for line in bad))

    result = {}
    for name in names:
        parts = AREA_PARTS.get(name, (name,))
        missing = [part for part in parts if part not in areas]
        result[name] = {"load_fF": LOAD_FF[name]}
        if missing:
            result[name]["area_missing"] = (f"no MACRO {' '.join(missing)} with a SIZE in "
                                            f"{OWN_LEF if name in OWN_CELLS else kit_lef()}")
        else:
            result[name]["area_um2"] = round(sum(areas[part] for part in parts), 4)
    # A BSIM check stops the whole run: a kit cell that trips it is reported and left out
    # of a second run. Any other failure, or one of our cells tripping it, fails the corner.
    running, output = list(cells), ""
    while running:
        try:
            output = _run(running, corner)
            break
        except _ModelCheck as e:
            if e.cell.name in OWN_CELLS:
                raise CompareError(f"{corner_key}: {e.cell.name}: every figure: "
                                   f"ngspice stops at {e.reason}") from None
            result[e.cell.name]["not_simulated"] = (f"does not simulate at {corner.label}, "
                                                    f"ngspice stops at {e.reason}")
            running.remove(e.cell)
        except CompareError as e:
            raise CompareError(f"{corner_key}: {e}") from None

    expected = {name: f"{cell.name}: {(DIVIDER_MEASURED if cell.divider else MEASURED)[key]}"
                for i, cell in enumerate(running) for name, key, _ in cell_measures(i, cell, vdd)}
    try:
        values = parse_measurements(output, expected)
        for i, cell in enumerate(running):
            make = divider_figures if cell.divider else figures
            result[cell.name] |= make(i, cell, values, vdd)
    except (MeasureError, CompareError) as e:
        raise CompareError("\n".join(f"{corner_key}: {line}" for line in str(e).splitlines())) from None

    for pair, ratios in [(pair, RATIOS) for pair in ROWS] + [(DIVIDER, DIVIDER_RATIOS)]:
        own, kit = result.get(pair.own), result.get(pair.kit)
        if own is None or kit is None:
            continue
        for ratio, figure in ratios:
            if figure in own and figure in kit:
                own[ratio] = round(own[figure] / kit[figure], 4)
    return result


def _label(name: str) -> str:
    return " + ".join(AREA_PARTS.get(name, (name,)))


def _table(result: dict[str, dict], pairs, columns, ratios, ratio_headings) -> list[str]:
    """A figure table of the pairs' cells, then a table of ratios ours/kit."""
    names = dict.fromkeys(name for pair in pairs for name in (pair.own, pair.kit) if name in result)
    headings = ["cell", "load (fF)", *(heading for _, heading, _ in columns), "area (um^2)"]
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for name in names:
        figs = result[name]
        if "not_simulated" in figs:
            middle = [figs["not_simulated"]] + ["not simulated"] * (len(columns) - 1)
        else:
            middle = [format(figs[key], spec) for key, _, spec in columns]
        area = f"{figs['area_um2']:.3f}" if "area_um2" in figs else f"missing, {figs['area_missing']}"
        lines.append("| " + " | ".join([_label(name), f"{figs['load_fF']:g}", *middle, area]) + " |")
    lines += ["", "| cell | kit cell | " + " | ".join(ratio_headings) + " |",
              "|" + "---|" * (2 + len(ratio_headings))]
    for pair in pairs:
        if pair.own not in result or pair.kit not in result:
            continue
        own, kit = result[pair.own], result[pair.kit]
        cells = []
        for ratio, figure in ratios:
            if ratio in own:
                cells.append(f"{own[ratio]:.2f}")
            elif "not_simulated" in kit:
                cells.append(f"no ratio, {pair.kit} {kit['not_simulated']}")
            else:
                cells.append(f"no ratio, {figure} missing")
        lines.append("| " + " | ".join([pair.own, _label(pair.kit), *cells]) + " |")
    return lines + [""]


def format_table(corner_key: str, result: dict[str, dict]) -> list[str]:
    """Markdown tables of one corner: figures, then ratios ours/kit, for the buffers with the
    mux and for the divider."""
    corner = CORNERS[corner_key]
    lines = [f"## Corner {corner_key} ({corner.temp:g} C, {corner.vdd:.2f} V)", ""]
    if any(name in result for pair in ROWS for name in (pair.own, pair.kit)):
        lines += _table(result, ROWS, COLUMNS, RATIOS,
                        ["delay rise", "delay fall", "energy a cycle", "area"])
    if DIVIDER.own in result or DIVIDER.kit in result:
        lines += _table(result, (DIVIDER,), DIVIDER_COLUMNS, DIVIDER_RATIOS,
                        ["CLK to Q rise", "CLK to Q fall", "energy a CLK cycle", "area"])
    return lines


def commit() -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain")
    except (OSError, subprocess.CalledProcessError) as e:
        raise CompareError(f"git rev-parse failed: {e}") from None
    return f"{head}, with uncommitted changes in the work tree" if dirty else head


def report(results: dict[str, dict], command: str, revision: str, seconds: float) -> str:
    dropped = [f"{name} at {key}" for key, result in results.items()
               for name, figs in result.items() if "not_simulated" in figs]
    simulated = ("Every cell simulated at both corners, the kit's cells with their "
                 "sky130_fd_pr__pfet_01v8_hvt devices included." if not dropped else
                 f"Not simulated, as the tables state: {', '.join(dropped)}.")
    run = {name for result in results.values() for name in result}
    left_out = [name for name in CELLS if name not in run]
    if left_out:
        simulated += f" Left out of this run (--cells): {', '.join(left_out)}."
    text = [
        "# Clock cells beside sky130_fd_sc_hd", "",
        "The pt_ck12 clock inverter, buffers, clock mux and divider are simulated beside the nearest cells "
        "of sky130_fd_sc_hd, each from the netlist that `signoff extract signoff/pt_ck12.toml CELL` "
        "writes to `build/extracted/CELL.spice`. "
        f"Each inverter and buffer is driven by a straight ramp of {SLEW_NS * 1e3:.2f} ps (20 to 80%, "
        f"{RAMP_NS * 1e3:.2f} ps from 0 to 100%) that rises at {RISE_NS:g} ns and falls "
        f"{HALF_PERIOD_NS:g} ns later, and drives a capacitor of 10 fF (drive 1 and 2) or 20 fF "
        "(drive 4). "
        "All cells and figures of a corner come from one ngspice process (one thread, seed 1), "
        "and the two corners run in parallel. "
        f"The figures were made by `{command}` at commit {revision} in {seconds:.0f} s. "
        "`make compare` extracts the cells and then writes this report. "
        f"{simulated} "
        "The bench is a comparison, not a pass mark.", "",
        f"The glitch-free clock mux {MUX.own} runs in the same ngspice process as the buffers. "
        f"Its {MUX_CLOCK} is driven by the buffers' ramp with the same timing, CLK1 and SEL are held "
        f"low and RESET_B high, and GCLK drives {MUX.load_ff:g} fF. Its internal nets start at the "
        f"levels of the state {STATE} in `rules/char.toml`, set by `.ic`, so the flop of {MUX_CLOCK} "
        f"starts enabled and {MUX_CLOCK} passes to GCLK from the first edge. Its figures are "
        f"measured as the buffers' are, from {MUX_CLOCK} to GCLK, and its input C is that of "
        f"{MUX_CLOCK}. GCLK must be within {SETTLED_SHARE:.0%} of its level at the end of each half "
        "period, or the run fails. The mux's row closes the buffers' table, and its ratio row sits "
        f"beside {MUX.kit}, whose figures are those of its row above at the same slew and load. "
        f"{MUX.kit} is a buffer. It selects no clock and is not glitch-free, so these ratios show "
        "what the mux's selection costs on one clock path. They are not a pass mark.", "",
        f"The divider {DIVIDER.own} is compared with {DIVIDER.kit} wired as a divide-by-2, its Q "
        f"driving the A input of a {FEEDBACK} whose Y drives D. Both dividers run in the same "
        "ngspice process as the buffers, as a second group of instances with a stimulus of their own. "
        f"Each has a CLK of {1e3 / CLK_PERIOD_NS:g} MHz with 50% duty and the buffers' ramp, "
        f"first rising at {RISE_NS:g} ns. RESET_B is low from the start and rises with the same "
        f"ramp at {RELEASE_NS:g} ns, in a low phase of CLK. Q drives {DIVIDER.load_ff:g} fF in both "
        f"dividers, and the kit's Q also drives its {FEEDBACK}. The figures come from the two CLK "
        f"cycles from {WINDOW_NS:g} to {WINDOW_END_NS:g} ns, in which Q falls after the first CLK "
        f"rise and rises after the second. Q must be within {SETTLED_SHARE:.0%} of the supply at "
        f"{WINDOW_NS:g} and {WINDOW_END_NS:g} ns and of ground at "
        f"{WINDOW_NS + CLK_PERIOD_NS:g} ns, and each Q edge must follow its own CLK rise within "
        "half a period. A divider that misses any of these gets no figure, and the run fails.", "",
        "| figure | measured as |",
        "|---|---|",
        "| delay rise, delay fall | input 50% to output 50%, for the output's rising and falling edge |",
        "| transition rise, transition fall | output 20% to 80% of the supply |",
        "| energy a cycle | VPWR times the current of VPWR and VPB, integrated from the rising input "
        f"edge to {HALF_PERIOD_NS:g} ns after the falling one. It includes the load's C V^2 and the "
        f"leakage over those {2 * HALF_PERIOD_NS:g} ns |",
        "| input C rise, input C fall | charge of the input source over each half period, divided by the supply |",
        "| area | SIZE in `lef/pt_ck12.lef`, and in the kit's `sky130_fd_sc_hd.lef` for its cells |",
        "| ratio | our cell's figure divided by the kit cell's |",
        "| CLK to Q rise, CLK to Q fall | CLK 50% to Q 50%, from the CLK rise that the rising or "
        "falling Q edge follows |",
        "| energy a CLK cycle | VPWR times the current of VPWR and VPB, integrated over the two CLK "
        "cycles and halved. Each CLK cycle then holds one Q edge, two CLK edges and half of the "
        "load's C V^2. The kit's supplies feed its flop and its inverter |",
        f"| area of the kit's divider | SIZE of {DIVIDER.kit} plus SIZE of {FEEDBACK} |", ""]
    for key in results:
        text += format_table(key, results[key])
    return "\n".join(text)


def _print(corner_key: str, result: dict[str, dict]) -> None:
    for name, figs in result.items():
        for figure, value in figs.items():
            print(f"{corner_key}.{name}.{figure} = {value}")


def _write_json(path: Path, result: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=2) + "\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="benches/compare.py")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--json", type=Path, help="cell -> figure -> value of --corner")
    parser.add_argument("--report", type=Path, help="run both corners and write this Markdown report")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), metavar="CELL")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    args = parser.parse_args(argv)
    if (args.report is None) == (args.corner is None) or (args.json and not args.corner):
        parser.error("give --corner (with --json if wanted) or --report")
    try:
        revision = commit() if args.report else ""
    except CompareError as e:
        print(e, file=sys.stderr)
        return 1

    started = time.monotonic()
    keys = list(CORNERS) if args.report else [args.corner]
    with ThreadPoolExecutor(len(keys)) as pool:
        futures = {key: pool.submit(run_corner, key, args.cells, args.netlists) for key in keys}
    results, failures = {}, []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except CompareError as e:
            failures.append(str(e))
    if failures:
        print("\n".join(failures), file=sys.stderr)
        print("compare: FAIL", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    for key, result in results.items():
        _print(key, result)
    if args.json:
        _write_json(args.json, results[args.corner])
    missing = [f"{key}: {name}: area_um2: {figs['area_missing']}"
               for key, result in results.items() for name, figs in result.items()
               if "area_missing" in figs]
    if missing:
        print("\n".join(missing), file=sys.stderr)
        print("compare: FAIL, an area is missing" + (", no report written" if args.report else ""),
              file=sys.stderr)
        return 1
    if args.report:
        for key, result in results.items():
            _write_json(JSON_DIR / f"{key}.json", result)
        command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(results, command, revision, seconds))
        print(f"wrote {args.report}")
    print(f"compare: {len(keys)} corner(s), {len(args.cells)} cells, {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
