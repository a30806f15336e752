from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..ngspice import Corner, Session, initial
from . import constraints
from .combinational import LEAD_NS, cell_preamble
from .netlist import EXTRACTED, extracted
from .settings import CharError, Settings
from .stimulus import INSTANCES, Bench, quiet, settle_ns
from .tables import max_capacitance

# part -> the instances of its session
PARTS = {"tables": "abc", "recovery": "r", "clock_pulses": "ab", "clear_pulse": "cd"}
# clock, clear pin and Q of the quiet states whose leakage the Liberty gives, by instance
LEAKAGE = {"a": (0, 1, 0), "b": (0, 1, 1), "d": (1, 1, 1), "r": (0, 0, 0)}
TABLES = ("clk_q_rise", "clk_q_fall", "clk_q_rise_transition", "clk_q_fall_transition",
          "clear_q_fall", "clear_q_fall_transition", "clk_q_rise_power", "clk_q_fall_power", "clear_q_fall_power")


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
    time_points: int


def _pins(ff: dict[str, str], function: dict[str, str]) -> tuple[str, str, str]:
    (output,) = function
    return ff["clocked_on"], ff["clear"].lstrip("!"), output


def deck(cell: str, netlist: Path, ports: list[str], pins: tuple[str, str, str], states: dict[str, dict[str, int]],
         corner: Corner, instances: str = "".join(INSTANCES), lib: Path | None = None) -> str:
    """The instances with quiet sources and their .ic start states; no .control, since the
    session drives it."""
    clock, clear, output = pins
    vdd = corner.vdd
    lines = cell_preamble(cell, netlist, corner, lib)
    for k in instances:
        state = INSTANCES[k]
        nodes = {"VGND": "0", "VNB": "0", "VPWR": f"vp_{k}", "VPB": f"vb_{k}",
                 clock: f"ck_{k}", clear: f"rb_{k}", output: f"q_{k}"}
        missing = [p for p in ports if p not in nodes]
        if missing:
            raise CharError(f"{cell}: ports {missing} have no role in a toggling flop")
        clock_level, clear_level = quiet(k, vdd)
        lines += [f"vpwr_{k} vp_{k} 0 {vdd:g}", f"vpb_{k} vb_{k} 0 {vdd:g}",
                  f"vck_{k} ck_{k} 0 pwl(0 {clock_level:g} 1n {clock_level:g})",
                  f"vrb_{k} rb_{k} 0 pwl(0 {clear_level:g} 1n {clear_level:g})",
                  f"x{k} {' '.join(nodes[p] for p in ports)} {cell}", f"cl_{k} q_{k} 0 1f"]
        levels = {f"x{k}.{net}": v for net, v in states[state].items()}
        levels[f"q_{k}"] = 1 if state.startswith("q1") else 0
        lines.append(initial(levels, vdd))
    return "\n".join(lines + [".end", ""])


def tables(bench: Bench, loads_ff: tuple[float, ...], leak_w: float) -> tuple[dict, dict, dict]:
    """Clock to Q and clear to Q, 7 x 7, with their energies, pin charges and input energies."""
    settings, vdd = bench.settings, bench.vdd
    mid = len(settings.slews_ns) // 2
    out = {name: [] for name in TABLES}
    energies: dict[str, list[float]] = {"clock_fall": [], "clear_rise": []}
    charges: dict[str, float] = {}
    for i, slew in enumerate(settings.slews_ns):
        for name in out:
            out[name].append([])
        ramp = bench.ramp(slew)
        for j, load in enumerate(loads_ff):
            half = settle_ns(settings, ramp, load, loads_ff[-1])
            t1, t2 = LEAD_NS, LEAD_NS + half
            # Q holds through the clock's fall and the clear's release: only the cell settles
            end = t2 + settle_ns(settings, ramp, 0, loads_ff[-1])
            step = bench.step(half)
            clock = [(0, 0), (t1, 0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0)]
            clear = [(0, vdd), (t1, vdd), (t1 + ramp, 0), (t2, 0), (t2 + ramp, vdd)]
            v, lo, hi = bench.vth, bench.lo, bench.hi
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
            vals = bench.run({"vck_a": clock, "vck_b": clock, "vrb_c": clear}, {"a": load, "b": load, "c": load},
                         end, step, m)
            at = f"slew {slew:g} ns, load {load:g} fF"

            def get(key: str, what: str) -> float:
                if key not in vals:
                    raise CharError(f"{bench.where}: {what} at {at} did not resolve{bench.log_hint}")
                return vals[key]

            for key, high, what in (("va1", True, "Q after the clock rise from q0"),
                                    ("va2", True, "Q after the clock fall from q0"),
                                    ("vb1", False, "Q after the clock rise from q1"),
                                    ("vc1", False, "Q after the clear from q1"),
                                    ("vc2", False, "Q after the clear's release")):
                if not bench.settled(get(key, what), high):
                    raise CharError(f"{bench.where}: {what} ends at {vals[key]:.4g} V at {at}, not within "
                                    f"{settings.settle_pct:g}% of its rail")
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


