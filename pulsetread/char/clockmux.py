from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ..ngspice import Corner, Session, initial, tran
from . import search
from .combinational import LEAD_NS, cell_preamble
from .constraints import FIRST_WINDOW_NS, NEXT_WINDOW_NS
from .netlist import EXTRACTED, extracted
from .settings import CharError, Settings
from .stimulus import Bench, edge_at, pulse, pwl, settle_ns
from .tables import max_capacitance

CLOCKS = ("CLK0", "CLK1")
DATA_PINS = ("SEL", "RESET_B")
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@dataclass
class MuxResult:
    cell: str
    corner: Corner
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    # clock -> Liberty table kind (ARC_TABLES) -> [slew][load], ns or pJ
    arcs: dict[str, dict[str, list[list[float]]]]
    constraint_slews_ns: tuple[float, ...]
    # (pin, clock, "setup" | "hold", "rise" | "fall") -> [clock slew][pin slew], ns, against the clock's fall
    constraints: dict[tuple[str, str, str, str], list[list[float]]]
    # (clock, "high" | "low") -> [slew], ns
    pulse_ns: dict[tuple[str, str], list[float]]
    caps_pf: dict[str, tuple[float, float]]                 # input pin -> (rise, fall)
    # (input pin, "rise" | "fall") -> [slew], pJ, an edge that leaves GCLK still
    input_energy_pj: dict[tuple[str, str], list[float]]
    leakage_nw: dict[str, float]                            # Liberty `when` over the pins -> nW
    max_capacitance_pf: float
    max_transition_ns: float
    transients: int
    time_points: int
    seconds: float
    model_loads: int
    # the middle point of each table in every side state it was measured in, and the state taken:
    # clock -> {"chosen": variant, variant: (cell_rise, cell_fall)}, and constraint key ->
    # {"chosen": state, state: ns}
    side_states: dict = field(default_factory=dict)


# largest time step of each part's transients, from runs at ss 125 C on the schematic: against
# 0.5 ps, 20 ps moved GCLK's transition at the first load by 6.0 ps, 10 ps by 1.9 ps and 5 ps by
# under 0.6 ps; against 2 ps, 20 ps moved SEL's hold against CLK0 by 3.1 ps and 10 ps by 0.8 ps,
# while RESET_B's setup and hold and the pulse widths moved under 1 ps at 20 ps
STEP_NS = {"tables": 0.005, "select0": 0.01, "select1": 0.01, "reset": 0.02}
# instance -> its start state in rules/char.toml. Each instance of a part is a circuit of its
# own in the part's session, since every instance in a circuit adds to the cost of every
# transient of that circuit; each circuit is one model load.
INSTANCES = {"a": "sel0", "b": "sel1", "c": "clear", "d": "idle0", "e": "idle1"}
PARTS = {"tables": "ab", "select0": "ace", "select1": "bcd", "reset": "abc"}
MODEL_LOADS = sum(len(instances) for instances in PARTS.values())
# arc instance -> the clock it passes to GCLK
ARC_CLOCKS = {"a": 0, "b": 1}
# part -> the quiet instances whose leakage the Liberty gives, with any pin set apart from its state
LEAKAGE = {"tables": (), "select0": (("e", ()),), "select1": (("d", ()),),
           "reset": (("c", ()), ("c", (("SEL", 1),)))}
# arc side states at the middle point: (other clock high, SEL at the other level)
VARIANTS = {"main": (0, 0), "other_high": (1, 0), "select_flipped": (0, 1), "both": (1, 1)}
SIDE_SPREAD_NS = 0.002
# a sampled clock stays high this long after its rise ramp, so its master settles first (0.25 ns
# moved SEL's tables against CLK0 by up to 13 ps at tt)
HIGH_NS = 0.5
# a free delay is measured with the pin moved this long before the clock's fall, in a run that
# ends FREE_TAIL_NS after the fall
FREE_NS = 1.5
FREE_TAIL_NS = 1.5
# A setup, hold or pulse-width trial ends TAIL_FREES free delays and TAIL_NS after its last edge.
# Against 3 free delays and 0.5 ns (and a free-delay tail of 3 ns), these moved no entry of the
# mux's tables by more than 0.8 ps at tt and ss on the extracted netlist, and cut the time
# points of SEL's sessions by 13%.
TAIL_FREES = 2
TAIL_NS = 0.3
FIRST_GUESS_NS = {"setup": 0.2, "hold": 0.0, "high": 0.2, "low": 0.2}


def roles(mux: dict) -> dict[str, str]:
    """Input pin -> the node prefix of its source in the deck."""
    return {mux["clocks"][0]: "ck0", mux["clocks"][1]: "ck1", mux["select"]: "sel", mux["reset"]: "rb"}


