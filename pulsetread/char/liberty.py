from __future__ import annotations

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from ..ngspice import Corner
from .clockmux import MuxResult
from .flop import SeqResult
from .settings import SUPPLIES, CharError, Settings
from .tables import CellResult, LevelResult

TEMPLATE = "pt_ck12_7x7"
INPUT_POWER = "pt_ck12_input_7"
CONSTRAINT = "pt_ck12_constraint_3x3"
PULSE = "pt_ck12_pulse_3"


def quoted(text: str) -> EscapedString:
    return EscapedString(text)


def _axis(values) -> list[EscapedString]:
    return [quoted(", ".join(f"{v:.7g}" for v in values))]


def _table(kind: str, template: str, result: CellResult | SeqResult, values) -> Group:
    return _grid(kind, template, values, result.slews_ns, result.loads_pf)


def _grid(kind: str, template: str, values, index_1, index_2=None) -> Group:
    g = Group(kind, [template])
    g.attributes.append(Attribute("index_1", _axis(index_1)))
    if index_2 is not None:
        g.attributes.append(Attribute("index_2", _axis(index_2)))
    g.set_array("values", np.asarray(values, dtype=float))
    return g


def _pg_pins(cell_ports: list[str]) -> list[Group]:
    kinds = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    pins = []
    for name in sorted(p for p in cell_ports if p in SUPPLIES):
        g = Group("pg_pin", [name])
        g.attributes += [Attribute("pg_type", kinds[name]), Attribute("voltage_name", name)]
        if name in ("VPB", "VNB"):
            g.attributes.append(Attribute("physical_connection", "device_layer"))
        elif name == "VPWR" and "VPB" in cell_ports:
            g.attributes.append(Attribute("related_bias_pin", "VPB"))
        elif name == "VGND" and "VNB" in cell_ports:
            g.attributes.append(Attribute("related_bias_pin", "VNB"))
        pins.append(g)
    return pins


