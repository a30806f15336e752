from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

from .. import rules as rules_mod
from ..rules import RuleError
from . import gds
from .cell import Cell

ROOT = rules_mod.ROOT


class BuildError(RuntimeError):
    pass


def cell_names(root: Path = ROOT) -> list[str]:
    """The drawn cells: folders of cells/ that hold a layout source."""
    return sorted(p.name for p in (root / "cells").iterdir() if p.is_dir() and (p / f"{p.name}.py").is_file())


def undrawn(root: Path = ROOT) -> list[str]:
    """Folders of cells/ with a schematic but no layout source yet; signoff/pending names each."""
    return sorted(p.name for p in (root / "cells").iterdir() if p.is_dir() and not (p / f"{p.name}.py").is_file())


def load_source(name: str, root: Path = ROOT):
    src = root / "cells" / name / f"{name}.py"
    if not src.is_file():
        raise BuildError(f"{name}: no layout source {src.relative_to(root)}")
    spec = importlib.util.spec_from_file_location(f"pt_ck12_cell_{name}", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for attr in ("SITES", "draw"):
        if not hasattr(mod, attr):
            raise BuildError(f"{name}: {src.relative_to(root)} defines no {attr}")
    return mod


def build_cell(name: str, rules=None, root: Path = ROOT) -> Cell:
    rules = rules or rules_mod.load(root / "rules" / "template.toml")
    mod = load_source(name, root)
    c = Cell(name=name, sites=mod.SITES, rules=rules, kind=getattr(mod, "KIND", "logic"))
    mod.draw(c)
    return c.finish()


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        rules = rules_mod.load()
        names = argv or cell_names()
        if not argv:
            for name in undrawn():
                print(f"{name}: not drawn yet (signoff/pending), no GDS")
        for name in names:
            c = build_cell(name, rules)
            out = gds.write(name, c.design, rules, ROOT / "build" / "gds" / f"{name}.gds")
            print(f"{name}: {c.width / 1000:.2f} x {rules.nm['site']['height_nm'] / 1000:.2f} um -> {out.relative_to(ROOT)}")
    except (BuildError, RuleError) as e:
        print(f"layout: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
