from __future__ import annotations

from dataclasses import dataclass

from ..ngspice import Corner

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
