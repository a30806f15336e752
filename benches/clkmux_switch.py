#!/usr/bin/env python3
from __future__ import annotations

import argparse
import bisect
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # run as a script from benches/

from benches.common import (BenchError, Given, corner_liberty, crossings, loaded_instances,  # noqa: E402
                            max_capacitance_ff, read_waves)
from pulsetread import ngspice  # noqa: E402
from pulsetread.char import settings  # noqa: E402
from pulsetread.char.settings import CharError  # noqa: E402
from pulsetread.ngspice import SimError  # noqa: E402

CELL = "pt_ck12__clkmux2_1"
OUTPUT = "GCLK"
CLOCKS = ("CLK0", "CLK1")
PINS = ("CLK0", "CLK1", "SEL", "RESET_B")
NODES = {"CLK0": "ck0", "CLK1": "ck1", "SEL": "sel", "RESET_B": "rb"}
SLEW_NS = 0.05                  # every input's 20-80%
RAMP_NS = SLEW_NS / 0.6         # 0-100%
MAX_STEP_PS = 20
LIGHT_LOAD_FF = 2.0
WAVES = "clkmux_switch.waves"

RUNT_SHARE = 0.98               # of the shorter input half-period
STOP_PERIODS = 1.25             # GCLK low from this many periods of the slower clock after RESET_B falls
# A GCLK edge belongs to a clock edge at most this long before it. At a 50 ps input ramp and
# GCLK's max_capacitance the cell's delay is at most 0.35 ns in the ss 125 C Liberty, and the
# fastest clock's half-period is 2.5 ns.
DELAY_MAX_NS = 1.0
SCHEDULE_TOLERANCE_NS = 0.002   # a source's 50% crossing against its scheduled time

# the bench's own timing
LOW_HELD_NS = 2.0               # RESET_B stays low this long after GCLK must have stopped
TAIL_NS = 2 * DELAY_MAX_NS      # a window runs one selected period and this long past its deadline
SEL_PHASES = 32
RESET_PHASES = 8
RESET_BEFORE_FALL_NS = 0.1      # the first RESET_B fall, before a fall of the selected slower clock
RACE_SKEW_NS = 0.35             # race: CLK1 falls this long after a CLK0 fall
RACE_SELECT_NS = 0.1            # race: SEL rises this long after that CLK0 fall
RACE_RELEASE_NS = 1.5           # race: RESET_B rises this long before it, in CLK0's high phase
RACE_RETURN_NS = 10.5           # race: SEL returns this long after it, while flop 1 is enabled
# A change the schedule is free to place keeps this far from every clock edge. At a 5 ps step,
# ngspice stopped (timestep too small) at ss 125 C where SEL changed in reset on a CLK0 fall.
EDGE_CLEAR_NS = 0.25

# the characteriser's start state with flop 1 set (M1 = EN1 = 1) and flop 0 clear; with SEL
# low and CLK1 held low it is the power-up in which flop 1 blocks CLK0
POWER_UP_STATE = "sel1"

# instance -> (output node, load name)
LOADS = {"x0": ("g0", "2ff"), "x1": ("g1", "max")}


@dataclass(frozen=True)
class Clock:
    period: float
    fall: float             # one falling edge's 50% time, ns

    def next_at(self, t: float, phase: float = 0.0) -> float:
        """The first time at or after t that lies `phase` after a falling edge."""
        k = math.ceil((t - self.fall - phase) / self.period - 1e-9)
        return self.fall + phase + k * self.period

    def clear(self, t: float) -> float:
        """The first time at or after t that lies at least EDGE_CLEAR_NS from this clock's edges."""
        half = self.period / 2
        into = (t - self.fall) % half
        if into < EDGE_CLEAR_NS:
            return t + EDGE_CLEAR_NS - into
        if half - into < EDGE_CLEAR_NS:
            return t + half - into + EDGE_CLEAR_NS
        return t

    def pulses(self, start: float, stop: float) -> list[tuple[float, int]]:
        """(50% time, level after) of each whole pulse whose ramps lie inside start to stop."""
        edges = []
        rise = self.next_at(start + RAMP_NS / 2, self.period / 2)
        while rise + self.period / 2 + RAMP_NS / 2 <= stop:
            edges += [(rise, 1), (rise + self.period / 2, 0)]
            rise += self.period
        return edges


