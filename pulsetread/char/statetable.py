from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from itertools import product

from liberty.types import Attribute, EscapedString, Group

from .settings import CharError

INPUTS = ("CLK0", "CLK1", "SEL", "RESET_B")
NODES = ("M0", "EN0", "M1", "EN1")
STATE_FUNCTION = "(CLK0&EN0) | (CLK1&EN1)"
LEVELS = {"L": 0, "H": 1, "-": None}
NEXT_SYMBOLS = ("L", "H", "N")


class StatetableError(CharError):
    pass


@dataclass(frozen=True)
class Row:
    inputs: tuple[str, ...]
    nodes: tuple[str, ...]
    next: tuple[str, ...]

    def text(self) -> str:
        return " : ".join(" ".join(part) for part in (self.inputs, self.nodes, self.next))

    def matches(self, inputs, nodes) -> bool:
        """An unknown node (None) matches only '-'."""
        return all(s == "-" or (v is not None and LEVELS[s] == v)
                   for s, v in zip(self.inputs + self.nodes, tuple(inputs) + tuple(nodes)))


def step(inputs: tuple[int, ...], nodes: tuple[int, ...]) -> tuple[int, ...]:
    """One pass of both flops from the present node values. A master follows its D while its
    clock is high and holds while it is low; RESET_B low clears it in both phases. A slave
    follows its master while its clock is low."""
    clk0, clk1, sel, reset_b = inputs
    m0, en0, m1, en1 = nodes
    d0 = int(not sel and not en1 and not m1)
    d1 = int(sel and not en0 and not m0)
    next_m0 = 0 if not reset_b else d0 if clk0 else m0
    next_m1 = 0 if not reset_b else d1 if clk1 else m1
    return (next_m0, en0 if clk0 else m0, next_m1, en1 if clk1 else m1)


def settle(inputs: tuple[int, ...], nodes: tuple[int, ...], model=step, limit: int = 16) -> tuple[int, ...]:
    """The node values the model settles to from `nodes` with the inputs held."""
    seen = [tuple(nodes)]
    for _ in range(limit):
        following = tuple(model(tuple(inputs), seen[-1]))
        if following == seen[-1]:
            return following
        if following in seen:
            raise StatetableError(f"inputs {inputs} from nodes {tuple(nodes)}: the model cycles through "
                                  f"{seen[seen.index(following):]} and never settles")
        seen.append(following)
    raise StatetableError(f"inputs {inputs} from nodes {tuple(nodes)}: not settled after {limit} passes")


def settled_table(model=step) -> dict[tuple[tuple[int, ...], tuple[int, ...]], tuple[int, ...]]:
    return {(i, n): settle(i, n, model) for i in product((0, 1), repeat=len(INPUTS))
            for n in product((0, 1), repeat=len(NODES))}


def _points(cube: tuple):
    choices = [(0, 1) if v is None else (v,) for v in cube]
    for point in product(*choices):
        yield point[:len(INPUTS)], point[len(INPUTS):]


def _next_symbols(cube: tuple, table: dict) -> tuple[str, ...] | None:
    """Each next node as L or H where it is constant over the cube, else N where it keeps its
    present value; None where neither holds."""
    points = list(_points(cube))
    symbols = []
    for k in range(len(NODES)):
        values = {table[p][k] for p in points}
        if len(values) == 1:
            symbols.append("LH"[values.pop()])
        elif all(table[p][k] == p[1][k] for p in points):
            symbols.append("N")
        else:
            return None
    return tuple(symbols)


def rows(model=step) -> list[Row]:
    """Disjoint rows covering every input vector and node state, as few as splitting one
    variable at a time can give. Between splits of equal cost an input goes first, so a node
    whose value does not matter stays '-'."""
    table = settled_table(model)
    names = len(INPUTS) + len(NODES)

    @lru_cache(maxsize=None)
    def cover(cube: tuple) -> tuple[Row, ...]:
        symbols = _next_symbols(cube, table)
        if symbols is not None:
            marks = tuple("-" if v is None else "LH"[v] for v in cube)
            return (Row(marks[:len(INPUTS)], marks[len(INPUTS):], symbols),)
        best = None
        for k in range(names):
            if cube[k] is not None:
                continue
            low, high = (cube[:k] + (v,) + cube[k + 1:] for v in (0, 1))
            found = cover(low) + cover(high)
            if best is None or len(found) < len(best):
                best = found
        return best

    return list(cover((None,) * names))