def deck(cell: str, netlist: Path, ports: list[str], setup, corner: Corner, k: str,
         lib: Path | None = None) -> str:
    """Instance k's circuit: the instance with quiet sources and its .ic start state, titled
    by the instance; no .control, since the session drives it."""
    (output,) = setup.function
    vdd = corner.vdd
    pins = roles(setup.mux)
    state = INSTANCES[k]
    nodes = {"VGND": "0", "VNB": "0", "VPWR": f"vp_{k}", "VPB": f"vb_{k}", output: f"g_{k}"}
    nodes |= {pin: f"{role}_{k}" for pin, role in pins.items()}
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise CharError(f"{cell}: ports {missing} have no role in a clock mux")
    absent = [p for p in nodes if p not in ports]
    if absent:
        raise CharError(f"{cell}: pins {absent} of rules/char.toml are not ports of the netlist")
    lines = cell_preamble(cell, netlist, corner, lib)
    lines[0] += f", instance {k} ({state})"
    lines += [f"vpwr_{k} vp_{k} 0 {vdd:g}", f"vpb_{k} vb_{k} 0 {vdd:g}"]
    for pin, role in pins.items():
        level = setup.pins[state][pin] * vdd
        lines.append(f"v{role}_{k} {role}_{k} 0 pwl(0 {level:g} 1n {level:g})")
    lines += [f"x{k} {' '.join(nodes[p] for p in ports)} {cell}", f"cl_{k} g_{k} 0 1f",
              initial(setup.states[state], vdd, f"x{k}")]
    return "\n".join(lines + [".end", ""])


class MuxBench(Bench):
    """The open session of a part's instances, one circuit each. A transient drives one
    instance; its sources and levels are keyed by pin, and a pin given neither sits at the
    instance's quiet level."""

    def __init__(self, cell: str, corner: Corner, settings: Settings, session: Session | None, instances: str,
                 max_step_ns: float):
        super().__init__(cell, corner, settings, session, instances)
        setup = settings.cells[cell]
        self.setup = setup
        self.mux = setup.mux
        self.roles = roles(setup.mux)
        (self.output,) = setup.function
        self.max_step_ns = max_step_ns

    def quiet(self, k: str) -> dict[str, int]:
        return self.setup.pins[INSTANCES[k]]

    def node(self, pin: str, k: str) -> str:
        return f"{self.roles[pin]}_{k}"

    def enable(self, clock: int, k: str) -> str:
        return f"x{k}.{self.mux['enables'][clock]}"

    def run(self, k: str, sources: dict[str, list[tuple[float, float]]], end: float, measures: list[str],
            levels: dict[str, int] | None = None, load_ff: float | None = None) -> dict[str, float]:
        """One transient of instance k's circuit alone."""
        levels = levels or {}
        if k not in self.instances:
            raise CharError(f"{self.where}: no instance {k!r} in this session")
        unknown = (set(sources) | set(levels)) - set(self.roles)
        if unknown:
            raise CharError(f"{self.where}: no input pin {sorted(unknown)}")
        commands = []
        for pin, role in self.roles.items():
            points = sources.get(pin)
            if points is None:
                level = self.pin_level(pin, k, levels) * self.vdd
                points = [(0, level), (1, level)]
            commands.append(f"alter @v{role}_{k}[pwl] = [ {pwl(points)} ]")
        commands.append(f"alter cl_{k} = {self.settings.load_min_ff if load_ff is None else load_ff:g}f")
        commands.append(tran(self.max_step_ns, end, self.max_step_ns))
        return self.session.tran(commands, [f"meas tran {m}" for m in measures], k)

    def get(self, vals: dict[str, float], key: str, what: str) -> float:
        if key not in vals:
            raise CharError(f"{self.where}: {what} did not resolve{self.log_hint}")
        return vals[key]

    def pin_level(self, pin: str, k: str, levels: dict[str, int]) -> int:
        return levels.get(pin, self.quiet(k)[pin])


def when(bench: MuxBench, k: str, levels: dict[str, int]) -> tuple[str, int]:
    """The Liberty `when` of an instance at rest, over the inputs and GCLK, and GCLK's level."""
    mux, nets = bench.mux, bench.setup.states[INSTANCES[k]]
    pins = {pin: bench.pin_level(pin, k, levels) for pin in (*mux["clocks"], mux["select"], mux["reset"])}
    gclk = int(any(pins[c] and nets[e] for c, e in zip(mux["clocks"], mux["enables"])))
    terms = [*(p if v else f"!{p}" for p, v in pins.items()), bench.output if gclk else f"!{bench.output}"]
    return "&".join(terms), gclk


