#!/usr/bin/env python3
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # run as a script from benches/

from pulsetread import models  # noqa: E402
from pulsetread.char.netlist import subckt_ports  # noqa: E402
from pulsetread.char.settings import CharError  # noqa: E402

NETLISTS = ROOT / "build" / "extracted"
OWN_LEF = ROOT / "lef" / "pt_ck12.lef"
JSON_DIR = ROOT / "build" / "compare"
COMMAND = ".venv/bin/python benches/compare.py"

SLEW_NS = 0.1224745  # input 20-80%
RAMP_NS = SLEW_NS / 0.6  # input 0-100%
HALF_PERIOD_NS = 4.0
RISE_NS = 0.5  # input edges start here
FALL_NS = RISE_NS + HALF_PERIOD_NS
END_NS = FALL_NS + HALF_PERIOD_NS
MAX_STEP_PS = 5
SETTLED_SHARE = 0.01  # of vdd, at the end of each half period

# measurement -> the figure it makes
MEASURED = {"dr": "delay_rise_ps", "df": "delay_fall_ps", "tr": "transition_rise_ps",
            "tf": "transition_fall_ps", "e": "energy_cycle_fJ", "qr": "cin_rise_fF",
            "qf": "cin_fall_fF", "vr": "output settled before the falling input",
            "vf": "output settled at the end"}


class Pair(NamedTuple):
    own: str
    kit: str
    load_ff: float


PAIRS = (
    Pair("pt_ck12__clkinv_1", "sky130_fd_sc_hd__clkinv_1", 10.0),
    Pair("pt_ck12__clkbuf_2", "sky130_fd_sc_hd__clkbuf_2", 10.0),
    Pair("pt_ck12__clkbuf_4", "sky130_fd_sc_hd__clkbuf_4", 20.0),
)
CELLS = tuple(name for pair in PAIRS for name in (pair.own, pair.kit))
OWN_CELLS = {pair.own for pair in PAIRS}
LOAD_FF = {name: pair.load_ff for pair in PAIRS for name in (pair.own, pair.kit)}
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR")

CORNERS = {
    "tt": next(c for c in models.CORNERS if c.name == "tt_027C_1v80"),
    "ss": next(c for c in models.CORNERS if c.name == "ss_125C_1v60"),
}

# simulated figures of the report: key, heading, format
COLUMNS = (("delay_rise_ps", "delay rise (ps)", ".1f"), ("delay_fall_ps", "delay fall (ps)", ".1f"),
           ("transition_rise_ps", "transition rise (ps)", ".1f"),
           ("transition_fall_ps", "transition fall (ps)", ".1f"),
           ("energy_cycle_fJ", "energy a cycle (fJ)", ".2f"),
           ("cin_rise_fF", "input C rise (fF)", ".3f"), ("cin_fall_fF", "input C fall (fF)", ".3f"))
RATIOS = (("delay_rise_ratio", "delay_rise_ps"), ("delay_fall_ratio", "delay_fall_ps"),
          ("energy_ratio", "energy_cycle_fJ"), ("area_ratio", "area_um2"))


class CompareError(RuntimeError):
    pass


class MeasureError(ValueError):
    pass


class Cell(NamedTuple):
    name: str
    netlist: Path
    inverting: bool


def kit_lef() -> Path:
    return models.kit_lib().parents[2] / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def lef_areas(path: Path) -> dict[str, float]:
    """MACRO name -> SIZE width x height in um^2."""
    areas, macro = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[macro] = float(words[1]) * float(words[3])
        elif macro and words[:2] == ["END", macro]:
            macro = None
    return areas


