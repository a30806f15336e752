"""A toggling flop with an active-low clear, characterised at one corner in four ngspice
sessions (one model load each), which python -m pulsetread.char runs side by side.

Each session's deck holds only the instances its part drives, each with its own sources and
supplies, and every transient starts them from .ic states (rules/char.toml):
    a  q0, clock low       clock to Q rising; clock pulse widths
    b  q1, clock low       clock to Q falling; clock pulse widths
    c  q1, clock low       clear to Q; clear pulse width
    d  q1, clock high      clear pulse width with the clock high
    r  clear, clock low    recovery and removal
One transient per table point gives both clock-to-Q edges and the clear arc. Each constraint
point is an edge search (search.py), one transient a step, driven through the open session;
each constraint part first measures the free delays its pass test compares against."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import search
from .netlist import EXTRACTED, extracted
from .session import Session
from .settings import CharError, Corner, Settings
from .sim import LEAD_NS, _preamble

INSTANCES = {"a": "q0", "b": "q1", "c": "q1", "d": "q1_clock_high", "r": "clear"}
PARTS = {"tables": "abc", "recovery": "r", "clock_pulses": "ab", "clear_pulse": "cd"}
# clock, clear pin and Q of the quiet states whose leakage the Liberty gives, by instance
LEAKAGE = {"a": (0, 1, 0), "b": (0, 1, 1), "d": (1, 1, 1), "r": (0, 0, 0)}
TABLES = ("clk_q_rise", "clk_q_fall", "clk_q_rise_transition", "clk_q_fall_transition",
          "clear_q_fall", "clear_q_fall_transition", "clk_q_rise_power", "clk_q_fall_power", "clear_q_fall_power")
FIRST_GUESS_NS = {"recovery": 0.0, "removal": 0.0, "clock_high": 0.2, "clock_low": 0.2, "clear_low": 0.2}
FIRST_WINDOW_NS = 0.2
NEXT_WINDOW_NS = 0.04
SETTLE_NS = 0.5
# a 2 ps largest step moved clock-to-Q by under 0.1 ps against 0.67 ps (tt, 10 ps slew, five
# instances of the schematic in one deck) and cut that transient from 7.3 s to 2.3 s
MIN_STEP_NS = 0.002


@dataclass
class SeqResult:
    cell: str
    corner: Corner
    clock: str
    clear: str
    output: str
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    tables: dict[str, list[list[float]]]        # ns, or pJ for the powers
    constraint_slews_ns: tuple[float, ...]
    recovery_ns: list[list[float]]              # [clock slew][clear slew]
    removal_ns: list[list[float]]
    pulse_ns: dict[str, list[float]]            # clock_high, clock_low, clear_low: [slew]
    caps_pf: dict[str, tuple[float, float]]     # pin -> (rise, fall)
    input_energy_pj: dict[str, list[float]]     # "clock_fall", "clear_rise": [slew]
    leakage_nw: dict[tuple[int, int, int], float]
    max_capacitance_pf: float
    max_transition_ns: float                    # the output's rating, which sets max_capacitance
    transients: int
    seconds: float
    model_loads: int


def _pins(ff: dict[str, str], function: dict[str, str]) -> tuple[str, str, str]:
    (output,) = function
    return ff["clocked_on"], ff["clear"].lstrip("!"), output


def deck(cell: str, netlist: Path, ports: list[str], pins: tuple[str, str, str], states: dict[str, dict[str, int]],
         corner: Corner, instances: str = "".join(INSTANCES), lib: Path | None = None) -> str:
    """The instances with quiet sources and their .ic start states; no .control, since the
    session drives it."""
    clock, clear, output = pins
    vdd = corner.vdd
    lines = _preamble(cell, netlist, corner, lib)[:4] + [".option seed=1"]
    for k in instances:
        state = INSTANCES[k]
        nodes = {"VGND": "0", "VNB": "0", "VPWR": f"vp_{k}", "VPB": f"vb_{k}",
                 clock: f"ck_{k}", clear: f"rb_{k}", output: f"q_{k}"}
        missing = [p for p in ports if p not in nodes]
        if missing:
            raise CharError(f"{cell}: ports {missing} have no role in a toggling flop")
        ck, rb = _quiet(k, vdd)
        lines += [f"vpwr_{k} vp_{k} 0 {vdd:g}", f"vpb_{k} vb_{k} 0 {vdd:g}",
                  f"vck_{k} ck_{k} 0 pwl(0 {ck:g} 1n {ck:g})", f"vrb_{k} rb_{k} 0 pwl(0 {rb:g} 1n {rb:g})",
                  f"x{k} {' '.join(nodes[p] for p in ports)} {cell}", f"cl_{k} q_{k} 0 1f"]
        levels = {f"x{k}.{net}": v for net, v in states[state].items()}
        levels[f"q_{k}"] = 1 if state.startswith("q1") else 0
        lines.append(".ic " + " ".join(f"v({n})={v * vdd:g}" for n, v in levels.items()))
    return "\n".join(lines + [".end", ""])


def _quiet(k: str, vdd: float) -> tuple[float, float]:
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


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


class Bench:
    """The open session of one cell and corner, and the transients it runs."""

    def __init__(self, cell: str, corner: Corner, settings: Settings, session: Session | None,
                 instances: str = "".join(INSTANCES)):
        self.cell, self.corner, self.settings, self.s = cell, corner, settings, session
        self.instances = instances
        self.vdd = corner.vdd
        self.vth = settings.delay_pct / 100 * self.vdd
        self.lo, self.hi = (p / 100 * self.vdd for p in settings.slew_pct)
        self.where = f"{cell} at {corner.name}"

    @property
    def log_hint(self) -> str:
        return f" (see {self.s.out_path})" if self.s is not None else ""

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
            ck, rb = _quiet(k, self.vdd)
            for src, level in ((f"vck_{k}", ck), (f"vrb_{k}", rb)):
                points = sources.get(src, [(0, level), (1, level)])
                commands.append(f"alter @{src}[pwl] = [ {_pwl(points)} ]")
            commands.append(f"alter cl_{k} = {loads.get(k, self.settings.load_min_ff):g}f")
        commands.append(f"tran {step:.3g}n {end:.6g}n 0 {step:.3g}n")
        return self.s.tran(commands, [f"meas tran {m}" for m in measures])

    def settled(self, value: float | None, high: bool) -> bool:
        if value is None:
            return False
        want = self.vdd if high else 0.0
        return abs(value - want) <= self.settings.settle_pct / 100 * self.vdd

    @staticmethod
    def step(span: float, points: int = 1000) -> float:
        """Largest time step: the pwl corners are breakpoints, so the input edges are exact
        whatever the step, and a thousandth of the span resolves the output's transition."""
        return max(MIN_STEP_NS, span / points)


