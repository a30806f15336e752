from __future__ import annotations

import re
from pathlib import Path

from .settings import CharError

MAX_MODEL_LOADS = 24
MAX_TRANSIENTS = 4000
MAX_TIME_POINTS = 1_500_000

_TOTAL = re.compile(r"corner=(\S+) total model_loads=(\d+) transients=(\d+) time_points=(\d+)")
_CELL = re.compile(r"corner=(\S+) cell=(\S+) model_loads=(\d+) transients=(\d+) time_points=(\d+) seconds=[\d.]+")


def cell_line(corner: str, cell: str, loads: int, transients: int, points: int, seconds: float) -> str:
    return (f"corner={corner} cell={cell} model_loads={loads} transients={transients} time_points={points} "
            f"seconds={seconds:.1f}")


def total_line(corner: str, loads: int, transients: int, points: int) -> str:
    return f"corner={corner} total model_loads={loads} transients={transients} time_points={points}"


def totals(path: Path) -> dict[str, tuple[int, int, int]]:
    """corner -> (model loads, transients, time points); every line must parse and each
    corner's cell lines must add up to its total."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise CharError(f"cannot read the characterisation log {path} ({e.strerror})") from e
    sums: dict[str, list[int]] = {}
    out: dict[str, tuple[int, int, int]] = {}
    for n, line in enumerate(lines, 1):
        if m := _CELL.fullmatch(line):
            s = sums.setdefault(m[1], [0, 0, 0])
            for i, value in enumerate(m.groups()[2:]):
                s[i] += int(value)
        elif m := _TOTAL.fullmatch(line):
            out[m[1]] = (int(m[2]), int(m[3]), int(m[4]))
        else:
            raise CharError(f"{path}:{n}: unreadable line {line!r}")
    for corner, total in out.items():
        if tuple(sums.get(corner, (0, 0, 0))) != total:
            raise CharError(f"{path}: corner {corner} totals {total} but its cells add up to {sums.get(corner)}")
    if not out:
        raise CharError(f"{path}: no corner totals")
    return out


def over(counts: dict[str, tuple[int, int, int]], corners: list[str]) -> list[str]:
    """What breaks the budget: a corner missing from the log, or over any count."""
    problems = []
    for corner in corners:
        if corner not in counts:
            problems.append(f"corner {corner}: not in the log")
            continue
        for value, limit, what in zip(counts[corner], (MAX_MODEL_LOADS, MAX_TRANSIENTS, MAX_TIME_POINTS),
                                      ("model loads", "transients", "transient time points")):
            if value > limit:
                problems.append(f"corner {corner}: {value} {what}, over {limit}")
    return problems