def leakage(bench: Bench, states: dict[str, dict[str, int]]) -> dict[tuple[int, int, int], float]:
    """Each quiet state's leakage from the end of one transient, after the .ic start has been
    released; every net of each instance's state must still sit at its start level (so a wrong
    state in rules/char.toml is caught here)."""
    end = 2.0
    m = [line for k in bench.instances for line in bench.held_measures(k, states[INSTANCES[k]], end)]
    vals = bench.run({}, {}, end, 0.002, m)
    out = {}
    for k in bench.instances:
        watts = bench.held_leakage(k, INSTANCES[k], vals, states[INSTANCES[k]])
        if k in LEAKAGE:
            out[LEAKAGE[k]] = watts * 1e9
    return out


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
                 f"{cell}.{corner.name}.{part}") as session:
        bench = Bench(cell, corner, settings, session, instances)
        leak = leakage(bench, setup.states)
        axis = settings.constraint_slews_ns
        if part == "tables":
            mean_leak_w = sum(leak.values()) / len(leak) * 1e-9
            table_values, energies, charges = tables(bench, settings.loads_ff(cell), mean_leak_w)
            out = {"tables": table_values, "energies": energies, "charges": charges}
        else:
            tests = constraints.Constraints(bench, constraints.free_delays(bench, part))
            if part == "recovery":
                out = {"recovery": constraints.grid(bench, "recovery", tests.recovery, axis),
                       "removal": constraints.grid(bench, "removal", tests.removal, axis)}
            elif part == "clock_pulses":
                out = {"clock_high": constraints.widths(bench, "clock_high", tests.clock_high, axis),
                       "clock_low": constraints.widths(bench, "clock_low", tests.clock_low, axis)}
            else:
                out = {"clear_low": constraints.widths(bench, "clear_low", tests.clear_low, axis)}
        out |= {"leakage": leak, "transients": session.transients, "time_points": session.time_points,
                "seconds": session.seconds}
    return out


def assemble(cell: str, corner: Corner, settings: Settings, parts: dict[str, dict]) -> SeqResult:
    missing = set(PARTS) - set(parts)
    if missing:
        raise CharError(f"{cell} at {corner.name}: parts {sorted(missing)} did not run")
    setup = settings.cells[cell]
    pins = _pins(setup.ff, setup.function)
    vdd = corner.vdd
    table_values, charges = parts["tables"]["tables"], parts["tables"]["charges"]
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
    cmax = max_capacitance(loads_pf, table_values["clk_q_rise_transition"][last],
                           table_values["clk_q_fall_transition"][last], rating,
                           f"{cell} at {corner.name}: max_capacitance")
    pulses = {name: parts[part][name] for part, names in (("clock_pulses", ("clock_high", "clock_low")),
                                                           ("clear_pulse", ("clear_low",))) for name in names}
    return SeqResult(cell, corner, pins[0], pins[1], pins[2], settings.slews_ns, loads_pf, table_values,
                     settings.constraint_slews_ns, parts["recovery"]["recovery"], parts["recovery"]["removal"],
                     pulses, caps, parts["tables"]["energies"], leak, cmax, rating,
                     sum(p["transients"] for p in parts.values()), sum(p["seconds"] for p in parts.values()),
                     len(parts), sum(p["time_points"] for p in parts.values()))
