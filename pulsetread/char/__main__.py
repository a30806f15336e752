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
from . import flop, liberty, settings as settings_mod
from .netlist import subckt_ports
from .settings import CharError
from .tables import characterise


def area_um2(cell: str, rules) -> float:
    sites = load_source(cell).SITES
    return sites * rules.nm["site"]["width_nm"] * rules.nm["site"]["height_nm"] / 1e6


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pulsetread.char")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    ap.add_argument("--corner", action="append", help="a corner name of the limits file (default: all)")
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
        # flops first: their parts are the longest jobs
        jobs = sorted(((c, k) for k in corners for c in cells if not settings.cells[c].physical),
                      key=lambda job: settings.cells[job[0]].ff is None)
        with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
            # a flop's four parts are four sessions, each a job of its own
            futures = {}
            for c, k in jobs:
                work = args.out / "runs" / k.name
                if settings.cells[c].ff:
                    futures[c, k.name] = {part: pool.submit(flop.run_part, c, k, settings, work, part)
                                          for part in flop.PARTS}
                else:
                    futures[c, k.name] = pool.submit(characterise, c, k, settings, work)
            results = {}
            for (c, name), f in futures.items():
                if isinstance(f, dict):
                    corner = next(k for k in corners if k.name == name)
                    results[c, name] = flop.assemble(c, corner, settings, {p: g.result() for p, g in f.items()})
                else:
                    results[c, name] = f.result()
    except (SimError, BuildError, RuleError) as e:
        print(f"char: {e}", file=sys.stderr)
        return 2
    log = []
    rel = settings_mod.SETTINGS.relative_to(ROOT)
    for corner in corners:
        groups = [liberty.cell_group(c, areas[c], ports[c], results.get((c, corner.name))) for c in cells]
        path = liberty.write(args.out / corner.liberty, corner, liberty.library_group(corner, settings, groups), str(rel),
                             settings)
        done = [results[c, corner.name] for c in cells if (c, corner.name) in results]
        loads = {r.cell: getattr(r, "model_loads", 1) for r in done}
        for r in done:
            log.append(f"corner={corner.name} cell={r.cell} model_loads={loads[r.cell]} transients={r.transients} "
                       f"seconds={r.seconds:.1f}")
        log.append(f"corner={corner.name} total model_loads={sum(loads.values())} "
                   f"transients={sum(r.transients for r in done)}")
        print(f"char: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
              f"({sum(loads.values())} model loads, {sum(r.transients for r in done)} transients)")
    (args.out / "characterise.log").write_text("\n".join(log) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