def leakage(bench: MuxBench, k: str, levels: dict[str, int] | None = None) -> float:
    """Instance k's supply power (W) at the end of one quiet transient, after the .ic start has
    been released; every net of its state must still sit at its start level and GCLK at the
    level its pins and enables give (so a wrong state in rules/char.toml is caught)."""
    levels = levels or {}
    end = 2.0
    state = INSTANCES[k]
    m = bench.held_measures(k, bench.setup.states[state], end) + [f"g{k} find v(g_{k}) at={end:g}n"]
    vals = bench.run(k, {}, end, m, levels)
    return bench.held_leakage(k, state, vals, bench.setup.states[state],
                              [(f"g{k}", bench.output, when(bench, k, levels)[1])], bench.log_hint)


# arcs

def variant_levels(bench: MuxBench, k: str, variant: str) -> dict[str, int]:
    other_high, flipped = VARIANTS[variant]
    select = bench.mux["select"]
    return {bench.mux["clocks"][1 - ARC_CLOCKS[k]]: other_high, select: bench.quiet(k)[select] ^ flipped}


def arc_point(bench: MuxBench, k: str, slew: float, load: float, variant: str, leak_w: float,
              charges: bool = False) -> dict[str, float]:
    """One transient: the clock of instance k (a for CLK0, b for CLK1) passes a pulse to GCLK.
    Delays and transitions in ns, energies in pJ, input charges in C."""
    settings, vdd, v = bench.settings, bench.vdd, bench.vth
    top = settings.cells[bench.cell].load_max_ff
    ramp = bench.ramp(slew)
    half = settle_ns(settings, ramp, load, top)
    t1, t2 = LEAD_NS, LEAD_NS + half
    end = t2 + half
    step = bench.max_step_ns
    pin = bench.mux["clocks"][ARC_CLOCKS[k]]
    ck, g = bench.node(pin, k), f"g_{k}"
    m = [f"dr_{k} trig v({ck}) val={v:g} rise=1 targ v({g}) val={v:g} rise=1",
         f"sr_{k} trig v({g}) val={bench.lo:g} rise=1 targ v({g}) val={bench.hi:g} rise=1",
         f"df_{k} trig v({ck}) val={v:g} fall=1 targ v({g}) val={v:g} fall=1",
         f"sf_{k} trig v({g}) val={bench.hi:g} fall=1 targ v({g}) val={bench.lo:g} fall=1",
         f"v1_{k} find v({g}) at={t2 - step:.6g}n", f"v2_{k} find v({g}) at={end - step:.6g}n"]
    for src in ("vpwr", "vpb"):
        m += [f"{src}1_{k} integ i({src}_{k}) from={t1:.6g}n to={t2:.6g}n",
              f"{src}2_{k} integ i({src}_{k}) from={t2:.6g}n to={end:.6g}n"]
    if charges:
        m += [f"q1_{k} integ i(v{ck}) from={t1:.6g}n to={t2:.6g}n",
              f"q2_{k} integ i(v{ck}) from={t2:.6g}n to={end:.6g}n"]
    clock = [(0, 0), (t1, 0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0)]
    vals = bench.run(k, {pin: clock}, end, m, variant_levels(bench, k, variant), load)
    at = f"{pin} at slew {slew:g} ns, load {load:g} fF ({variant})"
    for key, high, what in ((f"v1_{k}", True, "GCLK after the clock's rise"),
                            (f"v2_{k}", False, "GCLK after the clock's fall")):
        if not bench.settled(bench.get(vals, key, f"{what}, {at}"), high):
            raise CharError(f"{bench.where}: {what} ends at {vals[key]:.4g} V, {at}, not within "
                            f"{settings.settle_pct:g}% of its rail")

    def energy(window: int) -> float:
        q = sum(bench.get(vals, f"{src}{window}_{k}", f"supply charge, {at}") for src in ("vpwr", "vpb"))
        span = t2 - t1 if window == 1 else end - t2
        return -vdd * q - leak_w * span * 1e-9

    figures = {name: bench.get(vals, f"{key}_{k}", f"{name}, {at}") * 1e9
               for name, key in (("cell_rise", "dr"), ("rise_transition", "sr"), ("cell_fall", "df"),
                                 ("fall_transition", "sf"))}
    # the load's C x vdd x swing comes off the rising output's energy
    figures["rise_power"] = (energy(1) - load * 1e-15 * vdd * vals[f"v1_{k}"]) * 1e12
    figures["fall_power"] = energy(2) * 1e12
    if charges:
        figures["charge_rise"] = -bench.get(vals, f"q1_{k}", f"clock pin charge, {at}")
        figures["charge_fall"] = bench.get(vals, f"q2_{k}", f"clock pin charge, {at}")
    return figures


