from __future__ import annotations

import re
from pathlib import Path

from .settings import CharError

MAX_MODEL_LOADS = 24
MAX_TRANSIENTS = 4000

_TOTAL = re.compile(r"corner=(\S+) total model_loads=(\d+) transients=(\d+)")
_CELL = re.compile(r"corner=(\S+) cell=(\S+) model_loads=(\d+) transients=(\d+) seconds=[\d.]+")


def totals(path: Path) -> dict[str, tuple[int, int]]:
    """corner -> (model loads, transients); every line must parse and each corner's cell
    lines must add up to its total."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise CharError(f"cannot read the characterisation log {path} ({e.strerror})") from e
    sums: dict[str, list[int]] = {}
    out: dict[str, tuple[int, int]] = {}
    for n, line in enumerate(lines, 1):
        if m := _CELL.fullmatch(line):
            s = sums.setdefault(m[1], [0, 0])
            s[0] += int(m[3])
            s[1] += int(m[4])
        elif m := _TOTAL.fullmatch(line):
            out[m[1]] = (int(m[2]), int(m[3]))
        else:
            raise CharError(f"{path}:{n}: unreadable line {line!r}")
    for corner, total in out.items():
        if tuple(sums.get(corner, (0, 0))) != total:
            raise CharError(f"{path}: corner {corner} totals {total} but its cells add up to {sums.get(corner)}")
    if not out:
        raise CharError(f"{path}: no corner totals")
    return out


def over(counts: dict[str, tuple[int, int]], corners: list[str]) -> list[str]:
    """What breaks the budget: a corner missing from the log, or over either count."""
    problems = []
    for corner in corners:
        if corner not in counts:
            problems.append(f"corner {corner}: not in the log")
            continue
        loads, transients = counts[corner]
        if loads > MAX_MODEL_LOADS:
            problems.append(f"corner {corner}: {loads} model loads, over {MAX_MODEL_LOADS}")
        if transients > MAX_TRANSIENTS:
            problems.append(f"corner {corner}: {transients} transients, over {MAX_TRANSIENTS}")
    return problems