def read_cell(name: str, netlists: Path) -> Cell:
    """The extracted netlist of name, its ports checked; CompareError if unusable."""
    path = netlists / f"{name}.spice"
    if not path.is_file():
        raise CompareError(f"{name}: every figure: no netlist {path} "
                           f"(make gds, then signoff extract signoff/pt_ck12.toml {name})")
    try:
        ports = tuple(subckt_ports(path, name))
    except CharError as e:
        raise CompareError(f"{name}: every figure: {e}") from None
    if ports[:5] != PORTS or len(ports) != 6 or ports[5] not in ("X", "Y"):
        raise CompareError(f"{name}: every figure: ports {' '.join(ports)} in {path}, "
                           f"not {' '.join(PORTS)} X (or Y)")
    return Cell(name, path, ports[5] == "Y")


def measures(i: int, cell: Cell, vdd: float) -> list[tuple[str, str, str]]:
    """(measurement name, key of MEASURED, ngspice meas command) of cell number i."""
    a, y = f"v(a{i})", f"v(y{i})"
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    out_rise_from = "fall" if cell.inverting else "rise"
    out_fall_from = "rise" if cell.inverting else "fall"
    commands = {
        "dr": f"trig {a} val={half:g} {out_rise_from}=1 targ {y} val={half:g} rise=1",
        "df": f"trig {a} val={half:g} {out_fall_from}=1 targ {y} val={half:g} fall=1",
        "tr": f"trig {y} val={low:g} rise=1 targ {y} val={high:g} rise=1",
        "tf": f"trig {y} val={high:g} fall=1 targ {y} val={low:g} fall=1",
        "e": f"integ p{i} from={RISE_NS:g}n to={END_NS:g}n",
        "qr": f"integ i(va{i}) from={RISE_NS:g}n to={FALL_NS:g}n",
        "qf": f"integ i(va{i}) from={FALL_NS:g}n to={END_NS:g}n",
        "vr": f"find {y} at={FALL_NS:g}n",
        "vf": f"find {y} at={END_NS:g}n",
    }
    return [(f"{key}{i}", key, f"meas tran {key}{i} {text}") for key, text in commands.items()]


