from __future__ import annotations

from itertools import product

import pytest

from pulsetread.char import liberty, statetable
from pulsetread.char.statetable import Row, StatetableError
from mux_standin import CELL, TT, write

ROWS = statetable.rows()
VECTORS = list(product((0, 1), repeat=4))


def test_settle_holds_a_steady_state_and_follows_the_flops():
    # both clocks low, RESET_B high: each slave takes its master
    assert statetable.settle((0, 0, 0, 1), (1, 0, 0, 1)) == (1, 1, 0, 0)
    # CLK0 high, SEL low, side 1 clear: master 0 opens to 1, slave 0 holds
    assert statetable.settle((1, 0, 0, 1), (0, 0, 0, 0)) == (1, 0, 0, 0)
    # both clocks high, SEL high: master 0 clears, then master 1 sets
    assert statetable.settle((1, 1, 1, 1), (1, 0, 0, 0)) == (0, 0, 1, 0)


def test_settle_fails_on_a_cycle_and_on_a_long_chain():
    def toggling(inputs, nodes):
        return (1 - nodes[0],) + tuple(nodes[1:])

    with pytest.raises(StatetableError, match="cycles"):
        statetable.settle((0, 0, 0, 1), (0, 0, 0, 0), toggling)

    def filling(inputs, nodes):
        n = list(nodes)
        if 0 in n:
            n[n.index(0)] = 1
        return tuple(n)

    assert statetable.settle((0, 0, 0, 1), (0, 0, 0, 0), filling, limit=5) == (1, 1, 1, 1)
    with pytest.raises(StatetableError, match="not settled after 4"):
        statetable.settle((0, 0, 0, 1), (0, 0, 0, 0), filling, limit=4)


def test_rows_refused_for_a_model_that_never_settles():
    def oscillating(inputs, nodes):
        return (1 - nodes[0],) + tuple(nodes[1:]) if inputs == (1, 1, 0, 1) else statetable.step(inputs, nodes)

    with pytest.raises(StatetableError, match=r"inputs \(1, 1, 0, 1\)"):
        statetable.rows(oscillating)


def test_every_vector_and_state_gives_the_settled_state():
    assert len(statetable.settled_table()) == 16 * 16
    assert statetable.mismatches(ROWS) == []


def test_rows_are_disjoint():
    for inputs in VECTORS:
        for nodes in VECTORS:
            hits = [r for r in ROWS if r.matches(inputs, nodes)]
            assert len(hits) == 1, (inputs, nodes, hits)


def test_reset_with_both_clocks_low_leaves_any_state():
    unknown = (None,) * 4
    for sel in (0, 1):
        assert statetable.lookup(ROWS, (0, 0, sel, 0), unknown) == (0, 0, 0, 0)


def test_unknown_nodes_never_give_a_wrong_level():
    """Where a row matches nodes left unknown, each level it gives is the settled one of every
    way of filling them in, and a node it keeps (N) stays unknown."""
    for inputs in VECTORS:
        for nodes in product((0, 1, None), repeat=4):
            try:
                got = statetable.lookup(ROWS, inputs, nodes)
            except StatetableError:
                continue
            fills = product(*[(0, 1) if v is None else (v,) for v in nodes])
            for filled in fills:
                want = statetable.settle(inputs, filled)
                for g, w in zip(got, want):
                    assert g is None or g == w, (inputs, nodes, filled, got, want)


def test_lookup_takes_the_first_matching_row():
    first = Row(("-",) * 4, ("-",) * 4, ("H", "H", "H", "H"))
    assert statetable.lookup([first] + ROWS, (0, 0, 0, 0), (0, 0, 0, 0)) == (1, 1, 1, 1)
    assert statetable.lookup(ROWS + [first], (0, 0, 0, 0), (0, 0, 0, 0)) == (0, 0, 0, 0)
    assert statetable.mismatches([first] + ROWS)


def test_a_missing_or_altered_row_is_found():
    for k in range(len(ROWS)):
        fewer = ROWS[:k] + ROWS[k + 1:]
        assert any("no statetable row" in m for m in statetable.mismatches(fewer)), k
    r = ROWS[0]
    flipped = Row(r.inputs, r.nodes, tuple({"L": "H", "H": "L", "N": "L"}[s] for s in r.next))
    assert statetable.mismatches([flipped] + ROWS[1:])


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    ("L L - : - - - - : L L L L", "3 inputs"),
    ("L L - L : - - - - - : L L L L", "5 nodes"),
    ("L L - L : - - - - : L L L", "3 next nodes"),
    ("L L - L : - - - - L L L L", "inputs : nodes : next nodes"),
    ("L L - Q : - - - - : L L L L", "symbol 'Q' in its inputs"),
    ("L L - L : - N - - : L L L L", "symbol 'N' in its nodes"),
    ("L L - L : - - - - : L L - L", "symbol '-' in its next nodes"),
    ("L L - L : - - - - : L L L L, ", "row 2"),
])
def test_garbled_table_refused(text, message):
    with pytest.raises(StatetableError, match=message):
        statetable.parse(text)


def test_liberty_round_trip(tmp_path):
    cell = liberty.read(write(tmp_path, TT)).get_groups("cell", CELL)[0]
    read = statetable.from_cell(cell)
    assert read == ROWS
    assert statetable.mismatches(read) == []
    assert statetable.lookup(read, (0, 0, 1, 0), (None,) * 4) == (0, 0, 0, 0)


def _edited(tmp_path, old, new):
    path = write(tmp_path, TT)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return liberty.read(path).get_groups("cell", CELL)[0]


def test_liberty_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(StatetableError, match="0 statetable groups"):
        statetable.from_cell(_edited(tmp_path, "statetable (", "statetablex ("))
    with pytest.raises(StatetableError, match="has no table"):
        statetable.from_cell(_edited(tmp_path, "table : ", "tablex : "))
    with pytest.raises(StatetableError, match="statetable over"):
        statetable.from_cell(_edited(tmp_path, '"M0 EN0 M1 EN1"', '"M0 EN0 M1 Q"'))
    with pytest.raises(StatetableError, match="symbol 'X'"):
        statetable.from_cell(_edited(tmp_path, "L L - L : - - - - : L L L L", "L L - L : - - - - : L X L L"))
    # a row dropped from the file leaves vectors with no row
    rows = statetable.from_cell(_edited(tmp_path, "L L - L : - - - - : L L L L, \\\n", ""))
    assert len(rows) == len(ROWS) - 1 and statetable.mismatches(rows)


def test_state_function_with_unknown_levels():
    assert statetable.gclk((1, 0, 0, 1), (None, 1, None, None)) == 1
    assert statetable.gclk((0, 0, 1, 1), (None,) * 4) == 0
    assert statetable.gclk((1, 0, 0, 1), (None,) * 4) is None
    assert statetable.gclk((0, 1, 1, 1), (0, 0, 0, 1)) == 1
    assert statetable.gclk((1, 1, 0, 1), (0, 0, 0, 0)) == 0
