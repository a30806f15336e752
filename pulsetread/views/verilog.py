from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .. import ngspice
from ..char import liberty, settings as settings_mod
from ..char.settings import CharError
from ..ngspice import SimError
from ..rules import ROOT


def _table_and_ranges(name: str, typical, corners: dict) -> tuple[np.ndarray, float, dict[str, tuple[float, float]]]:
    """The typical table, its middle entry and each corner's (least, greatest) entry; a table
    with an entry that is not a finite number stops the writer."""
    for corner, t in corners.items():
        if not np.all(np.isfinite(np.asarray(t, dtype=float))):
            raise CharError(f"{name}: {corner}'s table holds an entry that is not a finite number")
    table = np.atleast_2d(np.asarray(typical, dtype=float))
    middle = float(table[table.shape[0] // 2, table.shape[1] // 2])
    return table, middle, {corner: (float(np.min(t)), float(np.max(t))) for corner, t in corners.items()}


def inside_value(name: str, typical: np.ndarray, corners: dict[str, np.ndarray]) -> float | None:
    """The typical table's entry nearest its middle that lies inside every corner's table
    range, since signoff's liberty check wants each specify value there: the middle itself
    where it does, else the next nearest (the divider's CLK to Q, whose typical middle lies
    under the slow corner's whole table). Index distance decides, and between entries as near
    as each other the value nearer the middle's. None when no entry does; a table with an entry
    that is not a finite number stops the writer."""
    typical, middle, ranges = _table_and_ranges(name, typical, corners)
    n, m = typical.shape
    entries = sorted(((abs(i - n // 2) + abs(j - m // 2), abs(float(typical[i, j]) - middle), float(typical[i, j]))
                      for i in range(n) for j in range(m)))
    for _, _, value in entries:
        if all(lo <= value <= hi for lo, hi in ranges.values()):
            return value
    return None


def specify_value(name: str, typical: np.ndarray, corners: dict[str, np.ndarray]) -> float:
    """inside_value, where a table with no entry inside every corner's stops the writer rather
    than being clipped."""
    value = inside_value(name, typical, corners)
    if value is None:
        _, middle, ranges = _table_and_ranges(name, typical, corners)
        # the middle is an entry, so some corner's table leaves it out
        outside = next(c for c, (lo, hi) in ranges.items() if not lo <= middle <= hi)
        lo, hi = ranges[outside]
        raise CharError(f"{name}: no typical entry lies inside every corner's table; the middle {middle:.6g} ns "
                        f"lies outside {outside}'s table ({lo:.6g} to {hi:.6g} ns)")
    return value


def _cell(lib, name: str):
    found = lib.get_groups("cell", name)
    if len(found) != 1:
        raise CharError(f"{name}: {len(found)} cell groups in the Liberty, want one")
    return found[0]


def _timings(lib, cell: str) -> dict[tuple[str, str, str], object]:
    """(pin, related pin, timing_type) -> timing group."""
    out = {}
    for pin in _cell(lib, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"] or "combinational").strip('"')
            out[pin.args[0], str(timing["related_pin"]).strip('"'), kind] = timing
    return out


# timing_type -> the specify line it makes and the tables that fill it
FORMS = {
    "combinational": ("({related} => {pin}) = ({0:.3f}, {1:.3f});", ("cell_rise", "cell_fall")),
    "rising_edge": ("(posedge {related} => ({pin} : {related})) = ({0:.3f}, {1:.3f});", ("cell_rise", "cell_fall")),
    "clear": ("(negedge {related} => ({pin} +: {related})) = ({0:.3f});", ("cell_fall",)),
}
# Only a cell described by a statetable (the clock mux) gets $width lines: one for each level
# where a typical entry lies inside every corner's table, and a comment line where none does.
# The divider's pulse widths stay in the Liberty for timing analysis only; at 1.5 ns slew its
# clock's low width is 0.5714 ns at tt and 0.5705 ns at ss, and no typical entry lies inside
# the ss table.
NOT_IN_MODEL = ("min_pulse_width",)
SETUPHOLD = ("setup_falling", "hold_falling")
EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


def _widths(lib, cell: str) -> bool:
    return bool(_cell(lib, cell).get_groups("statetable"))


def specify_lines(libs: dict[str, object], typical: str, cell: str) -> list[str]:
    """The specify lines of a cell: path delays, one $recrem per recovery and removal pair,
    one $setuphold per setup and hold pair of each constrained edge, and for a statetable cell
    one $width per pulse level, each value a typical table entry (specify_value)."""
    per_corner = {corner: _timings(lib, cell) for corner, lib in libs.items()}
    widths = _widths(libs[typical], cell)
    lines, recrem, setuphold, width_lines = [], {}, {}, []
    for (pin, related, kind), timing in per_corner[typical].items():
        if kind in NOT_IN_MODEL and not widths:
            continue
        if kind in FORMS:
            tables = FORMS[kind][1]
        elif kind in ("recovery_rising", "removal_rising"):
            tables = ("rise_constraint",)
        elif kind in SETUPHOLD + NOT_IN_MODEL:
            tables = tuple(EDGES)
        else:
            raise CharError(f"{cell} {related} -> {pin}: timing_type {kind} has no specify form")
        values = {}
        for table in tables:
            if not timing.get_groups(table):
                continue
            where = f"{cell} {related} -> {pin} {kind} {table}"
            others = {}
            for corner, timings in per_corner.items():
                group = timings.get((pin, related, kind))
                if group is None or not group.get_groups(table):
                    raise CharError(f"{where}: no such table at corner {corner}")
                others[corner] = group.get_groups(table)[0].get_array("values")
            if kind in NOT_IN_MODEL:
                # a pulse width whose corners' tables do not overlap has no $width
                values[table] = inside_value(where, others[typical], others)
                if values[table] is None:
                    width_lines.append(f"// no $width({EDGES[table]} {pin}): no typical entry lies inside every "
                                       "corner's table")
            else:
                values[table] = specify_value(where, others[typical], others)
        if kind in ("recovery_rising", "removal_rising"):
            recrem.setdefault((pin, related), {})[kind] = values["rise_constraint"]
        elif kind in SETUPHOLD:
            if not values:
                raise CharError(f"{cell} {related} -> {pin} {kind}: no rise_constraint or fall_constraint table")
            for table, value in values.items():
                setuphold.setdefault((pin, related, EDGES[table]), {})[kind] = value
        elif kind in NOT_IN_MODEL:
            if pin != related or len(values) != 2:
                raise CharError(f"{cell} {pin} min_pulse_width: want both levels of its own pulse, got "
                                f"{sorted(values)} related to {related}")
            width_lines += [f"$width({EDGES[table]} {pin}, {value:.3f});" for table, value in values.items()
                            if value is not None]
        else:
            missing = [t for t in FORMS[kind][1] if t not in values]
            if missing:
                raise CharError(f"{cell} {related} -> {pin} {kind}: no {missing[0]} table")
            lines.append(FORMS[kind][0].format(*values.values(), pin=pin, related=related))
    for (pin, related), pair in recrem.items():
        if len(pair) != 2:
            raise CharError(f"{cell} {pin} against {related}: recovery and removal come as a pair, got {sorted(pair)}")
        lines.append(f"$recrem(posedge {pin}, posedge {related}, {pair['recovery_rising']:.3f}, "
                     f"{pair['removal_rising']:.3f});")
    for (pin, related, edge), pair in setuphold.items():
        if len(pair) != 2:
            raise CharError(f"{cell} {edge} {pin} against {related}: setup and hold come as a pair, got {sorted(pair)}")
        lines.append(f"$setuphold(negedge {related}, {edge} {pin}, {pair['setup_falling']:.3f}, "
                     f"{pair['hold_falling']:.3f});")
    return lines + width_lines


def with_specify(model: str, cell: str, lines: list[str]) -> str:
    if not lines:
        return model
    block = ["  specify"] + [f"    {line}" for line in lines] + ["  endspecify"]
    text, n = re.subn(r"^endmodule\b", "\n".join(block) + "\nendmodule", model, count=1, flags=re.M)
    if n != 1:
        raise CharError(f"{cell}: its model has no endmodule line")
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pulsetread.views.verilog")
    ap.add_argument("out", type=Path)
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "build" / "lib")
    args = ap.parse_args(argv)
    try:
        corners = ngspice.corners()
        typical = ngspice.typical(corners)
        libs = {c.name: liberty.read(args.lib_dir / c.liberty) for c in corners}
        parts = [f"// pt_ck12.v: functional models with specify delays in ns from {typical.liberty}.\n"
                 f"// Generated by pulsetread.views.verilog (make verilog) from cells/NAME/NAME.v; do not edit.\n"]
        for cell in settings_mod.library_cells():
            src = ROOT / "cells" / cell / f"{cell}.v"
            try:
                model = src.read_text()
            except OSError as e:
                raise CharError(f"{cell}: cannot read {src} ({e.strerror})") from e
            parts.append(with_specify(model, cell, specify_lines(libs, typical.name, cell)))
    except SimError as e:
        print(f"verilog: {e}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(parts))
    print(f"verilog: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
