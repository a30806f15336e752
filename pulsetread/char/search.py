from __future__ import annotations

from typing import Callable

from .settings import CharError

MAX_WIDENINGS = 8


def edge(passes: Callable[[float], bool], guess: float, window: float, step: float, where: str) -> float:
    """The least passing value, to within step (the passing end of the last interval). The
    constraint must pass above its edge and fail below it. The window around the guess widens
    until it holds a failing value below a passing one, then halves down to the step; each
    call of `passes` is one transient."""
    if not (window > 0 and step > 0):
        raise CharError(f"{where}: window {window} and step {step} must be positive")
    lo, hi = guess - window / 2, guess + window / 2
    lo_passes, hi_passes = passes(lo), passes(hi)
    widenings = 0
    while lo_passes or not hi_passes:
        if lo_passes and not hi_passes:
            raise CharError(f"{where}: passes at {lo:.6g} but fails at {hi:.6g}, so the cell does not "
                            f"work above a single edge there")
        widenings += 1
        if widenings > MAX_WIDENINGS:
            state = "passes" if lo_passes else "fails"
            raise CharError(f"{where}: no edge found; the cell {state} from {lo:.6g} to {hi:.6g} ns "
                            f"after {MAX_WIDENINGS} widenings of the window")
        width = hi - lo
        if lo_passes:
            hi, hi_passes = lo, True
            lo = lo - 2 * width
            lo_passes = passes(lo)
        else:
            lo, lo_passes = hi, False
            hi = hi + 2 * width
            hi_passes = passes(hi)
    while hi - lo > step:
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def predict(done: dict[tuple[int, int], float], i: int, k: int, axis_i, axis_k) -> float | None:
    """A guess for point (i, k) of a table from the points already found: the neighbour's
    value moved by the slope of the row or column beside it, so a constraint that grows with
    slew keeps its window near the edge."""
    left, up, corner = done.get((i, k - 1)), done.get((i - 1, k)), done.get((i - 1, k - 1))
    if left is not None and up is not None and corner is not None:
        return left + up - corner
    for near_at, far_at, axis, at in (((i, k - 1), (i, k - 2), axis_k, k), ((i - 1, k), (i - 2, k), axis_i, i)):
        near, far = done.get(near_at), done.get(far_at)
        if near is not None and far is not None:
            slope = (near - far) / (axis[at - 1] - axis[at - 2])
            return near + slope * (axis[at] - axis[at - 1])
        if near is not None:
            return near
    return None
