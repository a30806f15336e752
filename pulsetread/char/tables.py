from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from ..ngspice import Corner
from . import combinational
from .netlist import EXTRACTED, extracted
from .settings import CharError, Settings

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@dataclass
class CellResult:
    cell: str
    corner: Corner
    arc: combinational.Arc
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    tables: dict[str, list[list[float]]]    # ns for delays and transitions, pJ for energies
    cap_rise_pf: float
    cap_fall_pf: float
    leakage_nw: dict[str, float]            # Liberty `when` -> nW
    max_capacitance_pf: float
    transients: int
    seconds: float
    time_points: int


@dataclass
class LevelResult:
    cell: str
    corner: Corner
    output: str
    function: str               # "0" or "1"
    volts: float
    leakage_nw: float
    transients: int
    seconds: float
    time_points: int


def counted(run: ngspice.Run, where: str, out: Path) -> int:
    """The run's time-point count, which every characterisation deck prints."""
    if run.time_points is None:
        raise CharError(f"{where}: ngspice printed no time-point count (see {out})")
    return run.time_points


def max_capacitance(loads_pf, rise_ns, fall_ns, limit_ns: float, where: str) -> float:
    """Load at which the slower output transition reaches limit_ns, interpolated linearly
    between the two loads around it (transition is close to linear in load there)."""
    slowest_ns = [max(r, f) for r, f in zip(rise_ns, fall_ns, strict=True)]
    for j in range(len(loads_pf)):
        if slowest_ns[j] >= limit_ns:
            if j == 0:
                raise CharError(f"{where}: the output transition is {slowest_ns[0]:.4g} ns at the first load, "
                                f"already past max_transition {limit_ns} ns")
            c0, c1, s0, s1 = loads_pf[j - 1], loads_pf[j], slowest_ns[j - 1], slowest_ns[j]
            return c0 + (limit_ns - s0) * (c1 - c0) / (s1 - s0)
    raise CharError(f"{where}: the output transition stays under max_transition {limit_ns} ns up to the last load "
                    f"{loads_pf[-1] * 1000:g} fF; raise load_max_ff")


def resolved(values: dict[str, float], key: str, where: str, what: str, out: Path) -> float:
    """A value that ngspice printed, or a CharError naming the cell, the figure and the log."""
    if key not in values:
        raise CharError(f"{where}: {what} did not resolve (ngspice printed no {key}; see {out})")
    return values[key]


def output_level(cell: str, corner: Corner, settings: Settings, workdir: Path,
                 folder: Path = EXTRACTED) -> LevelResult:
    """A constant-output cell: its output within settle_pct of the rail, and its leakage."""
    where = f"{cell} at {corner.name}"
    function = settings.cells[cell].function
    if len(function) != 1:
        raise CharError(f"{where}: a constant-output cell has one output, got {sorted(function)}")
    (output, level), = function.items()
    netlist, ports = extracted(cell, folder)
    name = f"{cell}.{corner.name}"
    run = ngspice.run(combinational.level_deck(cell, netlist, ports, output, corner), workdir, name)
    points = counted(run, where, workdir / f"{name}.out")
    vdd = corner.vdd

    def get(key: str, what: str) -> float:
        return resolved(run.values, key, where, what, workdir / f"{name}.out")

    volts = get("vout", f"the level of {output}")
    want = vdd if level == "1" else 0.0
    if abs(volts - want) > settings.settle_pct / 100 * vdd:
        raise CharError(f"{where}: {output} sits at {volts:.4g} V, not within {settings.settle_pct:g}% of {want:g} V")
    amps = get("leak", "leakage")
    # a current under abstol counts as zero: every device here has zero Vds and unbiased
    # junctions, so ngspice prints round-off of either sign (about 1e-17 A)
    watts = -vdd * amps if abs(amps) >= combinational.ABSTOL_A else 0.0
    if watts < 0:
        raise CharError(f"{where}: leakage comes out negative ({watts:.3g} W)")
    return LevelResult(cell, corner, output, level, volts, watts * 1e9, run.transients, run.seconds, points)