def _half(settings: Settings, ramp: float, load_ff: float, top_ff: float) -> float:
    """Time for every edge of a table point to settle: the input ramp, the output's own
    transition (2 x max_transition at the top load) and the flop's internal stages."""
    out = 2 * settings.max_transition_ns * load_ff / top_ff
    return float(f"{1.5 * ramp + 3 * out + 0.8:.6g}")


def tables(b: Bench, loads_ff: tuple[float, ...], leak_w: float) -> tuple[dict, dict, dict]:
    """Clock to Q and clear to Q, 7 x 7, with their energies, pin charges and input energies."""
    st, vdd = b.settings, b.vdd
    mid = len(st.slews_ns) // 2
    out = {name: [] for name in TABLES}
    energies: dict[str, list[float]] = {"clock_fall": [], "clear_rise": []}
    charges: dict[str, float] = {}
    for i, slew in enumerate(st.slews_ns):
        for name in out:
            out[name].append([])
        r = b.ramp(slew)
        for j, load in enumerate(loads_ff):
            half = _half(st, r, load, loads_ff[-1])
            t1, t2 = LEAD_NS, LEAD_NS + half
            # Q holds through the clock's fall and the clear's release: only the cell settles
            end = t2 + _half(st, r, 0, loads_ff[-1])
            step = b.step(half)
            clock = [(0, 0), (t1, 0), (t1 + r, vdd), (t2, vdd), (t2 + r, 0)]
            clear = [(0, vdd), (t1, vdd), (t1 + r, 0), (t2, 0), (t2 + r, vdd)]
            v, lo, hi = b.vth, b.lo, b.hi
            m = [f"dr trig v(ck_a) val={v:g} rise=1 targ v(q_a) val={v:g} rise=1",
                 f"sr trig v(q_a) val={lo:g} rise=1 targ v(q_a) val={hi:g} rise=1",
                 f"df trig v(ck_b) val={v:g} rise=1 targ v(q_b) val={v:g} fall=1",
                 f"sf trig v(q_b) val={hi:g} fall=1 targ v(q_b) val={lo:g} fall=1",
                 f"dc trig v(rb_c) val={v:g} fall=1 targ v(q_c) val={v:g} fall=1",
                 f"sc trig v(q_c) val={hi:g} fall=1 targ v(q_c) val={lo:g} fall=1"]
            for k in "abc":
                for src in ("vpwr", "vpb"):
                    m += [f"{src}{k}1 integ i({src}_{k}) from={t1:.6g}n to={t2:.6g}n",
                          f"{src}{k}2 integ i({src}_{k}) from={t2:.6g}n to={end:.6g}n"]
                m += [f"v{k}1 find v(q_{k}) at={t2 - step:.6g}n", f"v{k}2 find v(q_{k}) at={end - step:.6g}n"]
            if i == j == mid:
                m += [f"qck1 integ i(vck_a) from={t1:.6g}n to={t2:.6g}n",
                      f"qck2 integ i(vck_a) from={t2:.6g}n to={end:.6g}n",
                      f"qrb1 integ i(vrb_c) from={t1:.6g}n to={t2:.6g}n",
                      f"qrb2 integ i(vrb_c) from={t2:.6g}n to={end:.6g}n"]
            vals = b.run({"vck_a": clock, "vck_b": clock, "vrb_c": clear}, {"a": load, "b": load, "c": load},
                         end, step, m)
            at = f"slew {slew:g} ns, load {load:g} fF"

            def get(key: str, what: str) -> float:
                if key not in vals:
                    raise CharError(f"{b.where}: {what} at {at} did not resolve{b.log_hint}")
                return vals[key]

            for key, high, what in (("va1", True, "Q after the clock rise from q0"),
                                    ("va2", True, "Q after the clock fall from q0"),
                                    ("vb1", False, "Q after the clock rise from q1"),
                                    ("vc1", False, "Q after the clear from q1"),
                                    ("vc2", False, "Q after the clear's release")):
                if not b.settled(get(key, what), high):
                    raise CharError(f"{b.where}: {what} ends at {vals[key]:.4g} V at {at}, not within "
                                    f"{st.settle_pct:g}% of its rail")
            for table, key in (("clk_q_rise", "dr"), ("clk_q_rise_transition", "sr"), ("clk_q_fall", "df"),
                               ("clk_q_fall_transition", "sf"), ("clear_q_fall", "dc"),
                               ("clear_q_fall_transition", "sc")):
                out[table][i].append(get(key, table) * 1e9)

            def energy(k: str, window: int) -> float:
                q = get(f"vpwr{k}{window}", "supply charge") + get(f"vpb{k}{window}", "supply charge")
                span = t2 - t1 if window == 1 else end - t2
                return -vdd * q - leak_w * span * 1e-9

            # the load's C x vdd x swing comes off the rising output's energy
            rise = energy("a", 1) - load * 1e-15 * vdd * vals["va1"]
            out["clk_q_rise_power"][i].append(rise * 1e12)
            out["clk_q_fall_power"][i].append(energy("b", 1) * 1e12)
            out["clear_q_fall_power"][i].append(energy("c", 1) * 1e12)
            if j == 0:
                energies["clock_fall"].append(energy("a", 2) * 1e12)
                energies["clear_rise"].append(energy("c", 2) * 1e12)
            if i == j == mid:
                charges = {"clock_rise": -get("qck1", "clock pin charge"), "clock_fall": get("qck2", "clock pin charge"),
                           "clear_fall": get("qrb1", "clear pin charge"), "clear_rise": -get("qrb2", "clear pin charge")}
    return out, energies, charges


