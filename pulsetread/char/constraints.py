from __future__ import annotations

from . import search
from .combinational import LEAD_NS
from .settings import CharError
from .stimulus import Bench, edge_at, pulse, settle_ns

FIRST_GUESS_NS = {"recovery": 0.0, "removal": 0.0, "clock_high": 0.2, "clock_low": 0.2, "clear_low": 0.2}
FIRST_WINDOW_NS = 0.2
NEXT_WINDOW_NS = 0.04
SETTLE_NS = 0.5


class Constraints:
    """Pass tests of each constraint at one value, for the edge search."""

    def __init__(self, bench: Bench, refs: dict[str, dict[float, float]]):
        self.bench = bench
        self.refs = refs
        self.limit = 1 + bench.settings.pushout_pct / 100

    def ref(self, table: str, slew: float) -> float:
        """The free clock-to-Q (or clear-to-Q) delay at the first load, ns."""
        return self.refs[table][slew]

    def recovery(self, clock_slew: float, clear_slew: float, value: float) -> bool:
        """Clear released `value` before the clock's 50% point: the edge must count."""
        bench = self.bench
        vdd = bench.vdd
        clock_ramp, clear_ramp = bench.ramp(clock_slew), bench.ramp(clear_slew)
        clock_mid = LEAD_NS + max(clock_ramp / 2, clear_ramp / 2 + value)
        ref = self.ref("clk_q_rise", clock_slew)
        end = max(clock_mid + clock_ramp / 2, clock_mid - value + clear_ramp / 2) + 3 * ref + SETTLE_NS
        step = bench.step(end)
        sources = {"vck_r": edge_at(clock_mid - clock_ramp / 2, clock_ramp, 0, vdd),
                   "vrb_r": edge_at(clock_mid - value - clear_ramp / 2, clear_ramp, 0, vdd)}
        vals = bench.run(sources, {}, end, step,
                         [f"d trig v(ck_r) val={bench.vth:g} rise=1 targ v(q_r) val={bench.vth:g} rise=1",
                          f"qe find v(q_r) at={end - step:.6g}n"])
        return "d" in vals and vals["d"] * 1e9 <= self.limit * ref and bench.settled(vals.get("qe"), True)

    def removal(self, clock_slew: float, clear_slew: float, value: float) -> bool:
        """Clear released `value` after the clock's 50% point: the edge must not count."""
        bench = self.bench
        vdd = bench.vdd
        clock_ramp, clear_ramp = bench.ramp(clock_slew), bench.ramp(clear_slew)
        clock_mid = LEAD_NS + max(clock_ramp / 2, clear_ramp / 2 - value)
        ref = self.ref("clk_q_rise", clock_slew)
        end = max(clock_mid + clock_ramp / 2, clock_mid + value + clear_ramp / 2) + 3 * ref + SETTLE_NS
        step = bench.step(end)
        sources = {"vck_r": edge_at(clock_mid - clock_ramp / 2, clock_ramp, 0, vdd),
                   "vrb_r": edge_at(clock_mid + value - clear_ramp / 2, clear_ramp, 0, vdd)}
        vals = bench.run(sources, {}, end, step,
                         [f"qm max v(q_r) from={clock_mid - clock_ramp / 2:.6g}n to={end:.6g}n",
                          f"qe find v(q_r) at={end - step:.6g}n"])
        return ("qm" in vals and vals["qm"] <= bench.settings.glitch_pct / 100 * vdd
                and bench.settled(vals.get("qe"), False))

    def clock_high(self, slew: float, width: float) -> bool:
        """A clock pulse high of `width`: both q0 and q1 must toggle in time and stay."""
        if width <= 0:
            return False
        bench = self.bench
        vdd = bench.vdd
        ramp = bench.ramp(slew)
        clock = pulse(LEAD_NS, ramp, width, 0, vdd)
        slowest = max(self.ref("clk_q_rise", slew), self.ref("clk_q_fall", slew))
        end = LEAD_NS + width + ramp + 3 * slowest + SETTLE_NS
        step = bench.step(end)
        vals = bench.run({"vck_a": clock, "vck_b": clock}, {}, end, step, self._toggles(1, end, step))
        return self._toggled(vals, slew)

    def clock_low(self, slew: float, width: float) -> bool:
        """A clock pulse low of `width` after a settled high: the second rise must toggle both."""
        if width <= 0:
            return False
        bench = self.bench
        vdd = bench.vdd
        ramp = bench.ramp(slew)
        settings = bench.settings
        high = settle_ns(settings, ramp, settings.load_min_ff, settings.cells[bench.cell].load_max_ff)
        clock = [(0, 0), (LEAD_NS, 0), (LEAD_NS + ramp, vdd)] + pulse(LEAD_NS + high, ramp, width, vdd, 0)[1:]
        slowest = max(self.ref("clk_q_rise", slew), self.ref("clk_q_fall", slew))
        end = LEAD_NS + high + width + ramp + 3 * slowest + SETTLE_NS
        step = bench.step(end)
        vals = bench.run({"vck_a": clock, "vck_b": clock}, {}, end, step, self._toggles(2, end, step))
        return self._toggled(vals, slew, swap=True)

    def _toggles(self, rise: int, end: float, step: float) -> list[str]:
        v = self.bench.vth
        return [f"da trig v(ck_a) val={v:g} rise={rise} targ v(q_a) val={v:g} {'rise' if rise == 1 else 'fall'}=1",
                f"db trig v(ck_b) val={v:g} rise={rise} targ v(q_b) val={v:g} {'fall' if rise == 1 else 'rise'}=1",
                f"qa find v(q_a) at={end - step:.6g}n", f"qb find v(q_b) at={end - step:.6g}n"]

    def _toggled(self, vals: dict[str, float], slew: float, swap: bool = False) -> bool:
        bench = self.bench
        a_table, b_table = ("clk_q_fall", "clk_q_rise") if swap else ("clk_q_rise", "clk_q_fall")
        return ("da" in vals and "db" in vals
                and vals["da"] * 1e9 <= self.limit * self.ref(a_table, slew)
                and vals["db"] * 1e9 <= self.limit * self.ref(b_table, slew)
                and bench.settled(vals.get("qa"), not swap) and bench.settled(vals.get("qb"), swap))

    def clear_low(self, slew: float, width: float) -> bool:
        """A clear pulse low of `width`, with the clock low and with it high: Q must stay cleared."""
        if width <= 0:
            return False
        bench = self.bench
        vdd = bench.vdd
        ramp = bench.ramp(slew)
        clear = pulse(LEAD_NS, ramp, width, vdd, 0)
        end = LEAD_NS + width + ramp + 3 * self.ref("clear_q_fall", slew) + SETTLE_NS
        step = bench.step(end)
        vals = bench.run({"vrb_c": clear, "vrb_d": clear}, {}, end, step,
                         [f"qc find v(q_c) at={end - step:.6g}n", f"qd find v(q_d) at={end - step:.6g}n"])
        return bench.settled(vals.get("qc"), False) and bench.settled(vals.get("qd"), False)