def choose_variant(middles: dict[str, tuple[float, float]]) -> str:
    """The main side state if every variant's rise and fall delays lie within SIDE_SPREAD_NS,
    else the slowest (the largest sum of rise and fall)."""
    spread = max(max(f[e] for f in middles.values()) - min(f[e] for f in middles.values()) for e in (0, 1))
    if spread < SIDE_SPREAD_NS:
        return "main"
    return max(middles, key=lambda variant: sum(middles[variant]))


def arcs(bench: MuxBench, loads_ff: tuple[float, ...], leak_w: dict[str, float]) -> tuple[dict, dict, dict]:
    """CLK0 and CLK1 to GCLK, 7 x 7, one transient a point and clock, after the side states at
    the middle point, whose chosen state's transient is the table's middle point; the clocks'
    pin charges at the middle point."""
    settings, clocks = bench.settings, bench.mux["clocks"]
    mid = len(settings.slews_ns) // 2
    out, record, charges = {}, {}, {}
    for k, c in ARC_CLOCKS.items():
        clock = clocks[c]
        side = {variant: arc_point(bench, k, settings.slews_ns[mid], loads_ff[mid], variant, leak_w[k], charges=True)
                for variant in VARIANTS}
        middles = {variant: (point["cell_rise"], point["cell_fall"]) for variant, point in side.items()}
        chosen = choose_variant(middles)
        record[clock] = {"chosen": chosen, **middles}
        out[clock] = {name: [] for name in ARC_TABLES}
        for i, slew in enumerate(settings.slews_ns):
            for name in ARC_TABLES:
                out[clock][name].append([])
            for j, load in enumerate(loads_ff):
                point = side[chosen] if i == j == mid else arc_point(bench, k, slew, load, chosen, leak_w[k])
                for name in ARC_TABLES:
                    out[clock][name][i].append(point[name])
                if i == j == mid:
                    charges[clock, "rise"] = point["charge_rise"]
                    charges[clock, "fall"] = point["charge_fall"]
    return out, record, charges


def inputs(bench: MuxBench, leak_w: dict[str, float]) -> tuple[dict, dict]:
    """Input energies over the slew axis, one transient a slew and instance: on a and b, the
    unselected clock rises and falls, SEL moves away and back and RESET_B falls and rises, each
    in a window of its own with both clocks low, so GCLK stays still. Pin charges at the middle
    slew."""
    settings, vdd, mux = bench.settings, bench.vdd, bench.mux
    mid = len(settings.slews_ns) // 2
    top = settings.cells[bench.cell].load_max_ff
    energies: dict[tuple[str, str], list[float]] = {}
    charges: dict[tuple[str, str], float] = {}
    for i, slew in enumerate(settings.slews_ns):
        ramp = bench.ramp(slew)
        span = settle_ns(settings, ramp, 0, top)
        starts = [LEAD_NS + n * span for n in range(7)]
        end = starts[-1]
        at = f"input edges at slew {slew:g} ns"
        found: dict[tuple[str, str], list[float]] = {}
        for k, c in ARC_CLOCKS.items():
            sources, moves, m = {}, [], [f"gm_{k} max v(g_{k}) from=0 to={end:.6g}n"]
            for n, pin in enumerate((mux["clocks"][1 - c], mux["select"], mux["reset"])):
                level = bench.quiet(k)[pin] * vdd
                t0, t1 = starts[2 * n], starts[2 * n + 1]
                sources[pin] = [(0, level), (t0, level), (t0 + ramp, vdd - level), (t1, vdd - level),
                                (t1 + ramp, level)]
                first, second = ("rise", "fall") if level == 0 else ("fall", "rise")
                moves += [(2 * n, pin, first), (2 * n + 1, pin, second)]
            for n, pin, edge in moves:
                for src in ("vpwr", "vpb"):
                    m.append(f"{src}{n}_{k} integ i({src}_{k}) from={starts[n]:.6g}n to={starts[n + 1]:.6g}n")
                if i == mid:
                    m.append(f"q{n}_{k} integ i(v{bench.node(pin, k)}) from={starts[n]:.6g}n "
                             f"to={starts[n + 1]:.6g}n")
            vals = bench.run(k, sources, end, m)
            peak = bench.get(vals, f"gm_{k}", f"GCLK's peak, {at}")
            if peak > settings.glitch_pct / 100 * vdd:
                raise CharError(f"{bench.where}: GCLK of state {INSTANCES[k]} rises to {peak:.4g} V in the {at}")
            for n, pin, edge in moves:
                q = sum(bench.get(vals, f"{src}{n}_{k}", f"supply charge, {at}") for src in ("vpwr", "vpb"))
                found.setdefault((pin, edge), []).append((-vdd * q - leak_w[k] * span * 1e-9) * 1e12)
                if i == mid:
                    q = bench.get(vals, f"q{n}_{k}", f"{pin} pin charge, {at}")
                    charge = -q if edge == "rise" else q
                    charges[pin, edge] = max(charges.get((pin, edge), charge), charge)
        # the larger where two states give an edge
        for key, values in found.items():
            energies.setdefault(key, []).append(max(values))
    return energies, charges