def leakage(b: Bench, states: dict[str, dict[str, int]]) -> dict[tuple[int, int, int], float]:
    """Each quiet state's leakage from the end of one transient, after the .ic start has been
    released; every net of each instance's state must still sit at its start level (so a wrong
    state in rules/char.toml is caught here)."""
    vdd, end = b.vdd, 2.0
    m = []
    for k in b.instances:
        m += [f"i{k}p find i(vpwr_{k}) at={end:g}n", f"i{k}b find i(vpb_{k}) at={end:g}n"]
        for net in states[INSTANCES[k]]:
            m.append(f"n{k}_{net} find v(x{k}.{net}) at={end:g}n")
    vals = b.run({}, {}, end, 0.002, m)
    out = {}
    for k in b.instances:
        for net, level in states[INSTANCES[k]].items():
            key = f"n{k}_{net}"
            if key not in vals or not b.settled(vals[key], level == 1):
                got = f"{vals[key]:.4g} V" if key in vals else "nothing"
                raise CharError(f"{b.where}: start state {INSTANCES[k]} does not hold: net {net} ends at {got}, "
                                f"not {level * vdd:g} V (rules/char.toml states)")
        amps = vals.get(f"i{k}p"), vals.get(f"i{k}b")
        if None in amps:
            raise CharError(f"{b.where}: leakage of state {INSTANCES[k]} did not resolve")
        watts = -vdd * sum(amps)
        if watts < 0:
            raise CharError(f"{b.where}: leakage of state {INSTANCES[k]} comes out negative ({watts:.3g} W)")
        if k in LEAKAGE:
            out[LEAKAGE[k]] = watts * 1e9
    return out


