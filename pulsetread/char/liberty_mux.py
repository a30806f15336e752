from __future__ import annotations

import numpy as np
from liberty.types import Attribute, Group

from . import statetable
from .clockmux import CLOCKS, DATA_PINS, MuxResult
from .liberty import CONSTRAINT, INPUT_POWER, PULSE, TEMPLATE, _grid, _input_pin, _leakage, _pg_pins, _timing, quoted
from .settings import CharError

OUTPUT = "GCLK"
# RESET_B is constrained at its release only
CONSTRAINED_EDGES = {"SEL": ("rise", "fall"), "RESET_B": ("rise",)}


def _need(table: dict, key, where: str):
    if key not in table:
        raise CharError(f"{where}: the mux result has no {key}")
    return table[key]


def _table(kind: str, template: str, values, where: str, index_1, index_2=None) -> Group:
    """A table whose shape is its axes' and whose entries are all numbers."""
    shape = (len(index_1),) if index_2 is None else (len(index_1), len(index_2))
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as e:
        raise CharError(f"{where} {kind}: not a table of numbers ({e})") from e
    if array.shape != shape or not np.isfinite(array).all():
        raise CharError(f"{where} {kind}: want {' x '.join(map(str, shape))} finite numbers, got shape {array.shape}")
    return _grid(kind, template, array, index_1, index_2)


def mux_groups(cell: Group, ports: list[str], r: MuxResult) -> Group:
    where = f"{r.cell} {r.corner.name}"
    missing = [p for p in CLOCKS + DATA_PINS + (OUTPUT,) if p not in ports]
    if missing:
        raise CharError(f"{where}: the netlist has no pin {missing[0]}")
    if not r.leakage_nw:
        raise CharError(f"{where}: the mux result has no leakage state")

    # leakage states and the two flops
    _leakage(cell, sorted(r.leakage_nw.items()))
    cell.groups.append(statetable.group(statetable.rows()))
    cell.groups += _pg_pins(ports)
    axis = r.constraint_slews_ns

    pins = []
    for name in CLOCKS + DATA_PINS:
        pin = _input_pin(name, _need(r.caps_pf, name, where), r.slews_ns[-1])
        power = Group("internal_power", [])
        for edge in ("rise", "fall"):
            energy = _need(r.input_energy_pj, (name, edge), where)
            power.groups.append(_table(f"{edge}_power", INPUT_POWER, energy, f"{where} {name}", r.slews_ns))
        pin.groups.append(power)
        pins.append(pin)

    # clocks: pulse widths
    for pin in pins[:len(CLOCKS)]:
        clock = pin.args[0]
        pin.attributes.insert(1, Attribute("clock", "true"))
        width = _timing(clock, "min_pulse_width")
        for kind, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
            values = _need(r.pulse_ns, (clock, level), where)
            width.groups.append(_table(kind, PULSE, values, f"{where} {clock} min_pulse_width", axis))
        pin.groups.append(width)

    # SEL and RESET_B against each clock's fall
    for pin in pins[len(CLOCKS):]:
        name = pin.args[0]
        for clock in CLOCKS:
            for check in ("setup", "hold"):
                timing = _timing(clock, f"{check}_falling")
                for edge in CONSTRAINED_EDGES[name]:
                    values = _need(r.constraints, (name, clock, check, edge), where)
                    timing.groups.append(_table(f"{edge}_constraint", CONSTRAINT, values,
                                                f"{where} {name} {check} to {clock}", axis, axis))
                pin.groups.append(timing)

    out = Group("pin", [OUTPUT])
    out.attributes += [Attribute("direction", "output"),
                       Attribute("state_function", quoted(statetable.STATE_FUNCTION)),
                       Attribute("max_capacitance", f"{r.max_capacitance_pf:.6f}"),
                       Attribute("max_transition", f"{r.max_transition_ns:g}"),
                       Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    arcs, powers = [], []
    for clock in CLOCKS:
        tables = _need(r.arcs, clock, where)
        arc = _timing(clock, "combinational", "positive_unate")
        power = Group("internal_power", [])
        power.attributes.append(Attribute("related_pin", quoted(clock)))
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"):
            table = _table(kind, TEMPLATE, _need(tables, kind, f"{where} {clock}"), f"{where} {clock} to {OUTPUT}",
                           r.slews_ns, r.loads_pf)
            (power if kind.endswith("_power") else arc).groups.append(table)
        arcs.append(arc)
        powers.append(power)
    out.groups += arcs + powers
    cell.groups += pins + [out]
    return cell