# constraints

@dataclass(frozen=True)
class Trial:
    """A pin's edge against one clock's fall, on one instance, with some pins held apart from
    the instance's quiet levels. The sampled clock starts low and is pulsed high."""
    pin: str
    clock: int
    instance: str
    levels: tuple[tuple[str, int], ...] = ()


# part -> (pin, clock, edge of the pin) -> side state -> trial
TRIALS = {
    "select0": {
        ("SEL", 0, "rise"): {"other_low": Trial("SEL", 0, "a", (("CLK1", 0),)),
                             "other_high": Trial("SEL", 0, "a", (("CLK1", 1),))},
        ("SEL", 0, "fall"): {"other_low": Trial("SEL", 0, "c", (("SEL", 1), ("RESET_B", 1), ("CLK1", 0))),
                             "other_high": Trial("SEL", 0, "e", (("CLK1", 1),))}},
    "select1": {
        ("SEL", 1, "rise"): {"other_low": Trial("SEL", 1, "c", (("RESET_B", 1), ("CLK0", 0))),
                             "other_high": Trial("SEL", 1, "d", (("CLK0", 1),))},
        ("SEL", 1, "fall"): {"other_low": Trial("SEL", 1, "b", (("CLK0", 0),)),
                             "other_high": Trial("SEL", 1, "b", (("CLK0", 1),))}},
    "reset": {
        ("RESET_B", 0, "rise"): {"only": Trial("RESET_B", 0, "c", (("SEL", 0),))},
        ("RESET_B", 1, "rise"): {"only": Trial("RESET_B", 1, "c", (("SEL", 1),))}},
}