class Constraints:
    """Pass tests of each constraint at one value, for the edge search."""

    def __init__(self, b: Bench, refs: dict[str, dict[float, float]]):
        self.b = b
        self.refs = refs
        self.limit = 1 + b.settings.pushout_pct / 100

    def ref(self, table: str, slew: float) -> float:
        """The free clock-to-Q (or clear-to-Q) delay at the first load, ns."""
        return self.refs[table][slew]

    def recovery(self, clock_slew: float, clear_slew: float, value: float) -> bool:
        """Clear released `value` before the clock's 50% point: the edge must count."""
        b, vdd = self.b, self.b.vdd
        rc, rr = b.ramp(clock_slew), b.ramp(clear_slew)
        tc = LEAD_NS + max(rc / 2, rr / 2 + value)
        ref = self.ref("clk_q_rise", clock_slew)
        end = max(tc + rc / 2, tc - value + rr / 2) + 3 * ref + SETTLE_NS
        step = b.step(end)
        vals = b.run({"vck_r": edge_at(tc - rc / 2, rc, 0, vdd), "vrb_r": edge_at(tc - value - rr / 2, rr, 0, vdd)},
                     {}, end, step,
                     [f"d trig v(ck_r) val={b.vth:g} rise=1 targ v(q_r) val={b.vth:g} rise=1",
                      f"qe find v(q_r) at={end - step:.6g}n"])
        return "d" in vals and vals["d"] * 1e9 <= self.limit * ref and b.settled(vals.get("qe"), True)

    def removal(self, clock_slew: float, clear_slew: float, value: float) -> bool:
        """Clear released `value` after the clock's 50% point: the edge must not count."""
        b, vdd = self.b, self.b.vdd
        rc, rr = b.ramp(clock_slew), b.ramp(clear_slew)
        tc = LEAD_NS + max(rc / 2, rr / 2 - value)
        ref = self.ref("clk_q_rise", clock_slew)
        end = max(tc + rc / 2, tc + value + rr / 2) + 3 * ref + SETTLE_NS
        step = b.step(end)
        vals = b.run({"vck_r": edge_at(tc - rc / 2, rc, 0, vdd), "vrb_r": edge_at(tc + value - rr / 2, rr, 0, vdd)},
                     {}, end, step,
                     [f"qm max v(q_r) from={tc - rc / 2:.6g}n to={end:.6g}n",
                      f"qe find v(q_r) at={end - step:.6g}n"])
        return ("qm" in vals and vals["qm"] <= b.settings.glitch_pct / 100 * vdd
                and b.settled(vals.get("qe"), False))

    def clock_high(self, slew: float, width: float) -> bool:
        """A clock pulse high of `width`: both q0 and q1 must toggle in time and stay."""
        if width <= 0:
            return False
        b, vdd = self.b, self.b.vdd
        r = b.ramp(slew)
        clock = pulse(LEAD_NS, r, width, 0, vdd)
        end = LEAD_NS + width + r + 3 * max(self.ref("clk_q_rise", slew), self.ref("clk_q_fall", slew)) + SETTLE_NS
        step = b.step(end)
        vals = b.run({"vck_a": clock, "vck_b": clock}, {}, end, step, self._toggles(1, end, step))
        return self._toggled(vals, slew)

    def clock_low(self, slew: float, width: float) -> bool:
        """A clock pulse low of `width` after a settled high: the second rise must toggle both."""
        if width <= 0:
            return False
        b, vdd = self.b, self.b.vdd
        r = b.ramp(slew)
        high = _half(b.settings, r, b.settings.load_min_ff, b.settings.cells[b.cell].load_max_ff)
        clock = [(0, 0), (LEAD_NS, 0), (LEAD_NS + r, vdd)] + pulse(LEAD_NS + high, r, width, vdd, 0)[1:]
        end = LEAD_NS + high + width + r + 3 * max(self.ref("clk_q_rise", slew), self.ref("clk_q_fall", slew)) \
            + SETTLE_NS
        step = b.step(end)
        vals = b.run({"vck_a": clock, "vck_b": clock}, {}, end, step, self._toggles(2, end, step))
        return self._toggled(vals, slew, swap=True)

    def _toggles(self, rise: int, end: float, step: float) -> list[str]:
        v = self.b.vth
        return [f"da trig v(ck_a) val={v:g} rise={rise} targ v(q_a) val={v:g} {'rise' if rise == 1 else 'fall'}=1",
                f"db trig v(ck_b) val={v:g} rise={rise} targ v(q_b) val={v:g} {'fall' if rise == 1 else 'rise'}=1",
                f"qa find v(q_a) at={end - step:.6g}n", f"qb find v(q_b) at={end - step:.6g}n"]

    def _toggled(self, vals: dict[str, float], slew: float, swap: bool = False) -> bool:
        b = self.b
        a_table, b_table = ("clk_q_fall", "clk_q_rise") if swap else ("clk_q_rise", "clk_q_fall")
        return ("da" in vals and "db" in vals
                and vals["da"] * 1e9 <= self.limit * self.ref(a_table, slew)
                and vals["db"] * 1e9 <= self.limit * self.ref(b_table, slew)
                and b.settled(vals.get("qa"), not swap) and b.settled(vals.get("qb"), swap))

    def clear_low(self, slew: float, width: float) -> bool:
        """A clear pulse low of `width`, with the clock low and with it high: Q must stay cleared."""
        if width <= 0:
            return False
        b, vdd = self.b, self.b.vdd
        r = b.ramp(slew)
        clear = pulse(LEAD_NS, r, width, vdd, 0)
        end = LEAD_NS + width + r + 3 * self.ref("clear_q_fall", slew) + SETTLE_NS
        step = b.step(end)
        vals = b.run({"vrb_c": clear, "vrb_d": clear}, {}, end, step,
                     [f"qc find v(q_c) at={end - step:.6g}n", f"qd find v(q_d) at={end - step:.6g}n"])
        return b.settled(vals.get("qc"), False) and b.settled(vals.get("qd"), False)


