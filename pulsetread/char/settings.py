from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..ngspice import SimError
from ..rules import ROOT

SETTINGS = ROOT / "rules" / "char.toml"
CONFIG = ROOT / "signoff" / "pt_ck12.toml"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
LEVELS = ("0", "1")


class CharError(SimError):
    """Characterisation cannot go on: the message names the cell, corner and table."""


@dataclass(frozen=True)
class CellSetup:
    name: str
    function: dict[str, str]    # output pin -> Liberty function
    load_max_ff: float | None
    physical: bool
    ff: dict[str, str] | None = None                    # clocked_on, next_state, clear
    max_transition_ns: float | None = None              # the output's own rating, under the library's
    states: dict[str, dict[str, int]] | None = None     # start state -> net -> 0 or 1
    mux: dict | None = None                             # clocks, select, reset, enables
    pins: dict[str, dict[str, int]] | None = None       # start state -> input pin -> its quiet level

    @property
    def constant(self) -> bool:
        return constant(self.function)


@dataclass(frozen=True)
class Settings:
    slews_ns: tuple[float, ...]
    load_min_ff: float
    max_transition_ns: float
    delay_pct: float
    slew_pct: tuple[float, float]
    settle_pct: float
    cells: dict[str, CellSetup]
    pushout_pct: float = 10.0
    glitch_pct: float = 10.0
    search_step_ns: float = 0.001

    @property
    def constraint_slews_ns(self) -> tuple[float, ...]:
        """First, middle and last input transition of the table axis."""
        s = self.slews_ns
        return s[0], s[len(s) // 2], s[-1]

    def loads_ff(self, cell: str) -> tuple[float, ...]:
        top = self.cells[cell].load_max_ff
        return geometric(self.load_min_ff, top, len(self.slews_ns))


def constant(function: dict[str, str]) -> bool:
    """Every output tied to a level, so the cell has no input and no arc (tiehi, tielo)."""
    return bool(function) and all(v in LEVELS for v in function.values())


def geometric(lo: float, hi: float, n: int) -> tuple[float, ...]:
    """n points from lo to hi, equal ratios, rounded to 7 significant digits."""
    return tuple(float(f"{lo * (hi / lo) ** (i / (n - 1)):.7g}") for i in range(n))


def _positive(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CharError(f"{where}: want a positive number, got {value!r}")
    return float(value)


def _toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as e:
        raise CharError(f"{path}: cannot read ({e.strerror})") from e
    except tomllib.TOMLDecodeError as e:
        raise CharError(f"{path}: not TOML ({e})") from e


def load(path: Path = SETTINGS) -> Settings:
    raw = _toml(path)
    lib = raw.get("library")
    if not isinstance(lib, dict):
        raise CharError(f"{path}: no [library]")
    try:
        lo, hi = (_positive(v, f"{path}: library.slew_range_ns") for v in lib["slew_range_ns"])
        points = lib["points"]
        if isinstance(points, bool) or not isinstance(points, int) or points < 2 or lo >= hi:
            raise CharError(f"{path}: library.points must be 2 or more over a rising slew range")
        lower, upper = (_positive(v, f"{path}: library.slew_pct") for v in lib["slew_pct"])
        if not lower < upper < 100:
            raise CharError(f"{path}: library.slew_pct {lib['slew_pct']} is not two rising shares of the swing")
        settings = dict(
            slews_ns=geometric(lo, hi, points),
            load_min_ff=_positive(lib["load_min_ff"], f"{path}: library.load_min_ff"),
            max_transition_ns=_positive(lib["max_transition_ns"], f"{path}: library.max_transition_ns"),
            delay_pct=_positive(lib["delay_pct"], f"{path}: library.delay_pct"),
            slew_pct=(lower, upper),
            settle_pct=_positive(lib["settle_pct"], f"{path}: library.settle_pct"),
            pushout_pct=_positive(lib["pushout_pct"], f"{path}: library.pushout_pct"),
            glitch_pct=_positive(lib["glitch_pct"], f"{path}: library.glitch_pct"),
            search_step_ns=_positive(lib["search_step_ps"], f"{path}: library.search_step_ps") / 1000)
        if points % 2 == 0:
            raise CharError(f"{path}: library.points must be odd, so the constraint tables take the middle slew")
    except (KeyError, TypeError, ValueError) as e:
        raise CharError(f"{path}: [library] is incomplete or garbled ({e!r})") from e
    cells = {}
    for name, c in (raw.get("cell") or {}).items():
        where = f"{path}: cell.{name}"
        if not isinstance(c, dict):
            raise CharError(f"{where}: not a table")
        physical = c.get("physical", False) is True
        function = c.get("function", {})
        if physical == bool(function):
            raise CharError(f"{where}: give either a function or physical = true")
        if not isinstance(function, dict) or not all(isinstance(v, str) and v for v in function.values()):
            raise CharError(f"{where}: function must map each output pin to a Liberty expression")
        top = None if physical or constant(function) else _positive(c.get("load_max_ff"), f"{where}.load_max_ff")
        if top is not None and top <= settings["load_min_ff"]:
            raise CharError(f"{where}: load_max_ff {top} is not above load_min_ff")
        ff, mux, states, pins = c.get("ff"), c.get("mux"), c.get("states"), None
        if ff is not None and mux is not None:
            raise CharError(f"{where}: give either ff or mux")
        if ff is not None:
            ff, states = _flop(ff, states, function, where)
        elif mux is not None:
            mux, states, pins = _mux(mux, states, function, where)
        elif states is not None:
            raise CharError(f"{where}: states are given but no ff or mux")
        rating = c.get("max_transition_ns")
        if rating is not None:
            rating = _positive(rating, f"{where}.max_transition_ns")
            if rating >= settings["max_transition_ns"] or top is None:
                raise CharError(f"{where}: max_transition_ns rates a timed output under library.max_transition_ns")
        cells[name] = CellSetup(name, dict(function), top, physical, ff=ff, states=states, max_transition_ns=rating,
                                mux=mux, pins=pins)
    if not cells:
        raise CharError(f"{path}: no [cell.NAME] tables")
    return Settings(cells=cells, **settings)


FF_KEYS = ("clocked_on", "next_state", "clear")
START_STATES = ("q0", "q1", "q1_clock_high", "clear")


def _flop(ff, states, function: dict[str, str], where: str):
    """A toggling flop with an active-low clear: its ff group, and the nets of each start
    state that the sequential transients take from .ic."""
    if not isinstance(ff, dict) or sorted(ff) != sorted(FF_KEYS) or not all(isinstance(v, str) for v in ff.values()):
        raise CharError(f"{where}: ff must give {', '.join(FF_KEYS)} as strings")
    if ff["next_state"] != "IQN" or not ff["clear"].startswith("!") or list(function.values()) != ["IQ"]:
        raise CharError(f"{where}: only a toggling flop (next_state IQN, clear active low, output IQ) "
                        f"is characterised")
    if not isinstance(states, dict) or sorted(states) != sorted(START_STATES):
        raise CharError(f"{where}: states must give the nets of {', '.join(START_STATES)}")
    for state, nets in states.items():
        if not isinstance(nets, dict) or not nets or not all(v in (0, 1) and not isinstance(v, bool)
                                                                 for v in nets.values()):
            raise CharError(f"{where}.states.{state}: want each net at 0 or 1")
    return dict(ff), {k: dict(v) for k, v in states.items()}


MUX_KEYS = ("clocks", "select", "reset", "enables")
MUX_STATES = ("sel0", "sel1", "clear", "idle0", "idle1")


def _levels(table, where: str) -> dict[str, int]:
    if not isinstance(table, dict) or not table or not all(v in (0, 1) and not isinstance(v, bool)
                                                           for v in table.values()):
        raise CharError(f"{where}: want each name at 0 or 1")
    return dict(table)


def _mux(mux, states, function: dict[str, str], where: str):
    """A glitch-free clock mux of two flops: its pins by role, the enable net of each clock's
    flop, and each start state's quiet pin levels and .ic nets."""
    if not isinstance(mux, dict) or sorted(mux) != sorted(MUX_KEYS):
        raise CharError(f"{where}: mux must give {', '.join(MUX_KEYS)}")
    pairs = [mux["clocks"], mux["enables"]]
    if not all(isinstance(v, list) and len(v) == 2 and all(isinstance(x, str) and x for x in v) for v in pairs):
        raise CharError(f"{where}: mux.clocks and mux.enables must each name two nets")
    if not all(isinstance(mux[k], str) and mux[k] for k in ("select", "reset")) or len(function) != 1:
        raise CharError(f"{where}: a mux has a select pin, a reset pin and one output")
    inputs = sorted([*mux["clocks"], mux["select"], mux["reset"]])
    if len(set(inputs)) != 4:
        raise CharError(f"{where}: the mux's clocks, select and reset must be four pins")
    if not isinstance(states, dict) or sorted(states) != sorted(MUX_STATES):
        raise CharError(f"{where}: states must give {', '.join(MUX_STATES)}")
    nets, pins = {}, {}
    for state, table in states.items():
        if not isinstance(table, dict) or sorted(table) != ["nets", "pins"]:
            raise CharError(f"{where}.states.{state}: want pins and nets")
        pins[state] = _levels(table["pins"], f"{where}.states.{state}.pins")
        if sorted(pins[state]) != inputs:
            raise CharError(f"{where}.states.{state}.pins: want the levels of {', '.join(inputs)}")
        nets[state] = _levels(table["nets"], f"{where}.states.{state}.nets")
        if not set(mux["enables"]) <= set(nets[state]):
            raise CharError(f"{where}.states.{state}.nets: want both enables {mux['enables']}")
    return {k: (list(v) if isinstance(v, list) else v) for k, v in mux.items()}, nets, pins


def library_cells(path: Path = CONFIG) -> list[str]:
    """The cells that signoff judges ([library] cells of signoff/pt_ck12.toml)."""
    cells = (_toml(path).get("library") or {}).get("cells")
    if not isinstance(cells, list) or not cells:
        raise CharError(f"{path}: [library] cells is missing")
    return cells
