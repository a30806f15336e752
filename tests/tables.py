from __future__ import annotations

import bisect

import numpy as np


def bilinear(index_1, index_2, values, x, y):
    """A Liberty table read as a timer reads it, inside the table only."""
    index_1, index_2, values = (np.asarray(a, dtype=float) for a in (index_1, index_2, values))
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"({x}, {y}) lies outside the table")
    i = min(bisect.bisect_right(list(index_1), x) - 1, len(index_1) - 2)
    j = min(bisect.bisect_right(list(index_2), y) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    w = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - w) * values[i, j] + u * (1 - w) * values[i + 1, j]
                 + (1 - u) * w * values[i, j + 1] + u * w * values[i + 1, j + 1])


def arc_delays_ns(lib, cell: str, pin: str, related: str, slew_ns: float, load_pf: float,
                  timing_type: str | None = None) -> tuple[float, float]:
    """cell_rise and cell_fall of the one arc from related to pin, read at slew and load."""
    cells = lib.get_groups("cell", cell)
    assert len(cells) == 1, f"{len(cells)} groups of cell {cell}"
    pins = [p for p in cells[0].get_groups("pin") if p.args[0] == pin]
    assert len(pins) == 1, f"no pin {pin}"
    arcs = [t for t in pins[0].get_groups("timing") if str(t["related_pin"]).strip('"') == related
            and (timing_type is None or str(t["timing_type"]).strip('"') == timing_type)]
    assert len(arcs) == 1, f"{len(arcs)} arcs from {related} to {pin}"
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        table = arcs[0].get_groups(kind)
        assert len(table) == 1, f"no {kind} table"
        values = table[0].get_array("values")
        assert values.shape == (7, 7), f"{kind} is {values.shape}"
        delays.append(bilinear(table[0].get_array("index_1")[0], table[0].get_array("index_2")[0],
                               values, slew_ns, load_pf))
    return delays[0], delays[1]