def lookup(table_rows: list[Row], inputs, nodes) -> tuple[int | None, ...]:
    """The next nodes by the first row that matches; a node left unknown (None) stays so
    where its row says N. No matching row is an error."""
    for row in table_rows:
        if row.matches(inputs, nodes):
            return tuple(v if s == "N" else LEVELS[s] for s, v in zip(row.next, nodes))
    raise StatetableError(f"no statetable row for inputs {tuple(inputs)} and nodes {tuple(nodes)}")


def mismatches(table_rows: list[Row], model=step) -> list[str]:
    """Every input vector and node state whose looked-up next state is not the model's settled one."""
    out = []
    for (inputs, nodes), want in settled_table(model).items():
        try:
            got = lookup(table_rows, inputs, nodes)
        except StatetableError as e:
            out.append(str(e))
            continue
        if got != want:
            out.append(f"inputs {inputs} nodes {nodes}: table gives {got}, model settles to {want}")
    return out


def gclk(inputs, nodes) -> int | None:
    """The state function, with None for an unknown level."""
    clk0, clk1 = inputs[0], inputs[1]
    en0, en1 = nodes[1], nodes[3]

    def both(a, b):
        if a == 0 or b == 0:
            return 0
        return None if a is None or b is None else 1

    x, y = both(clk0, en0), both(clk1, en1)
    if x == 1 or y == 1:
        return 1
    return None if x is None or y is None else 0


def group(table_rows: list[Row]) -> Group:
    g = Group("statetable", [EscapedString(" ".join(INPUTS)), EscapedString(" ".join(NODES))])
    g.attributes.append(Attribute("table", EscapedString(", \\\n        ".join(r.text() for r in table_rows))))
    return g


def parse(text: str) -> list[Row]:
    """The rows of a statetable's `table` text; a row of the wrong length or with an unknown
    symbol is an error."""
    text = text.replace("\\\n", " ").strip().strip('"')
    if not text.strip():
        raise StatetableError("the statetable has no rows")
    out = []
    for n, raw in enumerate(text.split(","), 1):
        parts = raw.split(":")
        if len(parts) != 3:
            raise StatetableError(f"statetable row {n} '{raw.strip()}': want inputs : nodes : next nodes")
        inputs, nodes, following = (tuple(p.split()) for p in parts)
        for what, got, want, allowed in (("inputs", inputs, INPUTS, LEVELS),
                                         ("nodes", nodes, NODES, LEVELS),
                                         ("next nodes", following, NODES, NEXT_SYMBOLS)):
            if len(got) != len(want):
                raise StatetableError(f"statetable row {n} '{raw.strip()}': {len(got)} {what}, want {len(want)}")
            bad = [s for s in got if s not in allowed]
            if bad:
                raise StatetableError(f"statetable row {n} '{raw.strip()}': symbol {bad[0]!r} in its {what}")
        out.append(Row(inputs, nodes, following))
    return out


def from_cell(cell: Group) -> list[Row]:
    """The rows of a cell group's one statetable over INPUTS and NODES."""
    found = cell.get_groups("statetable")
    if len(found) != 1:
        raise StatetableError(f"{len(found)} statetable groups in cell {cell.args[0]}, want one")
    names = tuple(str(a).strip('"') for a in found[0].args)
    if names != (" ".join(INPUTS), " ".join(NODES)):
        raise StatetableError(f"statetable over {names}, want ({' '.join(INPUTS)!r}, {' '.join(NODES)!r})")
    table = found[0]["table"]
    if table is None:
        raise StatetableError(f"the statetable of {cell.args[0]} has no table")
    return parse(str(table))