class MuxConstraints:
    """Pass tests of setup, hold and pulse widths at one value, for the edge search."""

    def __init__(self, bench: MuxBench):
        self.bench = bench
        self.limit = 1 + bench.settings.pushout_pct / 100
        self.free: dict[tuple, float] = {}

    def _levels(self, trial: Trial) -> dict[str, int]:
        return dict(trial.levels)

    def old(self, trial: Trial) -> int:
        """The enable's level before the clock's fall; the flop stores the other one when the
        pin moves in time."""
        return self.bench.setup.states[INSTANCES[trial.instance]][self.bench.mux["enables"][trial.clock]]

    def trial_run(self, trial: Trial, clock_slew: float, pin_slew: float, offset: float, tail: float,
                  kind: str) -> dict[str, float]:
        """The pin's 50% point `offset` after the clock's falling 50% point."""
        bench = self.bench
        vdd, v, k = bench.vdd, bench.vth, trial.instance
        clock_pin = bench.mux["clocks"][trial.clock]
        levels = self._levels(trial)
        clock_ramp, pin_ramp = bench.ramp(clock_slew), bench.ramp(pin_slew)
        fall = max(LEAD_NS + 1.5 * clock_ramp + HIGH_NS, LEAD_NS + pin_ramp / 2 - offset)
        move = fall + offset
        end = max(fall + clock_ramp / 2, move + pin_ramp / 2) + tail
        start = bench.pin_level(trial.pin, k, levels) * vdd
        sources = {clock_pin: [(0, 0), (LEAD_NS, 0), (LEAD_NS + clock_ramp, vdd), (fall - clock_ramp / 2, vdd),
                               (fall + clock_ramp / 2, 0)],
                   trial.pin: edge_at(move - pin_ramp / 2, pin_ramp, start, vdd - start)}
        enable, new = bench.enable(trial.clock, k), 1 - self.old(trial)
        m = [f"e find v({enable}) at={end - bench.max_step_ns:.6g}n"]
        if kind == "setup":
            m.append(f"d trig v({bench.node(clock_pin, k)}) val={v:g} fall=1 "
                     f"targ v({enable}) val={v:g} {'rise' if new else 'fall'}=1")
        else:
            m.append(f"x {'max' if new else 'min'} v({enable}) from={fall - clock_ramp / 2:.6g}n to={end:.6g}n")
        return bench.run(k, sources, end, m, levels)

    def free_delay(self, trial: Trial, clock_slew: float) -> float:
        """Clock fall to the enable's 50% crossing at the first load, with the pin moved
        FREE_NS before the fall; measured once a trial and clock slew."""
        key = (trial, clock_slew)
        if key not in self.free:
            bench = self.bench
            vals = self.trial_run(trial, clock_slew, bench.settings.slews_ns[0], -FREE_NS, FREE_TAIL_NS, "setup")
            new = 1 - self.old(trial)
            if "d" not in vals or not bench.settled(vals.get("e"), new == 1) or vals["d"] <= 0:
                clock = bench.mux["clocks"][trial.clock]
                raise CharError(f"{bench.where}: the free delay of {trial.pin} against {clock} (state "
                                f"{INSTANCES[trial.instance]}) at clock slew {clock_slew:g} ns did not resolve"
                                f"{bench.log_hint}")
            self.free[key] = vals["d"] * 1e9
        return self.free[key]

    def setup(self, trial: Trial, clock_slew: float, pin_slew: float, value: float) -> bool:
        """The pin moved `value` before the clock's fall: the flop must store the new value, its
        enable crossing 50% within pushout_pct of its free delay and settling."""
        free = self.free_delay(trial, clock_slew)
        vals = self.trial_run(trial, clock_slew, pin_slew, -value, TAIL_FREES * free + TAIL_NS, "setup")
        new = 1 - self.old(trial)
        return ("d" in vals and 0 < vals["d"] * 1e9 <= self.limit * free
                and self.bench.settled(vals.get("e"), new == 1))

    def hold(self, trial: Trial, clock_slew: float, pin_slew: float, value: float) -> bool:
        """The pin moved `value` after the clock's fall: the flop must keep the old value, its
        enable moving less than glitch_pct of the swing."""
        bench = self.bench
        free = self.free_delay(trial, clock_slew)
        vals = self.trial_run(trial, clock_slew, pin_slew, value, TAIL_FREES * free + TAIL_NS, "hold")
        old = self.old(trial)
        if "x" not in vals:
            return False
        swing = vals["x"] if old == 0 else bench.vdd - vals["x"]
        return swing < bench.settings.glitch_pct / 100 * bench.vdd and bench.settled(vals.get("e"), old == 1)

    # pulse widths: the clock's own cleared flop (c) must store its D, and its selected instance
    # (a or b) must pass the pulse to GCLK and keep its enable. Each is a transient of its own
    # circuit, and the second runs only when the first passes.

    def _pulse_levels(self, clock: int) -> dict[str, int]:
        return {"SEL": clock, "RESET_B": 1}

    def pulse_free(self, clock: int, slew: float) -> float:
        key = ("pulse", clock, slew)
        if key not in self.free:
            bench = self.bench
            vdd, v = bench.vdd, bench.vth
            pin = bench.mux["clocks"][clock]
            ramp = bench.ramp(slew)
            end = LEAD_NS + FREE_NS + 2 * ramp + FREE_TAIL_NS
            vals = bench.run("c", {pin: pulse(LEAD_NS, ramp, FREE_NS + ramp, 0, vdd)}, end,
                             [f"d trig v({bench.node(pin, 'c')}) val={v:g} fall=1 "
                              f"targ v({bench.enable(clock, 'c')}) val={v:g} rise=1"], self._pulse_levels(clock))
            if "d" not in vals or vals["d"] <= 0:
                raise CharError(f"{bench.where}: the free delay of {pin}'s fall to its enable at slew {slew:g} ns "
                                f"did not resolve{bench.log_hint}")
            self.free[key] = vals["d"] * 1e9
        return self.free[key]

    def width(self, clock: int, kind: str, slew: float, width: float) -> bool:
        """A pulse of `width` between 50% points, high from low or low from a settled high."""
        if width <= 0:
            return False
        bench = self.bench
        vdd, v = bench.vdd, bench.vth
        pin = bench.mux["clocks"][clock]
        selected = "ab"[clock]
        ramp = bench.ramp(slew)
        free = self.pulse_free(clock, slew)
        if kind == "high":
            wave = pulse(LEAD_NS, ramp, width, 0, vdd)
            start = LEAD_NS
            gclk = ("rise=1", "fall=1", False)
        else:
            high = settle_ns(bench.settings, ramp, bench.settings.load_min_ff, bench.setup.load_max_ff)
            start = LEAD_NS + ramp + high
            wave = [(0, 0), (LEAD_NS, 0), (LEAD_NS + ramp, vdd)] + pulse(start, ramp, width, vdd, 0)[1:]
            gclk = ("fall=1", "rise=2", True)
        end = start + width + ramp + TAIL_FREES * free + TAIL_NS
        at = end - bench.max_step_ns
        cleared = bench.run("c", {pin: wave}, end,
                            [f"d trig v({bench.node(pin, 'c')}) val={v:g} fall=1 "
                             f"targ v({bench.enable(clock, 'c')}) val={v:g} rise=1",
                             f"ec find v({bench.enable(clock, 'c')}) at={at:.6g}n"], self._pulse_levels(clock))
        if not ("d" in cleared and 0 < cleared["d"] * 1e9 <= self.limit * free
                and bench.settled(cleared.get("ec"), True)):
            return False
        g = f"g_{selected}"
        vals = bench.run(selected, {pin: wave}, end,
                         [f"es find v({bench.enable(clock, selected)}) at={at:.6g}n", f"gs find v({g}) at={at:.6g}n",
                          f"g1 when v({g})={v:g} {gclk[0]}", f"g2 when v({g})={v:g} {gclk[1]}"])
        return ("g1" in vals and "g2" in vals and vals["g2"] > vals["g1"] and bench.settled(vals.get("es"), True)
                and bench.settled(vals.get("gs"), gclk[2]))


