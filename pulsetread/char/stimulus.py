from __future__ import annotations

from ..ngspice import Corner, Session, tran
from .settings import CharError, Settings

# instance -> its start state; each session's deck holds the instances its part drives
INSTANCES = {"a": "q0", "b": "q1", "c": "q1", "d": "q1_clock_high", "r": "clear"}
# a 2 ps largest step moved clock-to-Q by under 0.1 ps against 0.67 ps (tt, 10 ps slew, five
# instances of the schematic in one deck) and cut that transient from 7.3 s to 2.3 s
MIN_STEP_NS = 0.002


def quiet(k: str, vdd: float) -> tuple[float, float]:
    """Clock and clear-pin levels of instance k while it is not in use."""
    clock = vdd if INSTANCES[k] == "q1_clock_high" else 0.0
    clear = 0.0 if INSTANCES[k] == "clear" else vdd
    return clock, clear


def pulse(start: float, ramp: float, width: float, low: float, high: float) -> list[tuple[float, float]]:
    """A pulse from low to high and back whose 50% points lie `width` apart; a pulse narrower
    than its ramp is a triangle that still crosses 50% at both points."""
    if width > ramp:
        return [(0, low), (start, low), (start + ramp, high), (start + width, high), (start + width + ramp, low)]
    peak = low + (high - low) * (width + ramp) / (2 * ramp)
    return [(0, low), (start, low), (start + (width + ramp) / 2, peak), (start + width + ramp, low)]


def edge_at(start: float, ramp: float, low: float, high: float) -> list[tuple[float, float]]:
    return [(0, low), (start, low), (start + ramp, high)]


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


class Bench:
    """The open session of one cell and corner, and the transients it runs."""

    def __init__(self, cell: str, corner: Corner, settings: Settings, session: Session | None,
                 instances: str = "".join(INSTANCES)):
        self.cell, self.corner, self.settings, self.session = cell, corner, settings, session
        self.instances = instances
        self.vdd = corner.vdd
        self.vth = settings.delay_pct / 100 * self.vdd
        self.lo, self.hi = (p / 100 * self.vdd for p in settings.slew_pct)
        self.where = f"{cell} at {corner.name}"

    @property
    def log_hint(self) -> str:
        return f" (see {self.session.out_path})" if self.session is not None else ""

    def ramp(self, slew: float) -> float:
        lo, hi = self.settings.slew_pct
        return slew * 100.0 / (hi - lo)

    def run(self, sources: dict[str, list[tuple[float, float]]], loads: dict[str, float], end: float,
            step: float, measures: list[str]) -> dict[str, float]:
        commands = []
        unknown = {src.split("_")[-1] for src in sources} - set(self.instances)
        if unknown:
            raise CharError(f"{self.where}: no instance {sorted(unknown)} in this session")
        for k in self.instances:
            clock, clear = quiet(k, self.vdd)
            for src, level in ((f"vck_{k}", clock), (f"vrb_{k}", clear)):
                points = sources.get(src, [(0, level), (1, level)])
                commands.append(f"alter @{src}[pwl] = [ {pwl(points)} ]")
            commands.append(f"alter cl_{k} = {loads.get(k, self.settings.load_min_ff):g}f")
        step = float(f"{step:.3g}")
        commands.append(tran(step, end, step))
        return self.session.tran(commands, [f"meas tran {m}" for m in measures])

    def settled(self, value: float | None, high: bool) -> bool:
        if value is None:
            return False
        want = self.vdd if high else 0.0
        return abs(value - want) <= self.settings.settle_pct / 100 * self.vdd

    @staticmethod
    def held_measures(k: str, nets, end: float) -> list[str]:
        """Instance k's two supply currents and each net of its start state at `end` ns, for
        held_leakage."""
        return ([f"i{k}p find i(vpwr_{k}) at={end:g}n", f"i{k}b find i(vpb_{k}) at={end:g}n"]
                + [f"n{k}_{net} find v(x{k}.{net}) at={end:g}n" for net in nets])

    def held_leakage(self, k: str, state: str, vals: dict[str, float], levels: dict[str, int],
                     extra: list[tuple[str, str, int]] = (), hint: str = "") -> float:
        """Instance k's leakage (W) from the end of one run of held_measures: every net of
        `levels`, and every (measure, net, level) of `extra`, must sit at its level, and both
        supply currents must have resolved."""
        expected = [(f"n{k}_{net}", net, level) for net, level in levels.items()] + list(extra)
        for key, net, level in expected:
            if not self.settled(vals.get(key), level == 1):
                got = f"{vals[key]:.4g} V" if key in vals else "nothing"
                raise CharError(f"{self.where}: start state {state} does not hold: net {net} ends at {got}, "
                                f"not {level * self.vdd:g} V (rules/char.toml states)")
        amps = vals.get(f"i{k}p"), vals.get(f"i{k}b")
        if None in amps:
            raise CharError(f"{self.where}: leakage of state {state} did not resolve{hint}")
        watts = -self.vdd * sum(amps)
        if watts < 0:
            raise CharError(f"{self.where}: leakage of state {state} comes out negative ({watts:.3g} W)")
        return watts

    @staticmethod
    def step(span: float, points: int = 1000) -> float:
        """Largest time step: the pwl corners are breakpoints, so the input edges are exact
        whatever the step, and a thousandth of the span resolves the output's transition."""
        return max(MIN_STEP_NS, span / points)


def settle_ns(settings: Settings, ramp: float, load_ff: float, top_ff: float) -> float:
    """Time for every edge of a table point to settle: the input ramp, the output's own
    transition (2 x max_transition at the top load) and the flop's internal stages."""
    out = 2 * settings.max_transition_ns * load_ff / top_ff
    return float(f"{1.5 * ramp + 3 * out + 0.8:.6g}")
