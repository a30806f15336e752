from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ngspice
from ..layout.build import BuildError, load_source
from ..ngspice import SimError
from ..rules import ROOT, RuleError
from ..rules import load as load_rules
from . import budget, clockmux, flop, liberty, settings as settings_mod
from .netlist import EXTRACTED, subckt_ports
from .settings import CharError
from .tables import characterise


def area_um2(cell: str, rules) -> float:
    sites = load_source(cell).SITES
    return sites * rules.nm["site"]["width_nm"] * rules.nm["site"]["height_nm"] / 1e6


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pulsetread.char")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    ap.add_argument("--corner", action="append", help="a corner name of the limits file (default: all)")
    ap.add_argument("--netlists", type=Path, default=EXTRACTED, help="folder of the NAME.spice netlists")
    ap.add_argument("cells", nargs="*", help="default: the [library] cells of signoff/pt_ck12.toml")
    args = ap.parse_args(argv)
    try:
        settings = settings_mod.load()
        corners = ngspice.corners()
        if args.corner:
            unknown = set(args.corner) - {c.name for c in corners}
            if unknown:
                raise CharError(f"no corner {sorted(unknown)} in {ngspice.LIMITS}")
            corners = [c for c in corners if c.name in args.corner]
        cells = args.cells or settings_mod.library_cells()
        missing = [c for c in cells if c not in settings.cells]
        if missing:
            raise CharError(f"{missing}: no [cell.NAME] in {settings_mod.SETTINGS}")
        rules = load_rules()
        ports = {c: subckt_ports(ROOT / "cells" / c / f"{c}.cdl", c) for c in cells}
        areas = {c: area_um2(c, rules) for c in cells}
        # the mux and the flops first: their parts are the longest jobs
        jobs = sorted(((c, k) for k in corners for c in cells if not settings.cells[c].physical),
                      key=lambda job: (settings.cells[job[0]].mux is None, settings.cells[job[0]].ff is None))
        with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
            # a flop's or the mux's parts are sessions, each a job of its own
            futures = {}
            for c, k in jobs:
                work = args.out / "runs" / k.name
                setup = settings.cells[c]
                module = flop if setup.ff else clockmux if setup.mux else None
                if module:
                    futures[c, k.name] = module, {part: pool.submit(module.run_part, c, k, settings, work, part,
                                                                    args.netlists)
                                                  for part in module.PARTS}
                else:
                    futures[c, k.name] = None, pool.submit(characterise, c, k, settings, work, args.netlists)
            results = {}
            for (c, name), (module, f) in futures.items():
                if module:
                    corner = next(k for k in corners if k.name == name)
                    results[c, name] = module.assemble(c, corner, settings, {p: g.result() for p, g in f.items()})
                else:
                    results[c, name] = f.result()
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "characterise.log").write_text("\n".join(log_lines(corners, cells, results)) + "\n")
        rel = settings_mod.SETTINGS.relative_to(ROOT)
        for corner in corners:
            groups = [liberty.cell_group(c, areas[c], ports[c], results.get((c, corner.name))) for c in cells]
            path = liberty.write(args.out / corner.liberty, corner, liberty.library_group(corner, settings, groups),
                                 str(rel), settings)
            done = [results[c, corner.name] for c in cells if (c, corner.name) in results]
            print(f"char: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
                  f"({sum(getattr(r, 'model_loads', 1) for r in done)} model loads, "
                  f"{sum(r.transients for r in done)} transients, {sum(r.time_points for r in done)} time points)")
    except (SimError, BuildError, RuleError) as e:
        print(f"char: {e}", file=sys.stderr)
        return 2
    return 0


def log_lines(corners, cells, results) -> list[str]:
    """Each cell's model loads, transients, time points and seconds a corner, then the corner's
    totals (pulsetread/char/budget.py reads them)."""
    log = []
    for corner in corners:
        done = [results[c, corner.name] for c in cells if (c, corner.name) in results]
        loads = {r.cell: getattr(r, "model_loads", 1) for r in done}
        for r in done:
            log.append(budget.cell_line(corner.name, r.cell, loads[r.cell], r.transients, r.time_points, r.seconds))
        log.append(budget.total_line(corner.name, sum(loads.values()), sum(r.transients for r in done),
                                     sum(r.time_points for r in done)))
    return log


if __name__ == "__main__":
    sys.exit(main())
