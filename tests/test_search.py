from __future__ import annotations

import pytest

from pulsetread.char import search
from pulsetread.char.settings import CharError

STEP = 0.001
WINDOW = 0.04


def above(edge: float, calls: list | None = None):
    def passes(x: float) -> bool:
        if calls is not None:
            calls.append(x)
        return x >= edge
    return passes


@pytest.mark.parametrize("edge", [0.3 - WINDOW / 2 + 0.0005, 0.3 + WINDOW / 2 - 0.0005,    # just inside
                                  0.3 - WINDOW / 2 - 0.0005, 0.3 + WINDOW / 2 + 0.0005])   # just outside
def test_edge_at_the_window_ends(edge):
    found = search.edge(above(edge), 0.3, WINDOW, STEP, "t")
    assert edge <= found <= edge + STEP


@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_edge_half_a_nanosecond_from_the_guess_is_bracketed(offset):
    calls = []
    found = search.edge(above(0.3 + offset, calls), 0.3, WINDOW, STEP, "t")
    assert 0.3 + offset <= found <= 0.3 + offset + STEP
    assert len(calls) < 2 + search.MAX_WIDENINGS + 12


def test_edge_of_a_negative_constraint():
    assert -0.151 <= search.edge(above(-0.1503), 0.0, 0.2, STEP, "t") <= -0.1503 + STEP


@pytest.mark.parametrize("always", [True, False])
def test_no_edge_fails_naming_the_table(always):
    with pytest.raises(CharError, match="recovery at clock slew 0.01 ns.*no edge found"):
        search.edge(lambda x: always, 0.0, WINDOW, STEP, "recovery at clock slew 0.01 ns")


def test_a_cell_that_passes_below_and_fails_above_is_refused():
    with pytest.raises(CharError, match="passes at .* but fails at"):
        search.edge(lambda x: x < 0.3, 0.3, WINDOW, STEP, "t")


def test_window_and_step_must_be_positive():
    with pytest.raises(CharError):
        search.edge(above(0.0), 0.0, 0.0, STEP, "t")
    with pytest.raises(CharError):
        search.edge(above(0.0), 0.0, WINDOW, 0.0, "t")


AXIS = (0.01, 0.1224745, 1.5)


def test_predict_follows_the_neighbours_slope():
    # the kit's dfrtp_1 ss setup moves about 0.42 ns per ns of slew
    done = {(0, 0): 0.10, (0, 1): 0.10 + 0.42 * (AXIS[1] - AXIS[0])}
    guess = search.predict(done, 0, 2, AXIS, AXIS)
    assert guess == pytest.approx(0.10 + 0.42 * (AXIS[2] - AXIS[0]))
    # down a column likewise
    done = {(0, 0): 0.2, (1, 0): 0.3}
    assert search.predict(done, 2, 0, AXIS, AXIS) == pytest.approx(0.3 + 0.1 / (AXIS[1] - AXIS[0]) * (AXIS[2] - AXIS[1]))


def test_predict_plane_and_single_neighbour():
    done = {(0, 0): 0.1, (0, 1): 0.2, (1, 0): 0.4}
    assert search.predict(done, 1, 1, AXIS, AXIS) == pytest.approx(0.5)
    assert search.predict({(0, 0): 0.1}, 0, 1, AXIS, AXIS) == 0.1
    assert search.predict({(0, 0): 0.1}, 1, 0, AXIS, AXIS) == 0.1
    assert search.predict({}, 0, 0, AXIS, AXIS) is None
