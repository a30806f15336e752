from __future__ import annotations

from pathlib import Path

import numpy as np

from pulsetread.char import liberty, settings
from pulsetread.char.clockmux import MuxResult
from pulsetread.ngspice import Corner

CELL = "pt_ck12__clkmux2_1"
PORTS = ["CLK0", "CLK1", "GCLK", "RESET_B", "SEL", "VGND", "VNB", "VPB", "VPWR"]
SETTINGS = settings.load()
TT = Corner("tt", "tt", 1.8, 27)
SS = Corner("ss", "ss", 1.6, 125)


def result(corner: Corner, scale: float = 1.0) -> MuxResult:
    """Made-up figures of the characteriser's shapes, each table rising along both axes, all
    of them `scale` times the typical ones."""
    slews = SETTINGS.slews_ns
    loads = settings.geometric(0.0005, 0.1, len(slews))
    s, c = np.meshgrid(slews, loads, indexing="ij")
    delay = 0.12 + 0.25 * s + 3.0 * c
    slew = 0.03 + 0.1 * s + 6.0 * c
    arcs = {clock: {"cell_rise": (delay + shift) * scale, "cell_fall": (delay + shift + 0.004) * scale,
                    "rise_transition": slew * scale, "fall_transition": (slew + 0.002) * scale,
                    "rise_power": (0.002 + 0.001 * s) * scale, "fall_power": (0.0021 + 0.001 * s) * scale}
            for clock, shift in (("CLK0", 0.0), ("CLK1", 0.003))}
    axis = SETTINGS.constraint_slews_ns
    k, p = np.meshgrid(axis, axis, indexing="ij")
    constraints = {}
    for pin in ("SEL", "RESET_B"):
        for clock in ("CLK0", "CLK1"):
            for edge in ("rise", "fall"):
                constraints[pin, clock, "setup", edge] = (0.2 + 0.3 * p - 0.1 * k) * scale
                constraints[pin, clock, "hold", edge] = (0.05 + 0.1 * k - 0.05 * p) * scale
    pulse = {(clock, level): [width * scale for width in (0.3, 0.35, 0.9)]
             for clock in ("CLK0", "CLK1") for level in ("high", "low")}
    caps = {pin: (0.0021 * scale, 0.0022 * scale) for pin in ("CLK0", "CLK1", "SEL", "RESET_B")}
    energy = {(pin, edge): [0.001 * scale + 0.0002 * i for i in range(len(slews))]
              for pin in ("CLK0", "CLK1", "SEL", "RESET_B") for edge in ("rise", "fall")}
    leakage = {"!CLK0&!CLK1&!SEL&RESET_B": 0.9 * scale, "CLK0&!CLK1&!SEL&RESET_B": 1.1 * scale,
               "!CLK0&!CLK1&SEL&!RESET_B": 0.8 * scale}
    return MuxResult(cell=CELL, corner=corner, slews_ns=slews, loads_pf=loads, arcs=arcs,
                     constraint_slews_ns=axis, constraints=constraints, pulse_ns=pulse, caps_pf=caps,
                     input_energy_pj=energy, leakage_nw=leakage, max_capacitance_pf=0.09 * scale,
                     max_transition_ns=1.5, transients=0, time_points=0, seconds=0.0, model_loads=0)


def write(folder: Path, corner: Corner, scale: float = 1.0) -> Path:
    group = liberty.cell_group(CELL, 40.0, PORTS, result(corner, scale))
    library = liberty.library_group(corner, SETTINGS, [group])
    return liberty.write(Path(folder) / corner.liberty, corner, library, "rules/char.toml", SETTINGS)