def deck(cells: list[Cell], corner: models.Corner) -> str:
    vdd = corner.vdd_v
    ramp = (f"pwl(0 0 {RISE_NS:g}n 0 {RISE_NS + RAMP_NS:.7g}n {vdd:g} "
            f"{FALL_NS:g}n {vdd:g} {FALL_NS + RAMP_NS:.7g}n 0)")
    lines = [f"* pt_ck12 compare, {corner.name}",
             f".lib {models.kit_lib()} {corner.process}",
             f".temp {corner.temp_c}",
             ".option seed=1"]
    lines += [f".include {cell.netlist}" for cell in cells]
    for i, cell in enumerate(cells):
        lines += [f"* {cell.name}",
                  f"vpwr{i} vpwr{i} 0 {vdd:g}",
                  f"vpb{i} vpb{i} 0 {vdd:g}",
                  f"va{i} a{i} 0 {ramp}",
                  f"x{i} a{i} 0 0 vpb{i} vpwr{i} y{i} {cell.name}",
                  f"cl{i} y{i} 0 {LOAD_FF[cell.name]:g}f"]
    lines += [".control", "set num_threads=1", f"tran 1p {END_NS:g}n 0 {MAX_STEP_PS}p"]
    for i, cell in enumerate(cells):
        # power drawn from VPWR and VPB (ngspice's i(v) flows into a source's + node)
        lines.append(f"let p{i} = -(i(vpwr{i}) + i(vpb{i})) * v(vpwr{i})")
        lines += [command for _, _, command in measures(i, cell, vdd)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_measurements(text: str, expected: dict[str, str]) -> dict[str, float]:
    """Values of the expected `name = number` lines; MeasureError names each label not resolved."""
    printed = {m[1].lower(): m[2] for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", text, re.M)}
    values, bad = {}, []
    for name, label in expected.items():
        raw = printed.get(name.lower())
        if raw is None:
            bad.append(f"{label}: ngspice printed no {name}")
            continue
        try:
            value = float(raw)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            bad.append(f"{label}: ngspice printed {name} = {raw}, not a number")
            continue
        values[name] = value
    if bad:
        raise MeasureError("\n".join(bad))
    return values


def _fatal_instance(output: str) -> tuple[int, str] | None:
    """The cell number and reason of a BSIM parameter check that stopped ngspice, if any."""
    where = re.search(r"model (\S+) of device instance m\.x(\d+)\.", output)
    if where is None:
        return None
    checks = [s.strip() for s in output.splitlines() if s.startswith("Fatal:")]
    return int(where[2]), f"model {where[1]}: {'; '.join(checks)}"


class _ModelCheck(Exception):
    def __init__(self, cell: Cell, reason: str):
        super().__init__(reason)
        self.cell, self.reason = cell, reason


def _run(cells: list[Cell], corner: models.Corner) -> str:
    """One ngspice process for cells: its output, or _ModelCheck naming the cell that stopped it."""
    rc, output = models._ngspice(deck(cells, corner))
    names = ", ".join(cell.name for cell in cells)
    if rc is None:
        raise CompareError(f"{names}: every figure: ngspice timeout after {models.TIMEOUT_S} s")
    fatal = _fatal_instance(output)
    if fatal is not None:
        raise _ModelCheck(cells[fatal[0]], fatal[1])
    errors = [s.strip() for s in output.splitlines()
              if re.search(r"error|fatal|abort", s, re.I) and not s.startswith("Error: measure")]
    if rc or errors:
        raise CompareError(f"{names}: every figure: ngspice exit {rc}: " + "; ".join(errors[:6]))
    return output


def figures(i: int, cell: Cell, values: dict[str, float], vdd: float) -> dict[str, float]:
    v = {key: values[name] for name, key, _ in measures(i, cell, vdd)}
    result = {
        "delay_rise_ps": v["dr"] * 1e12,
        "delay_fall_ps": v["df"] * 1e12,
        "transition_rise_ps": v["tr"] * 1e12,
        "transition_fall_ps": v["tf"] * 1e12,
        "energy_cycle_fJ": v["e"] * 1e15,
        "cin_rise_fF": -v["qr"] / vdd * 1e15,
        "cin_fall_fF": v["qf"] / vdd * 1e15,
    }
    bad = [f"{cell.name}: {key}: {value:.4g} is not positive" for key, value in result.items()
           if value <= 0]
    bad += [f"{cell.name}: {key}: {value:.4g} ps is longer than the half period "
            f"({HALF_PERIOD_NS:g} ns)" for key, value in result.items()
            if key.endswith("_ps") and value >= HALF_PERIOD_NS * 1e3]
    # output at the end of each half period
    settled = {"vr": 0.0 if cell.inverting else vdd, "vf": vdd if cell.inverting else 0.0}
    bad += [f"{cell.name}: every figure: output {v[key]:.3f} V at the end of a half period, "
            f"not settled to {want:g} V" for key, want in settled.items()
            if abs(v[key] - want) > SETTLED_SHARE * vdd]
    if bad:
        raise CompareError("\n".join(bad))
    return {key: round(value, 4) for key, value in result.items()}


def run_corner(corner_key: str, names=CELLS, netlists: Path = NETLISTS) -> dict[str, dict]:
    """cell -> figure -> value at one corner; CompareError names the corner, cell and figure."""
    corner = CORNERS[corner_key]
    vdd = corner.vdd_v
    try:
        areas = lef_areas(OWN_LEF) | lef_areas(kit_lef())
    except OSError as e:
        raise CompareError(f"{corner_key}: every cell: area_um2: {e}") from None
    cells, bad = [], []
    for name in names:
        if name not in LOAD_FF:
            bad.append(f"{name}: not a cell of the bench ({', '.join(CELLS)})")
            continue
        if name not in areas:
            bad.append(f"{name}: area_um2: no MACRO {name} with a SIZE in "
                       f"{OWN_LEF if name in OWN_CELLS else kit_lef()}")
        try:
            cells.append(read_cell(name, netlists))
        except CompareError as e:
            bad.append(str(e))
    if bad:
        raise CompareError("\n".join(f"{corner_key}: {line}" for line in bad))

    result = {name: {"load_fF": LOAD_FF[name], "area_um2": round(areas[name], 4)} for name in names}
    # A BSIM check stops the whole run: a kit cell that trips it is reported and left out
    # of a second run. Any other failure, or one of our cells tripping it, fails the corner.
    running, output = list(cells), ""
    while running:
        try:
            output = _run(running, corner)
            break
        except _ModelCheck as e:
            if e.cell.name in OWN_CELLS:
                raise CompareError(f"{corner_key}: {e.cell.name}: every figure: "
                                   f"ngspice stops at {e.reason}") from None
            result[e.cell.name]["not_simulated"] = (f"does not simulate at {corner.name}, "
                                                    f"ngspice stops at {e.reason}")
            running.remove(e.cell)
        except CompareError as e:
            raise CompareError(f"{corner_key}: {e}") from None

    expected = {name: f"{cell.name}: {MEASURED[key]}"
                for i, cell in enumerate(running) for name, key, _ in measures(i, cell, vdd)}
    try:
        values = parse_measurements(output, expected)
        for i, cell in enumerate(running):
            result[cell.name] |= figures(i, cell, values, vdd)
    except (MeasureError, CompareError) as e:
        raise CompareError("\n".join(f"{corner_key}: {line}" for line in str(e).splitlines())) from None

    for pair in PAIRS:
        own, kit = result.get(pair.own), result.get(pair.kit)
        if own is None or kit is None:
            continue
        for ratio, figure in RATIOS:
            if figure in own and figure in kit:
                own[ratio] = round(own[figure] / kit[figure], 4)
    return result


def format_table(corner_key: str, result: dict[str, dict]) -> list[str]:
    """Markdown tables of one corner: figures, then ratios ours/kit."""
    corner = CORNERS[corner_key]
    headings = ["cell", "load (fF)", *(heading for _, heading, _ in COLUMNS), "area (um^2)"]
    lines = [f"## Corner {corner_key} ({corner.temp_c:g} C, {corner.vdd_v:.2f} V)", "",
             "| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for name, figs in result.items():
        if "not_simulated" in figs:
            middle = [figs["not_simulated"]] + ["not simulated"] * (len(COLUMNS) - 1)
        else:
            middle = [format(figs[key], spec) for key, _, spec in COLUMNS]
        lines.append("| " + " | ".join([name, f"{figs['load_fF']:g}", *middle,
                                         f"{figs['area_um2']:.3f}"]) + " |")
    lines += ["", "| cell | kit cell | delay rise | delay fall | energy a cycle | area |",
              "|---|---|---|---|---|---|"]
    for pair in PAIRS:
        if pair.own not in result or pair.kit not in result:
            continue
        own, kit = result[pair.own], result[pair.kit]
        cells = [f"{own[r]:.2f}" if r in own else f"no ratio, {pair.kit} {kit['not_simulated']}"
                 for r, _ in RATIOS]
        lines.append("| " + " | ".join([pair.own, pair.kit, *cells]) + " |")
    return lines + [""]


def commit() -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain")
    except (OSError, subprocess.CalledProcessError) as e:
        raise CompareError(f"git rev-parse failed: {e}") from None
    return f"{head}, with uncommitted changes in the work tree" if dirty else head


def report(results: dict[str, dict], command: str, revision: str, seconds: float) -> str:
    dropped = [f"{name} at {key}" for key, result in results.items()
               for name, figs in result.items() if "not_simulated" in figs]
    simulated = ("Every cell simulated at both corners, the kit's cells with their "
                 "sky130_fd_pr__pfet_01v8_hvt devices included." if not dropped else
                 f"Not simulated, as the tables state: {', '.join(dropped)}.")
    run = {name for result in results.values() for name in result}
    left_out = [name for name in CELLS if name not in run]
    if left_out:
        simulated += f" Left out of this run (--cells): {', '.join(left_out)}."
    text = [
        "# Clock cells beside sky130_fd_sc_hd", "",
        "The pt_ck12 clock inverter and buffers are simulated beside the nearest cells of "
        "sky130_fd_sc_hd, each from the netlist that `signoff extract signoff/pt_ck12.toml CELL` "
        "writes to `build/extracted/CELL.spice`. "
        f"Each cell is driven by a straight ramp of {SLEW_NS * 1e3:.2f} ps (20 to 80%, "
        f"{RAMP_NS * 1e3:.2f} ps from 0 to 100%) that rises at {RISE_NS:g} ns and falls "
        f"{HALF_PERIOD_NS:g} ns later, and drives a capacitor of 10 fF (drive 1 and 2) or 20 fF "
        "(drive 4). "
        "All cells and figures of a corner come from one ngspice process (one thread, seed 1), "
        "and the two corners run in parallel. "
        f"The figures were made by `{command}` at commit {revision} in {seconds:.0f} s. "
        "`make compare` extracts the six cells and then writes this report. "
        f"{simulated} "
        "The bench is a comparison, not a pass mark.", "",
        "| figure | measured as |",
        "|---|---|",
        "| delay rise, delay fall | input 50% to output 50%, for the output's rising and falling edge |",
        "| transition rise, transition fall | output 20% to 80% of the supply |",
        "| energy a cycle | VPWR times the current of VPWR and VPB, integrated from the rising input "
        f"edge to {HALF_PERIOD_NS:g} ns after the falling one. It includes the load's C V^2 and the "
        f"leakage over those {2 * HALF_PERIOD_NS:g} ns |",
        "| input C rise, input C fall | charge of the input source over each half period, divided by the supply |",
        "| area | SIZE in `lef/pt_ck12.lef`, and in the kit's `sky130_fd_sc_hd.lef` for its cells |",
        "| ratio | our cell's figure divided by the kit cell's |", ""]
    for key in results:
        text += format_table(key, results[key])
    return "\n".join(text)


def _print(corner_key: str, result: dict[str, dict]) -> None:
    for name, figs in result.items():
        for figure, value in figs.items():
            print(f"{corner_key}.{name}.{figure} = {value}")


def _write_json(path: Path, result: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=2) + "\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="benches/compare.py")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--json", type=Path, help="cell -> figure -> value of --corner")
    parser.add_argument("--report", type=Path, help="run both corners and write this Markdown report")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), metavar="CELL")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    args = parser.parse_args(argv)
    if (args.report is None) == (args.corner is None) or (args.json and not args.corner):
        parser.error("give --corner (with --json if wanted) or --report")
    try:
        revision = commit() if args.report else ""
    except CompareError as e:
        print(e, file=sys.stderr)
        return 1

    started = time.monotonic()
    keys = list(CORNERS) if args.report else [args.corner]
    with ThreadPoolExecutor(len(keys)) as pool:
        futures = {key: pool.submit(run_corner, key, args.cells, args.netlists) for key in keys}
    results, failures = {}, []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except CompareError as e:
            failures.append(str(e))
    if failures:
        print("\n".join(failures), file=sys.stderr)
        print("compare: FAIL", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    for key, result in results.items():
        _print(key, result)
    if args.json:
        _write_json(args.json, results[args.corner])
    if args.report:
        for key, result in results.items():
            _write_json(JSON_DIR / f"{key}.json", result)
        command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(results, command, revision, seconds))
        print(f"wrote {args.report}")
    print(f"compare: {len(keys)} corner(s), {len(args.cells)} cells, {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