def free_delays(b: Bench, part: str) -> dict[str, dict[float, float]]:
    """The delays a part's pass tests compare against, at each constraint slew and the first
    load, with no constraint near: one transient a slew."""
    vdd, v = b.vdd, b.vth
    st = b.settings
    out: dict[str, dict[float, float]] = {}
    for slew in st.constraint_slews_ns:
        r = b.ramp(slew)
        half = _half(st, r, st.load_min_ff, st.cells[b.cell].load_max_ff)
        end = LEAD_NS + 1.0 + r + half
        if part == "recovery":
            sources = {"vrb_r": edge_at(LEAD_NS, b.ramp(st.slews_ns[0]), 0, vdd),
                       "vck_r": edge_at(LEAD_NS + 1.0, r, 0, vdd)}
            wanted = {"clk_q_rise": f"trig v(ck_r) val={v:g} rise=1 targ v(q_r) val={v:g} rise=1"}
        elif part == "clock_pulses":
            sources = {f"vck_{k}": edge_at(LEAD_NS, r, 0, vdd) for k in "ab"}
            wanted = {"clk_q_rise": f"trig v(ck_a) val={v:g} rise=1 targ v(q_a) val={v:g} rise=1",
                      "clk_q_fall": f"trig v(ck_b) val={v:g} rise=1 targ v(q_b) val={v:g} fall=1"}
        elif part == "clear_pulse":
            sources = {f"vrb_{k}": edge_at(LEAD_NS, r, vdd, 0) for k in "cd"}
            wanted = {"clear_q_fall": f"trig v(rb_c) val={v:g} fall=1 targ v(q_c) val={v:g} fall=1"}
        else:
            raise CharError(f"{b.where}: no free delays for part {part!r}")
        vals = b.run(sources, {}, end, b.step(end), [f"{name} {text}" for name, text in wanted.items()])
        for name in wanted:
            if name not in vals:
                raise CharError(f"{b.where}: the free {name} at slew {slew:g} ns did not resolve{b.log_hint}")
            out.setdefault(name, {})[slew] = vals[name] * 1e9
    return out