def grid(bench: Bench, name: str, test: Callable[[float, float, float], bool], axis, first_guess: float,
         known: dict[tuple[int, int], float] | None = None) -> list[list[float]]:
    """A 3 x 3 constraint table, each point an edge search started from its neighbours; points
    already known are kept, and the first point searched starts from a known one if any."""
    done = dict(known or {})
    seed = next(iter(done.values()), first_guess)
    for i, clock_slew in enumerate(axis):
        for k, pin_slew in enumerate(axis):
            if (i, k) in done:
                continue
            guess = search.predict(done, i, k, axis, axis)
            window = NEXT_WINDOW_NS if guess is not None else FIRST_WINDOW_NS
            where = f"{bench.where}: {name} at clock slew {clock_slew:g} ns, pin slew {pin_slew:g} ns"
            done[i, k] = search.edge(lambda x: test(clock_slew, pin_slew, x), seed if guess is None else guess,
                                     window, bench.settings.search_step_ns, where)
    return [[round(done[i, k], 6) for k in range(len(axis))] for i in range(len(axis))]


def side_table(bench: Bench, name: str, tests: dict[str, Callable[[float, float, float], bool]], axis,
               first_guess: float) -> tuple[list[list[float]], dict]:
    """The middle point in every side state, then the whole table in the state that gives the
    larger value (the first listed on a tie). Returns the table and the middle figures."""
    mid = len(axis) // 2
    middles = {}
    for state, test in tests.items():
        guess = next(iter(middles.values()), first_guess)
        where = f"{bench.where}: {name} ({state}) at clock slew {axis[mid]:g} ns, pin slew {axis[mid]:g} ns"
        middles[state] = search.edge(lambda x: test(axis[mid], axis[mid], x), guess, FIRST_WINDOW_NS,
                                     bench.settings.search_step_ns, where)
    chosen = max(middles, key=middles.get)
    table = grid(bench, f"{name} ({chosen})", tests[chosen], axis, first_guess, {(mid, mid): middles[chosen]})
    return table, {"chosen": chosen, **{state: round(value, 6) for state, value in middles.items()}}


def widths(bench: Bench, name: str, test: Callable[[float, float], bool], axis, first_guess: float) -> list[float]:
    done: dict[tuple[int, int], float] = {}
    for i, slew in enumerate(axis):
        guess = search.predict(done, i, 0, axis, axis)
        window = NEXT_WINDOW_NS if guess is not None else FIRST_WINDOW_NS
        where = f"{bench.where}: min_pulse_width {name} at slew {slew:g} ns"
        done[i, 0] = search.edge(lambda x: test(slew, x), first_guess if guess is None else guess, window,
                                 bench.settings.search_step_ns, where)
    return [round(done[i, 0], 6) for i in range(len(axis))]


def constraint_tables(bench: MuxBench, tests: MuxConstraints, part: str) -> tuple[dict, dict]:
    axis = bench.settings.constraint_slews_ns
    clocks = bench.mux["clocks"]
    tables, record = {}, {}
    for (pin, clock, edge), states in TRIALS[part].items():
        for kind in ("setup", "hold"):
            check = tests.setup if kind == "setup" else tests.hold
            runs = {state: (lambda cs, ps, x, trial=trial: check(trial, cs, ps, x)) for state, trial in states.items()}
            key = (pin, clocks[clock], kind, edge)
            tables[key], record[key] = side_table(bench, f"{pin} {kind} {edge} against {clocks[clock]}'s fall", runs,
                                                  axis, FIRST_GUESS_NS[kind])
    return tables, record