def free_delays(bench: Bench, part: str) -> dict[str, dict[float, float]]:
    """The delays a part's pass tests compare against, at each constraint slew and the first
    load, with no constraint near: one transient a slew."""
    vdd, v = bench.vdd, bench.vth
    settings = bench.settings
    out: dict[str, dict[float, float]] = {}
    for slew in settings.constraint_slews_ns:
        ramp = bench.ramp(slew)
        half = settle_ns(settings, ramp, settings.load_min_ff, settings.cells[bench.cell].load_max_ff)
        end = LEAD_NS + 1.0 + ramp + half
        if part == "recovery":
            sources = {"vrb_r": edge_at(LEAD_NS, bench.ramp(settings.slews_ns[0]), 0, vdd),
                       "vck_r": edge_at(LEAD_NS + 1.0, ramp, 0, vdd)}
            wanted = {"clk_q_rise": f"trig v(ck_r) val={v:g} rise=1 targ v(q_r) val={v:g} rise=1"}
        elif part == "clock_pulses":
            sources = {f"vck_{k}": edge_at(LEAD_NS, ramp, 0, vdd) for k in "ab"}
            wanted = {"clk_q_rise": f"trig v(ck_a) val={v:g} rise=1 targ v(q_a) val={v:g} rise=1",
                      "clk_q_fall": f"trig v(ck_b) val={v:g} rise=1 targ v(q_b) val={v:g} fall=1"}
        elif part == "clear_pulse":
            sources = {f"vrb_{k}": edge_at(LEAD_NS, ramp, vdd, 0) for k in "cd"}
            wanted = {"clear_q_fall": f"trig v(rb_c) val={v:g} fall=1 targ v(q_c) val={v:g} fall=1"}
        else:
            raise CharError(f"{bench.where}: no free delays for part {part!r}")
        vals = bench.run(sources, {}, end, bench.step(end), [f"{name} {text}" for name, text in wanted.items()])
        for name in wanted:
            if name not in vals:
                raise CharError(f"{bench.where}: the free {name} at slew {slew:g} ns did not resolve{bench.log_hint}")
            out.setdefault(name, {})[slew] = vals[name] * 1e9
    return out


def grid(bench: Bench, name: str, test, axis) -> list[list[float]]:
    """A 3 x 3 constraint table, each point an edge search started from its neighbours."""
    done: dict[tuple[int, int], float] = {}
    for i, clock_slew in enumerate(axis):
        for k, clear_slew in enumerate(axis):
            guess = search.predict(done, i, k, axis, axis)
            window = NEXT_WINDOW_NS if guess is not None else FIRST_WINDOW_NS
            where = f"{bench.where}: {name} at clock slew {clock_slew:g} ns, clear slew {clear_slew:g} ns"
            done[i, k] = search.edge(lambda x: test(clock_slew, clear_slew, x),
                                     FIRST_GUESS_NS[name] if guess is None else guess, window,
                                     bench.settings.search_step_ns, where)
    return [[round(done[i, k], 6) for k in range(len(axis))] for i in range(len(axis))]


def widths(bench: Bench, name: str, test, axis) -> list[float]:
    """A pulse-width table over the slew axis, each point an edge search."""
    done: dict[tuple[int, int], float] = {}
    for i, slew in enumerate(axis):
        guess = search.predict(done, i, 0, axis, axis)
        window = NEXT_WINDOW_NS if guess is not None else FIRST_WINDOW_NS
        where = f"{bench.where}: min_pulse_width {name} at slew {slew:g} ns"
        done[i, 0] = search.edge(lambda x: test(slew, x), FIRST_GUESS_NS[name] if guess is None else guess,
                                 window, bench.settings.search_step_ns, where)
    return [round(done[i, 0], 6) for i in range(len(axis))]