def _grid(b: Bench, name: str, test, axis) -> list[list[float]]:
    """A 3 x 3 constraint table, each point an edge search started from its neighbours."""
    done: dict[tuple[int, int], float] = {}
    for i, clock_slew in enumerate(axis):
        for k, clear_slew in enumerate(axis):
            guess = search.predict(done, i, k, axis, axis)
            window = NEXT_WINDOW_NS if guess is not None else FIRST_WINDOW_NS
            where = f"{b.where}: {name} at clock slew {clock_slew:g} ns, clear slew {clear_slew:g} ns"
            done[i, k] = search.edge(lambda x: test(clock_slew, clear_slew, x),
                                     FIRST_GUESS_NS[name] if guess is None else guess, window,
                                     b.settings.search_step_ns, where)
    return [[round(done[i, k], 6) for k in range(len(axis))] for i in range(len(axis))]


def _widths(b: Bench, name: str, test, axis) -> list[float]:
    """A pulse-width table over the slew axis, each point an edge search."""
    done: dict[tuple[int, int], float] = {}
    for i, slew in enumerate(axis):
        guess = search.predict(done, i, 0, axis, axis)
        window = NEXT_WINDOW_NS if guess is not None else FIRST_WINDOW_NS
        where = f"{b.where}: min_pulse_width {name} at slew {slew:g} ns"
        done[i, 0] = search.edge(lambda x: test(slew, x), FIRST_GUESS_NS[name] if guess is None else guess,
                                 window, b.settings.search_step_ns, where)
    return [round(done[i, 0], 6) for i in range(len(axis))]