def characterise(cell: str, corner: Corner, settings: Settings, workdir: Path,
                 folder: Path = EXTRACTED) -> CellResult | LevelResult:
    where = f"{cell} at {corner.name}"
    setup = settings.cells.get(cell)
    if setup is None or setup.physical:
        raise CharError(f"{where}: rules/char.toml gives no function to characterise")
    if setup.constant:
        return output_level(cell, corner, settings, workdir, folder)
    if setup.ff:
        raise CharError(f"{where}: a flop runs as the parts of pulsetread.char.flop")
    if setup.mux:
        raise CharError(f"{where}: a clock mux runs as the parts of pulsetread.char.clockmux")
    netlist, ports = extracted(cell, folder)
    arc, = combinational.arcs_of(setup.function)
    grid = combinational.plan(settings, cell)
    run = ngspice.run(combinational.deck(cell, netlist, ports, arc, corner, settings), workdir, f"{cell}.{corner.name}")
    points = counted(run, where, workdir / f"{cell}.{corner.name}.out")
    vals, vdd = run.values, corner.vdd

    def get(key: str, table: str, i: int | None = None, j: int | None = None) -> float:
        at = "" if i is None else f" at slew {grid[i][j].slew_ns:g} ns, load {grid[i][j].load_ff:g} fF"
        return resolved(vals, key, where, f"{table}{at}", workdir / f"{cell}.{corner.name}.out")

    leak = {}
    for state in ("0", "1"):
        v = get(f"vout{state}", f"output level with {arc.input}={state}")
        want = vdd if (state == "1") == (arc.unate == "positive_unate") else 0.0
        if abs(v - want) > settings.settle_pct / 100 * vdd:
            raise CharError(f"{where}: with {arc.input}={state} the output sits at {v:.4g} V, not {want:g} V")
        watts = -vdd * get(f"leak{state}", f"leakage with {arc.input}={state}")
        if watts < 0:
            raise CharError(f"{where}: leakage with {arc.input}={state} comes out negative ({watts:.3g} W)")
        leak[state] = watts * 1e9

    rise_half = "a" if arc.unate == "positive_unate" else "b"
    tables = {name: [] for name in TABLES}
    for i, row in enumerate(grid):
        for name in tables:
            tables[name].append([])
        for j, p in enumerate(row):
            t = f"{i}_{j}"
            for half, level in (("a", vdd), ("b", 0.0)):
                want = level if arc.unate == "positive_unate" else vdd - level
                v = get(f"v{half}_{t}", "settling", i, j)
                if abs(v - want) > settings.settle_pct / 100 * vdd:
                    raise CharError(f"{where}: at slew {p.slew_ns:g} ns, load {p.load_ff:g} fF the output ends a "
                                    f"half-period at {v:.4g} V, not within {settings.settle_pct:g}% of {want:g} V")
            for edge in ("rise", "fall"):
                tables[f"cell_{edge}"][i].append(get(f"d{edge}_{t}", f"cell_{edge}", i, j) * 1e9)
                tables[f"{edge}_transition"][i].append(get(f"s{edge}_{t}", f"{edge}_transition", i, j) * 1e9)
                half = rise_half if edge == "rise" else ("b" if rise_half == "a" else "a")
                end_state = "1" if half == "a" else "0"
                supply = -vdd * (get(f"qp{half}_{t}", f"{edge}_power", i, j) + get(f"qb{half}_{t}", f"{edge}_power", i, j))
                energy = supply - leak[end_state] * 1e-9 * p.half_ns * 1e-9
                if edge == "rise":
                    # the load's share is C x vdd x the swing it got, so a last 1% of settling
                    # does not move the cell's own energy
                    before = vals[f"va_{t}"] if half == "b" else vals["vout0"]
                    energy -= p.load_ff * 1e-15 * vdd * (vals[f"v{half}_{t}"] - before)
                tables[f"{edge}_power"][i].append(energy * 1e12)

    mid = len(grid) // 2
    cap_rise = -get(f"qia_{mid}_{mid}", "pin capacitance (rise)") / vdd * 1e12
    cap_fall = get(f"qib_{mid}_{mid}", "pin capacitance (fall)") / vdd * 1e12
    for name, c in (("rise_capacitance", cap_rise), ("fall_capacitance", cap_fall)):
        if not c > 0:
            raise CharError(f"{where}: {arc.input} {name} comes out {c:.3g} pF")
    loads_pf = tuple(c / 1000 for c in settings.loads_ff(cell))
    last = len(grid) - 1
    cmax = max_capacitance(loads_pf, tables["rise_transition"][last], tables["fall_transition"][last],
                           settings.max_transition_ns, f"{where}: max_capacitance")
    if run.transients != len(grid) * len(grid[0]):
        raise CharError(f"{where}: ngspice finished {run.transients} transients, {len(grid) * len(grid[0])} planned")
    return CellResult(cell, corner, arc, settings.slews_ns, loads_pf, tables, cap_rise, cap_fall,
                      {f"!{arc.input}": leak["0"], arc.input: leak["1"]}, cmax, run.transients, run.seconds, points)
