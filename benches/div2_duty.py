#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # run as a script from benches/

from benches.common import (BenchError, Given, corner_liberty, crossings, loaded_instances,  # noqa: E402
                            max_capacitance_ff, read_waves)
from pulsetread import ngspice  # noqa: E402
from pulsetread.ngspice import SimError  # noqa: E402

CELL = "pt_ck12__clkdiv2_1"
OUTPUT = "Q"
CLK_PERIOD_NS = 5.0
SLEW_NS = 0.05                  # input 20-80%
RAMP_NS = SLEW_NS / 0.6         # input 0-100%
LEAD_NS = 0.5                   # first clock ramp starts here
RESET_RISES = 2                 # clock rises while RESET_B is low
SKIP_PERIODS = 1
PERIODS = 8
PERIOD_TOLERANCE = 0.01         # of the output period
MAX_STEP_PS = 10                # 2 ps moved the duty by under 0.003 points
LIGHT_LOAD_FF = 2.0
WAVES = "div2_duty.waves"

# instance -> (output node, load name)
LOADS = {"x0": ("q0", "2ff"), "x1": ("q1", "max")}

class DutyError(BenchError):
    """No duty figure: the message says which load and why."""


def release_ns() -> float:
    """50% point of RESET_B's rise, in the middle of a clock low phase."""
    return LEAD_NS + RAMP_NS / 2 + (RESET_RISES - 1 + 0.75) * CLK_PERIOD_NS


def end_ns() -> float:
    # the last counted output rise comes a clk-to-Q after this clock rise
    last_rise = LEAD_NS + RAMP_NS / 2 + (RESET_RISES + 2 * (SKIP_PERIODS + PERIODS)) * CLK_PERIOD_NS
    return last_rise + CLK_PERIOD_NS / 2


def duty_pct(times, volts, vdd: float, after_ns: float, load: str,
             clk_period_ns: float = CLK_PERIOD_NS, skip: int = SKIP_PERIODS, periods: int = PERIODS) -> float:
    """Q's high time over its period (50% crossings), over `periods` whole periods from the
    rise that ends the first `skip` periods after after_ns."""
    rises, falls = crossings(times, volts, vdd / 2)
    rises = [t for t in rises if t > after_ns]
    falls = [t for t in falls if t > after_ns]
    need = skip + periods + 1
    if len(rises) < need:
        raise DutyError(f"load {load}: Q crossed 50% {len(rises) + len(falls)} times after RESET_B rose "
                        f"({len(rises)} rises, {len(falls)} falls), and {periods} whole periods after "
                        f"{skip} skipped need {need} rises: Q does not toggle")
    want = 2 * clk_period_ns
    high = 0.0
    for start, stop in zip(rises[skip:need - 1], rises[skip + 1:need]):
        if abs(stop - start - want) > PERIOD_TOLERANCE * want:
            raise DutyError(f"load {load}: a Q period of {stop - start:.4g} ns from {start:.4g} ns, "
                            f"not {want:g} ns: Q does not divide CLK by 2")
        fall = [t for t in falls if start < t < stop]
        high += fall[0] - start
    return 100.0 * high / (rises[need - 1] - rises[skip])


def worse(duties: dict[str, float]) -> tuple[str, float]:
    """The load whose duty lies farther from 50%; on a tie, the lower duty."""
    if not duties:
        raise DutyError("no load gave a duty")
    bad = [name for name, value in duties.items() if not math.isfinite(value)]
    if bad:
        raise DutyError(f"load {bad[0]}: duty {duties[bad[0]]!r} is not a number")
    return max(duties.items(), key=lambda item: (abs(item[1] - 50.0), -item[1]))


def deck(header: Path, netlist: Path, vdd: float, max_load_ff: float) -> str:
    pw = CLK_PERIOD_NS / 2 - RAMP_NS
    release_start = release_ns() - RAMP_NS / 2
    lines = [f"* div2_duty: {CELL} at a {1000 / CLK_PERIOD_NS:g} MHz clock",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             f"vpwr vpwr 0 {vdd:g}",
             f"vclk clk 0 pulse(0 {vdd:g} {LEAD_NS:g}n {RAMP_NS:.6g}n {RAMP_NS:.6g}n {pw:.6g}n {CLK_PERIOD_NS:g}n)",
             f"vrb rb 0 pwl(0 0 {release_start:.6g}n 0 {release_start + RAMP_NS:.6g}n {vdd:g})"]
    lines += loaded_instances(netlist, CELL, OUTPUT, {"CLK": "clk", "RESET_B": "rb"}, LOADS,
                              (LIGHT_LOAD_FF, max_load_ff))
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              ngspice.tran(0.001, end_ns(), MAX_STEP_PS / 1000),
              f"wrdata {WAVES} {' '.join(f'v({node})' for node, _ in LOADS.values())}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def simulate(header: Path, netlist: Path, vdd: float, max_load_ff: float, workdir: Path) -> dict[str, float]:
    """One ngspice process, both loads: each load's duty in %."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / WAVES).unlink(missing_ok=True)
    ngspice.run(deck(header, netlist, vdd, max_load_ff), workdir, "div2_duty")
    times, waves = read_waves(workdir / WAVES, [node for node, _ in LOADS.values()])
    return {load: duty_pct(times, waves[node], vdd, release_ns(), load) for node, load in LOADS.values()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="benches/div2_duty.py")
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "build" / "lib")
    args = ap.parse_args(argv)
    try:
        given = Given()
        max_load_ff = max_capacitance_ff(corner_liberty(given.corner, args.lib_dir), CELL, OUTPUT)
        duties = simulate(given.header, given.netlist, given.vdd, max_load_ff, given.folder)
        load, value = worse(duties)
    except SimError as e:
        print(f"div2_duty: {e}", file=sys.stderr)
        return 1
    print(f"load_max_ff = {max_load_ff:.6g}")
    for name, duty in duties.items():
        print(f"duty_{name}_pct = {duty:.4f}")
    print(f"duty_pct = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