def run_part(cell: str, corner: Corner, settings: Settings, workdir: Path, part: str,
             folder: Path = EXTRACTED) -> dict:
    """One session: the part's instances, their leakage and start states, then its tables or
    constraint searches."""
    if part not in PARTS:
        raise CharError(f"{cell}: no part {part!r}; parts are {', '.join(PARTS)}")
    setup = settings.cells[cell]
    pins = _pins(setup.ff, setup.function)
    netlist, ports = extracted(cell, folder)
    instances = PARTS[part]
    with Session(deck(cell, netlist, ports, pins, setup.states, corner, instances), workdir,
                 f"{cell}.{corner.name}.{part}") as s:
        b = Bench(cell, corner, settings, s, instances)
        leak = leakage(b, setup.states)
        axis = settings.constraint_slews_ns
        if part == "tables":
            tabs, energies, charges = tables(b, settings.loads_ff(cell), sum(leak.values()) / len(leak) * 1e-9)
            out = {"tables": tabs, "energies": energies, "charges": charges}
        else:
            c = Constraints(b, free_delays(b, part))
            if part == "recovery":
                out = {"recovery": _grid(b, "recovery", c.recovery, axis),
                       "removal": _grid(b, "removal", c.removal, axis)}
            elif part == "clock_pulses":
                out = {"clock_high": _widths(b, "clock_high", c.clock_high, axis),
                       "clock_low": _widths(b, "clock_low", c.clock_low, axis)}
            else:
                out = {"clear_low": _widths(b, "clear_low", c.clear_low, axis)}
        out |= {"leakage": leak, "transients": s.transients, "seconds": s.seconds}
    return out


def assemble(cell: str, corner: Corner, settings: Settings, parts: dict[str, dict]) -> SeqResult:
    from .tables import max_capacitance

    missing = set(PARTS) - set(parts)
    if missing:
        raise CharError(f"{cell} at {corner.name}: parts {sorted(missing)} did not run")
    setup = settings.cells[cell]
    pins = _pins(setup.ff, setup.function)
    vdd = corner.vdd
    tabs, charges = parts["tables"]["tables"], parts["tables"]["charges"]
    caps = {pins[0]: (charges["clock_rise"] / vdd * 1e12, charges["clock_fall"] / vdd * 1e12),
            pins[1]: (charges["clear_rise"] / vdd * 1e12, charges["clear_fall"] / vdd * 1e12)}
    for pin, (rise, fall) in caps.items():
        if not (rise > 0 and fall > 0):
            raise CharError(f"{cell} at {corner.name}: {pin} capacitance comes out {rise:.3g} / {fall:.3g} pF")
    leak = {}
    for part in parts.values():
        leak |= part["leakage"]
    loads_pf = tuple(c / 1000 for c in settings.loads_ff(cell))
    last = len(settings.slews_ns) - 1
    rating = setup.max_transition_ns or settings.max_transition_ns
    cmax = max_capacitance(loads_pf, tabs["clk_q_rise_transition"][last], tabs["clk_q_fall_transition"][last],
                           rating, f"{cell} at {corner.name}: max_capacitance")
    pulses = {name: parts[part][name] for part, names in (("clock_pulses", ("clock_high", "clock_low")),
                                                           ("clear_pulse", ("clear_low",))) for name in names}
    return SeqResult(cell, corner, pins[0], pins[1], pins[2], settings.slews_ns, loads_pf, tabs,
                     settings.constraint_slews_ns, parts["recovery"]["recovery"], parts["recovery"]["removal"],
                     pulses, caps, parts["tables"]["energies"], leak, cmax, rating,
                     sum(p["transients"] for p in parts.values()), sum(p["seconds"] for p in parts.values()),
                     len(parts))