def _level_groups(cell: Group, ports: list[str], result: LevelResult) -> Group:
    # no input, so one leakage state and no `when`
    cell.attributes.append(Attribute("cell_leakage_power", f"{result.leakage_nw:.6g}"))
    leak = Group("leakage_power", [])
    leak.attributes.append(Attribute("value", f"{result.leakage_nw:.6g}"))
    cell.groups.append(leak)
    cell.groups += _pg_pins(ports)
    pin = Group("pin", [result.output])
    pin.attributes += [Attribute("direction", "output"), Attribute("function", quoted(result.function)),
                       Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    cell.groups.append(pin)
    return cell


def _when(levels: tuple[int, int, int], result: SeqResult) -> str:
    names = (result.clock, result.clear, result.output)
    return "&".join(n if v else f"!{n}" for n, v in zip(names, levels))


def _input_pin(name: str, caps: tuple[float, float], max_transition: float) -> Group:
    rise, fall = caps
    pin = Group("pin", [name])
    pin.attributes += [Attribute("direction", "input"), Attribute("capacitance", f"{(rise + fall) / 2:.6f}"),
                       Attribute("rise_capacitance", f"{rise:.6f}"), Attribute("fall_capacitance", f"{fall:.6f}"),
                       Attribute("max_transition", f"{max_transition:g}"),
                       Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    return pin


def _timing(related: str, kind: str, sense: str | None = None) -> Group:
    g = Group("timing", [])
    g.attributes.append(Attribute("related_pin", quoted(related)))
    if sense:
        g.attributes.append(Attribute("timing_sense", sense))
    g.attributes.append(Attribute("timing_type", kind))
    return g


def _leakage(cell: Group, states: list[tuple[str, float]]) -> None:
    """cell_leakage_power as the mean of the states, and one leakage_power group a state in the
    order given."""
    cell.attributes.append(Attribute("cell_leakage_power", f"{sum(v for _, v in states) / len(states):.6g}"))
    for when, value in states:
        g = Group("leakage_power", [])
        g.attributes += [Attribute("when", quoted(when)), Attribute("value", f"{value:.6g}")]
        cell.groups.append(g)


def _flop_groups(cell: Group, ports: list[str], r: SeqResult) -> Group:
    _leakage(cell, [(_when(levels, r), value) for levels, value in sorted(r.leakage_nw.items())])
    ff = Group("ff", [quoted("IQ"), quoted("IQN")])
    ff.attributes += [Attribute("clocked_on", quoted(r.clock)), Attribute("next_state", quoted("IQN")),
                      Attribute("clear", quoted(f"!{r.clear}"))]
    cell.groups.append(ff)
    cell.groups += _pg_pins(ports)
    axis = r.constraint_slews_ns

    clock = _input_pin(r.clock, r.caps_pf[r.clock], r.slews_ns[-1])
    clock.attributes.insert(1, Attribute("clock", "true"))
    power = Group("internal_power", [])
    power.groups.append(_grid("fall_power", INPUT_POWER, r.input_energy_pj["clock_fall"], r.slews_ns))
    width = _timing(r.clock, "min_pulse_width")
    width.groups += [_grid("rise_constraint", PULSE, r.pulse_ns["clock_high"], axis),
                     _grid("fall_constraint", PULSE, r.pulse_ns["clock_low"], axis)]
    clock.groups += [power, width]

    clear = _input_pin(r.clear, r.caps_pf[r.clear], r.slews_ns[-1])
    power = Group("internal_power", [])
    power.groups.append(_grid("rise_power", INPUT_POWER, r.input_energy_pj["clear_rise"], r.slews_ns))
    recovery = _timing(r.clock, "recovery_rising")
    recovery.groups.append(_grid("rise_constraint", CONSTRAINT, r.recovery_ns, axis, axis))
    removal = _timing(r.clock, "removal_rising")
    removal.groups.append(_grid("rise_constraint", CONSTRAINT, r.removal_ns, axis, axis))
    width = _timing(r.clear, "min_pulse_width")
    width.groups.append(_grid("fall_constraint", PULSE, r.pulse_ns["clear_low"], axis))
    clear.groups += [power, recovery, removal, width]

    out = Group("pin", [r.output])
    out.attributes += [Attribute("direction", "output"), Attribute("function", quoted("IQ")),
                       Attribute("max_capacitance", f"{r.max_capacitance_pf:.6f}"),
                       Attribute("max_transition", f"{r.max_transition_ns:g}"),
                       Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    edge = _timing(r.clock, "rising_edge", "non_unate")
    for kind, table in (("cell_rise", "clk_q_rise"), ("rise_transition", "clk_q_rise_transition"),
                        ("cell_fall", "clk_q_fall"), ("fall_transition", "clk_q_fall_transition")):
        edge.groups.append(_table(kind, TEMPLATE, r, r.tables[table]))
    cleared = _timing(r.clear, "clear", "positive_unate")
    for kind, table in (("cell_fall", "clear_q_fall"), ("fall_transition", "clear_q_fall_transition")):
        cleared.groups.append(_table(kind, TEMPLATE, r, r.tables[table]))
    clock_power = Group("internal_power", [])
    clock_power.attributes.append(Attribute("related_pin", quoted(r.clock)))
    clock_power.groups += [_table("rise_power", TEMPLATE, r, r.tables["clk_q_rise_power"]),
                           _table("fall_power", TEMPLATE, r, r.tables["clk_q_fall_power"])]
    clear_power = Group("internal_power", [])
    clear_power.attributes.append(Attribute("related_pin", quoted(r.clear)))
    clear_power.groups.append(_table("fall_power", TEMPLATE, r, r.tables["clear_q_fall_power"]))
    out.groups += [edge, cleared, clock_power, clear_power]
    cell.groups += [clock, clear, out]
    return cell


def cell_group(name: str, area_um2: float, ports: list[str],
               result: CellResult | LevelResult | SeqResult | MuxResult | None) -> Group:
    cell = Group("cell", [name])
    cell.attributes.append(Attribute("area", f"{area_um2:.4f}"))
    if result is None:
        cell.groups += _pg_pins(ports)
        return cell
    if isinstance(result, LevelResult):
        return _level_groups(cell, ports, result)
    if isinstance(result, SeqResult):
        return _flop_groups(cell, ports, result)
    if isinstance(result, MuxResult):
        from .liberty_mux import mux_groups  # it builds on this module's groups
        return mux_groups(cell, ports, result)
    arc = result.arc
    _leakage(cell, sorted(result.leakage_nw.items()))
    cell.groups += _pg_pins(ports)
    pin_in = _input_pin(arc.input, (result.cap_rise_pf, result.cap_fall_pf), result.slews_ns[-1])
    pin_out = Group("pin", [arc.output])
    function = arc.input if arc.unate == "positive_unate" else f"!{arc.input}"
    pin_out.attributes += [Attribute("direction", "output"), Attribute("function", quoted(f"({function})")),
                           Attribute("max_capacitance", f"{result.max_capacitance_pf:.6f}"),
                           Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    timing = _timing(arc.input, "combinational", arc.unate)
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        timing.groups.append(_table(kind, TEMPLATE, result, result.tables[kind]))
    power = Group("internal_power", [])
    power.attributes.append(Attribute("related_pin", quoted(arc.input)))
    for kind in ("rise_power", "fall_power"):
        power.groups.append(_table(kind, TEMPLATE, result, result.tables[kind]))
    pin_out.groups += [timing, power]
    cell.groups += [pin_in, pin_out]
    return cell


def library_group(corner: Corner, settings: Settings, cells: list[Group]) -> Group:
    n = len(settings.slews_ns)
    lo, hi = settings.slew_pct
    lib = Group("library", [corner.liberty.removesuffix(".lib")])
    a = lib.attributes
    a += [Attribute("technology", ["cmos"]), Attribute("delay_model", "table_lookup"),
          Attribute("time_unit", quoted("1ns")), Attribute("voltage_unit", quoted("1V")),
          Attribute("current_unit", quoted("1mA")), Attribute("leakage_power_unit", quoted("1nW")),
          Attribute("pulling_resistance_unit", quoted("1kohm")), Attribute("capacitive_load_unit", [1, "pf"]),
          Attribute("nom_process", "1"), Attribute("nom_temperature", f"{corner.temp:g}"),
          Attribute("nom_voltage", f"{corner.vdd:g}"),
          Attribute("default_operating_conditions", quoted(corner.label)),
          Attribute("default_max_transition", f"{settings.max_transition_ns:g}"),
          Attribute("default_cell_leakage_power", "0"), Attribute("default_fanout_load", "1"),
          Attribute("default_inout_pin_cap", "0"), Attribute("default_input_pin_cap", "0"),
          Attribute("default_output_pin_cap", "0"), Attribute("default_leakage_power_density", "0")]
    for edge in ("rise", "fall"):
        a += [Attribute(f"input_threshold_pct_{edge}", f"{settings.delay_pct:g}"),
              Attribute(f"output_threshold_pct_{edge}", f"{settings.delay_pct:g}"),
              Attribute(f"slew_lower_threshold_pct_{edge}", f"{lo:g}"),
              Attribute(f"slew_upper_threshold_pct_{edge}", f"{hi:g}")]
    a.append(Attribute("slew_derate_from_library", "1"))
    for supply in SUPPLIES:
        level = corner.vdd if supply in ("VPWR", "VPB") else 0
        a.append(Attribute("voltage_map", [supply, f"{level:g}"]))
    cond = Group("operating_conditions", [quoted(corner.label)])
    cond.attributes += [Attribute("process", "1"), Attribute("temperature", f"{corner.temp:g}"),
                        Attribute("voltage", f"{corner.vdd:g}")]
    template = Group("lu_table_template", [TEMPLATE])
    power = Group("power_lut_template", [TEMPLATE])
    for g in (template, power):
        g.attributes += [Attribute("variable_1", "input_net_transition" if g is template else "input_transition_time"),
                         Attribute("variable_2", "total_output_net_capacitance"),
                         Attribute("index_1", _axis(range(1, n + 1))), Attribute("index_2", _axis(range(1, n + 1)))]
    input_power = Group("power_lut_template", [INPUT_POWER])
    input_power.attributes += [Attribute("variable_1", "input_transition_time"),
                               Attribute("index_1", _axis(range(1, n + 1)))]
    constraint = Group("lu_table_template", [CONSTRAINT])
    constraint.attributes += [Attribute("variable_1", "related_pin_transition"),
                              Attribute("variable_2", "constrained_pin_transition"),
                              Attribute("index_1", _axis(range(1, 4))), Attribute("index_2", _axis(range(1, 4)))]
    pulse = Group("lu_table_template", [PULSE])
    pulse.attributes += [Attribute("variable_1", "related_pin_transition"), Attribute("index_1", _axis(range(1, 4)))]
    lib.groups += [cond, template, power, input_power, constraint, pulse] + cells
    return lib


def header(corner: Corner, settings_path: str, settings: Settings, mux: bool = False) -> str:
    lines = [
        f"{corner.liberty}: pt_ck12 at {corner.process} {corner.temp:g} C {corner.vdd:g} V.",
        "Generated by pulsetread.char (make lib) from the netlists of `signoff extract` and the kit's",
        f"libs.tech/combined/sky130.lib.spice; settings in {settings_path}. Do not edit.",
        "Delays at 50% of the swing, transitions 20-80%, input a straight ramp. max_capacitance is the",
        "load at which the slower output transition, at the largest input transition, reaches",
        "default_max_transition, or the output pin's own max_transition where it has one.",
        "Internal energy is the supplies' energy less leakage and, for a rising output, less the",
        "load's charge times VPWR. A tie cell's leakage is one operating point, where a supply",
        "current under ngspice's abstol (1 pA) is given as 0.",
        "Recovery, removal and min_pulse_width are the least values, found by bisection to",
        f"{settings.search_step_ns * 1000:g} ps from .ic start states, at which a clock edge still counts with",
        f"clk-to-Q at most {settings.pushout_pct:g}% over its free value (recovery, clock pulses), at which it is",
        f"ignored with Q moving less than {settings.glitch_pct:g}% of the swing (removal), or at which a clear",
        "pulse leaves Q cleared with the clock low and with it high (clear pulse)."]
    if mux:
        lines += [
            "The clock mux is described by one statetable over its two flops, whose nodes M0, EN0, M1",
            "and EN1 are the master and slave outputs, and by GCLK's state_function",
            "(CLK0&EN0) | (CLK1&EN1). Each row gives the state the flops settle to with the inputs held,",
            "and a node whose value does not matter is left '-', so RESET_B low with both clocks low",
            "clears all four nodes from an unknown state. OpenSTA 3.1 reads the statetable and lists its",
            "nodes as pins of unknown direction, but does not take the state_function as GCLK's function,",
            "so it times GCLK only through the arcs from CLK0 and CLK1 and checks SEL and RESET_B against",
            "each clock's fall. Yosys (read_liberty -lib) takes the cell as a black box of its five",
            "signal pins, and read without -lib it stops because GCLK has no function. Neither tool",
            "evaluates the statetable's nodes."]
    return "/* " + "\n   ".join(lines) + " */\n"


def write(path: Path, corner: Corner, library: Group, settings_path: str, settings: Settings) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mux = any(cell.get_groups("statetable") for cell in library.get_groups("cell"))
    path.write_text(header(corner, settings_path, settings, mux) + str(library) + "\n")
    return path


def read(path: Path) -> Group:
    """A Liberty file as liberty-parser groups; a missing or garbled file raises CharError."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise CharError(f"cannot read Liberty {path} ({e.strerror})") from e
    try:
        return parse_liberty(text)
    except Exception as e:  # the parser raises its own and lark's errors
        raise CharError(f"{path}: not readable as Liberty ({type(e).__name__}: {e})") from e