@dataclass(frozen=True)
class Part:
    name: str
    start: float
    periods: dict[str, float]       # the clocks that run in the part

    @property
    def half_ns(self) -> float:
        return min(self.periods.values()) / 2

    @property
    def slow_ns(self) -> float:
        return max(self.periods.values())


@dataclass
class Event:
    """A SEL change ("select"), a RESET_B rise ("release") or fall ("stop"), and the window it
    opens up to the next event. For select and release, side is the clock selected after it and
    due the time by which that clock's first rising edge must be on GCLK; for stop, due is the
    time from which GCLK must stay low."""
    time: float
    kind: str
    side: int | None
    due: float
    label: str
    end: float = math.nan

    @property
    def cut(self) -> bool:
        """The next event comes before this one's deadline, and takes over the window."""
        return self.kind != "stop" and self.end < self.due


@dataclass
class Schedule:
    edges: dict[str, list[tuple[float, int]]]       # pin -> (50% time ns, level after), in order
    start: dict[str, int]
    events: list[Event]
    parts: list[Part]
    stop: float

    def part_at(self, t: float) -> Part:
        starts = [part.start for part in self.parts]
        return self.parts[max(0, bisect.bisect_right(starts, t) - 1)]


def schedule() -> Schedule:
    """The whole run, fixed: power-up with CLK1 held low, the select and reset phases at 100 and
    161.8 MHz, and the race sequences at 200 and 100 MHz."""
    start = {"CLK0": 0, "CLK1": 0, "SEL": 0, "RESET_B": 1}
    edges: dict[str, list[tuple[float, int]]] = {pin: [] for pin in PINS}
    events: list[Event] = []
    parts: list[Part] = []
    selected = [0]

    def select(t, side, label, clocks):
        old, new = clocks[selected[0]].period, clocks[side].period
        edges["SEL"].append((t, side))
        events.append(Event(t, "select", side, t + old + 2 * new, label))
        selected[0] = side
        return t + old + 2 * new

    def release(t, clocks, label):
        edges["RESET_B"].append((t, 1))
        side = selected[0]
        events.append(Event(t, "release", side, t + 2 * clocks[side].period, label))
        return t + 2 * clocks[side].period

    def stop(t, part, label):
        edges["RESET_B"].append((t, 0))
        due = t + STOP_PERIODS * part.slow_ns
        events.append(Event(t, "stop", None, due, label))
        return due

    def after(due, clocks):
        return due + clocks[selected[0]].period + TAIL_NS

    def clear_of(t, clocks):
        while True:
            moved = t
            for clock in clocks:
                moved = clock.clear(moved)
            if moved == t:
                return t
            t = moved

    # power-up first, since .ic sets its start: CLK1 held low, RESET_B while only CLK0 runs
    slow = Clock(10.0, 6.0)
    power_up = Part("power_up", 0.0, {"CLK0": slow.period})
    parts.append(power_up)
    clocks = (slow, None)
    due = stop(12.0, power_up, "power-up, CLK1 held low")
    cursor = after(release(slow.next_at(due + LOW_HELD_NS, slow.period / 4), clocks, "power-up release"), clocks)

    # sweep: SEL both ways at 32 phases of CLK1, then RESET_B at 8 phases
    fast = Clock(1000.0 / 161.8, cursor + 1.0 + 1000.0 / 161.8 / 2)
    sweep = Part("sweep", cursor, {"CLK0": slow.period, "CLK1": fast.period})
    parts.append(sweep)
    clocks = (slow, fast)
    for k in range(SEL_PHASES):
        phase = k * fast.period / SEL_PHASES
        due = select(fast.next_at(cursor, phase), 1, f"SEL rise at phase {k}/{SEL_PHASES} of CLK1", clocks)
        cursor = after(due, clocks)
        due = select(fast.next_at(cursor, phase), 0, f"SEL fall at phase {k}/{SEL_PHASES} of CLK1", clocks)
        cursor = after(due, clocks)
    for k in range(RESET_PHASES):
        old = clocks[selected[0]]
        phase = old.period - RESET_BEFORE_FALL_NS if k == 0 else k * old.period / RESET_PHASES
        due = stop(old.next_at(cursor, phase), sweep, f"RESET_B fall at phase {k}/{RESET_PHASES} of CLK{selected[0]}")
        new = 1 - selected[0]
        edges["SEL"].append((clear_of(due, clocks), new))
        selected[0] = new
        phase = k * clocks[new].period / RESET_PHASES
        t = clocks[new].next_at(due + LOW_HELD_NS, phase)
        cursor = after(release(t, clocks, f"RESET_B rise at phase {k}/{RESET_PHASES} of CLK{new}"), clocks)

    # the clocks change while RESET_B holds GCLK low
    due = stop(clear_of(cursor, clocks), sweep, "RESET_B fall before the race")
    change = due + LOW_HELD_NS / 2
    edges["CLK0"] += slow.pulses(0.0, change)
    edges["CLK1"] += fast.pulses(sweep.start, change)

    # race: CLK0 200 MHz, CLK1 100 MHz falling RACE_SKEW_NS after every other CLK0 fall
    quick = Clock(5.0, change + 4.0)
    late = Clock(10.0, quick.fall + RACE_SKEW_NS)
    race = Part("race", change, {"CLK0": quick.period, "CLK1": late.period})
    parts.append(race)
    clocks = (quick, late)
    # both new clocks run for two slow periods in reset first
    first = late.next_at(max(due + LOW_HELD_NS, change + 2 * late.period) + RACE_RELEASE_NS,
                         -RACE_SKEW_NS % late.period)
    release(first - RACE_RELEASE_NS, clocks, "race release")
    due = select(first + RACE_SELECT_NS, 1, "SEL rise just after a CLK0 fall", clocks)
    cursor = after(due, clocks)

    due = stop(clear_of(cursor, clocks), race, "RESET_B fall between the race sequences")
    edges["SEL"].append((clear_of(due, clocks), 0))
    selected[0] = 0
    second = late.next_at(due + LOW_HELD_NS + RACE_RELEASE_NS, -RACE_SKEW_NS % late.period)
    release(second - RACE_RELEASE_NS, clocks, "second race release")
    select(second + RACE_SELECT_NS, 1, "SEL rise just after a CLK0 fall, again", clocks)
    due = select(second + RACE_RETURN_NS, 0, "SEL returns during the handover", clocks)
    end = after(due, clocks)
    edges["CLK0"] += quick.pulses(change, end)
    edges["CLK1"] += late.pulses(change, end)

    events.sort(key=lambda e: e.time)
    for event, following in zip(events, events[1:] + [None]):
        event.end = following.time if following else end
    for pin in PINS:
        edges[pin].sort()
    return Schedule(edges, start, events, parts, end)