def run_part(cell: str, corner: Corner, settings: Settings, workdir: Path, part: str,
             folder: Path = EXTRACTED, max_step_ns: float | None = None) -> dict:
    """One session of the part's instances, each a circuit of its own: their start states and
    leakage, then the part's tables or constraint searches. The largest time step is the
    part's own unless one is given."""
    if part not in PARTS:
        raise CharError(f"{cell}: no part {part!r}; parts are {', '.join(PARTS)}")
    setup = settings.cells[cell]
    if not setup.mux:
        raise CharError(f"{cell}: rules/char.toml gives it no mux table")
    netlist, ports = extracted(cell, folder)
    instances = PARTS[part]
    decks = {k: deck(cell, netlist, ports, setup, corner, k) for k in instances}
    with Session(decks, workdir, f"{cell}.{corner.name}.{part}") as session:
        bench = MuxBench(cell, corner, settings, session, instances, max_step_ns or STEP_NS[part])
        quiet_w = {k: leakage(bench, k) for k in instances}
        leak = {}
        for k, extra in LEAKAGE[part]:
            levels = dict(extra)
            watts = leakage(bench, k, levels) if levels else quiet_w[k]
            leak[when(bench, k, levels)[0]] = watts * 1e9
        out: dict = {"leakage": leak}
        if part == "tables":
            out["arcs"], side, charges = arcs(bench, settings.loads_ff(cell), quiet_w)
            out["energies"], input_charges = inputs(bench, quiet_w)
            for key, charge in input_charges.items():
                charges[key] = max(charges.get(key, charge), charge)
            out |= {"charges": charges, "side_states": side}
        else:
            tests = MuxConstraints(bench)
            out["constraints"], out["side_states"] = constraint_tables(bench, tests, part)
            if part == "reset":
                axis = settings.constraint_slews_ns
                out["pulses"] = {(clock, kind): widths(bench, f"{clock} {kind}",
                                                       lambda s, x, c=c, kind=kind: tests.width(c, kind, s, x),
                                                       axis, FIRST_GUESS_NS[kind])
                                 for c, clock in enumerate(setup.mux["clocks"]) for kind in ("high", "low")}
        out |= {"transients": session.transients, "time_points": session.time_points, "seconds": session.seconds,
                "model_loads": session.model_loads}
    return out


def assemble(cell: str, corner: Corner, settings: Settings, parts: dict[str, dict]) -> MuxResult:
    where = f"{cell} at {corner.name}"
    missing = set(PARTS) - set(parts)
    if missing:
        raise CharError(f"{where}: parts {sorted(missing)} did not run")
    setup = settings.cells[cell]
    mux, vdd = setup.mux, corner.vdd
    tables = parts["tables"]
    pins = [*mux["clocks"], mux["select"], mux["reset"]]
    caps = {}
    for pin in pins:
        rise, fall = (tables["charges"].get((pin, edge)) for edge in ("rise", "fall"))
        if rise is None or fall is None or not (rise > 0 and fall > 0):
            raise CharError(f"{where}: {pin} capacitance comes out {rise} / {fall} C of charge")
        caps[pin] = (rise / vdd * 1e12, fall / vdd * 1e12)
    constraints, side, leak = {}, {**tables["side_states"]}, {}
    for name, part in parts.items():
        leak |= part["leakage"]
        if name != "tables":
            constraints |= part["constraints"]
            side |= part["side_states"]
    pulses = parts["reset"]["pulses"]
    wanted = [(mux["select"], clock, kind, edge) for clock in mux["clocks"] for kind in ("setup", "hold")
              for edge in ("rise", "fall")]
    wanted += [(mux["reset"], clock, kind, "rise") for clock in mux["clocks"] for kind in ("setup", "hold")]
    if sorted(constraints) != sorted(wanted):
        raise CharError(f"{where}: constraint tables {sorted(constraints)} differ from {sorted(wanted)}")
    energies = tables["energies"]
    if sorted(energies) != sorted((pin, edge) for pin in pins for edge in ("rise", "fall")):
        raise CharError(f"{where}: input energies of {sorted(energies)} differ from every input's rise and fall")
    loads_pf = tuple(c / 1000 for c in settings.loads_ff(cell))
    last = len(settings.slews_ns) - 1
    rating = setup.max_transition_ns or settings.max_transition_ns
    cmax = min(max_capacitance(loads_pf, tables["arcs"][clock]["rise_transition"][last],
                               tables["arcs"][clock]["fall_transition"][last], rating,
                               f"{where}: max_capacitance from {clock}") for clock in mux["clocks"])
    return MuxResult(cell, corner, settings.slews_ns, loads_pf, tables["arcs"], settings.constraint_slews_ns,
                     constraints, pulses, caps, energies, leak, cmax, rating,
                     sum(p["transients"] for p in parts.values()), sum(p["time_points"] for p in parts.values()),
                     sum(p["seconds"] for p in parts.values()), sum(p["model_loads"] for p in parts.values()), side)