def power_up(path: Path = settings.SETTINGS) -> dict[str, int]:
    """Net -> level of the power-up state, read from rules/char.toml; CharError unless flop 1's
    enable and master start set and flop 0's enable clear."""
    setup = settings.load(path).cells.get(CELL)
    if setup is None or setup.mux is None or POWER_UP_STATE not in (setup.states or {}):
        raise CharError(f"{path}: no state {POWER_UP_STATE} of a mux {CELL}")
    nets = setup.states[POWER_UP_STATE]
    en0, en1 = setup.mux["enables"]
    if (nets.get(en0), nets.get(en1), nets.get("mf1")) != (0, 1, 1):
        raise CharError(f"{path}: state {POWER_UP_STATE} of {CELL} does not start with {en1} and mf1 set "
                        f"and {en0} clear")
    return dict(nets)


def pwl(start: int, edges: list[tuple[float, int]], vdd: float, name: str) -> str:
    """A PWL source through each edge's 50% time with a straight ramp of RAMP_NS."""
    points = [(0.0, start * vdd)]
    level = start
    for t, new in edges:
        if new == level:
            raise BenchError(f"{name}: an edge at {t:.4f} ns to the level it already has")
        if t - RAMP_NS / 2 <= points[-1][0]:
            raise BenchError(f"{name}: an edge at {t:.4f} ns closer than a ramp to the one before")
        points += [(t - RAMP_NS / 2, level * vdd), (t + RAMP_NS / 2, new * vdd)]
        level = new
    words = [f"{t:.5f}n {v:g}" for t, v in points]
    lines = [" ".join(words[i:i + 6]) for i in range(0, len(words), 6)]
    return f"pwl({lines[0]}" + "".join(f"\n+ {line}" for line in lines[1:]) + ")"


def deck(header: Path, netlist: Path, vdd: float, max_load_ff: float, sched: Schedule,
         max_step_ps: float = MAX_STEP_PS) -> str:
    start = power_up()
    lines = [f"* clkmux_switch: {CELL}, SEL and RESET_B swept against two clocks",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             f"vpwr vpwr 0 {vdd:g}"]
    for pin in PINS:
        lines.append(f"v{NODES[pin]} {NODES[pin]} 0 {pwl(sched.start[pin], sched.edges[pin], vdd, pin)}")
    lines += loaded_instances(netlist, CELL, OUTPUT, NODES, LOADS, (LIGHT_LOAD_FF, max_load_ff))
    lines += [*(ngspice.initial(start, vdd, instance) for instance in LOADS),
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              ngspice.tran(0.001, sched.stop, max_step_ps / 1000),
              ngspice.COUNT,
              f"wrdata {WAVES} {' '.join(f'v({node})' for node in wave_nodes())}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def wave_nodes() -> list[str]:
    return [NODES[pin] for pin in PINS] + [node for node, _ in LOADS.values()]


def check_sources(times, waves, vdd: float, sched: Schedule) -> None:
    """Each source crosses 50% where the schedule says, so the judge reads the deck that ran."""
    for pin in PINS:
        rises, falls = crossings(times, waves[NODES[pin]], vdd / 2)
        got = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
        want = sched.edges[pin]
        if len(got) != len(want) or any(level != expected or abs(t - s) > SCHEDULE_TOLERANCE_NS
                                        for (t, level), (s, expected) in zip(got, want)):
            raise BenchError(f"{pin}: the deck's source crosses 50% {len(got)} times, the schedule "
                             f"{len(want)} times, or at other times")


@dataclass
class Figures:
    shortest_high_ns: float
    shortest_low_ns: float
    runt_margin_ps: float
    distortion_pct: float
    misses: list[str] = field(default_factory=list)


def _steady(gclk, i: int, clock: list[tuple[float, int]], event: Event) -> list[tuple[float, float]] | None:
    """From GCLK's rise gclk[i] on, every edge of the selected clock before the window's end is
    on GCLK in order, each within DELAY_MAX_NS, and nothing else is: [(clock edge, GCLK edge)]."""
    g = gclk[i][0]
    first = bisect.bisect_left(clock, (g, 0)) - 1
    while first >= 0 and clock[first][1] != 1:
        first -= 1
    if first < 0 or not 0 < g - clock[first][0] <= DELAY_MAX_NS:
        return None
    expected = clock[first:bisect.bisect_left(clock, (event.end, 0))]
    if len(expected) < 3:
        raise BenchError(f"{event.label} at {event.time:.3f} ns: the window to {event.end:.3f} ns holds "
                         f"{len(expected)} edges of the selected clock from GCLK's rise at {g:.3f} ns, "
                         f"under one whole period")
    got = gclk[i:i + len(expected)]
    if len(got) < len(expected):
        return None
    for (t, level), (s, sense) in zip(expected, got):
        if level != sense or not 0 < s - t <= DELAY_MAX_NS:
            return None
    if i + len(expected) < len(gclk) and gclk[i + len(expected)][0] < event.end:
        return None
    return [(t, s) for (t, _), (s, _) in zip(expected, got)]


def judge(times, volts, vdd: float, sched: Schedule, load: str) -> Figures:
    """The post script of one load: every interval between GCLK's 50% crossings, the deadlines
    of each window, and the distortion of the steady pulses."""
    rises, falls = crossings(times, volts, vdd / 2)
    gclk = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    first_level = int(volts[0] >= vdd / 2)
    shortest = {0: math.inf, 1: math.inf}
    margin = math.inf
    for (a, level), (b, _) in zip(gclk, gclk[1:]):
        shortest[level] = min(shortest[level], b - a)
        margin = min(margin, (b - a - RUNT_SHARE * sched.part_at(a).half_ns) * 1000)

    misses = []
    distortion = 0.0
    times_only = [t for t, _ in gclk]
    for event in sched.events:
        half = sched.part_at(event.time).half_ns
        missed = None
        if event.kind == "stop":
            lo, hi = bisect.bisect_left(times_only, event.due), bisect.bisect_left(times_only, event.end)
            level = gclk[lo - 1][1] if lo else first_level
            if level or hi > lo:
                missed = f"GCLK not low from {event.due:.3f} to {event.end:.3f} ns"
        elif not event.cut:
            clock = sched.edges[CLOCKS[event.side]]
            pairs = None
            for i in range(bisect.bisect_left(times_only, event.time), len(gclk)):
                if gclk[i][0] > event.due:
                    break
                if gclk[i][1] == 1 and (pairs := _steady(gclk, i, clock, event)):
                    break
            if pairs:
                for (c0, g0), (c1, g1) in zip(pairs, pairs[1:]):
                    distortion = max(distortion, abs((g1 - g0) - (c1 - c0)) / half * 100)
            else:
                missed = (f"no steady {CLOCKS[event.side]} on GCLK from a rise by {event.due:.3f} ns "
                          f"to {event.end:.3f} ns")
        if missed:
            # a missing clock, or a GCLK that does not stop, is a pulse of zero length
            misses.append(f"load {load}: {missed} ({event.label} at {event.time:.3f} ns)")
            shortest[1] = 0.0
            margin = min(margin, -RUNT_SHARE * half * 1000)

    for level, name in ((1, "high"), (0, "low")):
        if math.isinf(shortest[level]):
            if not misses:
                raise BenchError(f"load {load}: GCLK has no whole {name} interval, and no window missed")
            shortest[level] = 0.0
    return Figures(shortest[1], shortest[0], margin, distortion, misses)


def worse(figures: dict[str, Figures]) -> Figures:
    """The least margin and shortest pulses, the largest distortion, every miss."""
    if not figures:
        raise BenchError("no load gave a figure")
    values = list(figures.values())
    for name, f in figures.items():
        if not all(map(math.isfinite, (f.shortest_high_ns, f.shortest_low_ns, f.runt_margin_ps, f.distortion_pct))):
            raise BenchError(f"load {name}: a figure is not a number")
    return Figures(min(f.shortest_high_ns for f in values), min(f.shortest_low_ns for f in values),
                   min(f.runt_margin_ps for f in values), max(f.distortion_pct for f in values),
                   [m for f in values for m in f.misses])


def simulate(header: Path, netlist: Path, vdd: float, max_load_ff: float, workdir: Path,
             max_step_ps: float = MAX_STEP_PS, sched: Schedule | None = None) -> tuple[dict[str, Figures], ngspice.Run]:
    """One ngspice process, both loads, the whole schedule in one transient."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / WAVES).unlink(missing_ok=True)
    sched = sched or schedule()
    run = ngspice.run(deck(header, netlist, vdd, max_load_ff, sched, max_step_ps), workdir, "clkmux_switch")
    if run.time_points is None:
        raise BenchError(f"clkmux_switch: ngspice printed no time-point count; see {workdir / 'clkmux_switch.out'}")
    times, waves = read_waves(workdir / WAVES, wave_nodes())
    check_sources(times, waves, vdd, sched)
    return {load: judge(times, waves[node], vdd, sched, load) for node, load in LOADS.values()}, run


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="benches/clkmux_switch.py")
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "build" / "lib")
    ap.add_argument("--max-step-ps", type=float, default=MAX_STEP_PS)
    args = ap.parse_args(argv)
    try:
        given = Given()
        max_load_ff = max_capacitance_ff(corner_liberty(given.corner, args.lib_dir), CELL, OUTPUT)
        figures, run = simulate(given.header, given.netlist, given.vdd, max_load_ff, given.folder, args.max_step_ps)
        total = worse(figures)
    except SimError as e:
        print(f"clkmux_switch: {e}", file=sys.stderr)
        return 1
    for miss in total.misses:
        print(f"clkmux_switch: {miss}", file=sys.stderr)
    print(f"load_max_ff = {max_load_ff:.6g}")
    for name, f in figures.items():
        print(f"runt_margin_{name}_ps = {f.runt_margin_ps:.2f}")
        print(f"distortion_{name}_pct = {f.distortion_pct:.4f}")
    print(f"shortest_high_ps = {total.shortest_high_ns * 1000:.2f}")
    print(f"shortest_low_ps = {total.shortest_low_ns * 1000:.2f}")
    print(f"misses = {len(total.misses)}")
    print(f"time_points = {run.time_points}")
    print(f"runt_margin_ps = {total.runt_margin_ps:.2f}")
    print(f"distortion_pct = {total.distortion_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
