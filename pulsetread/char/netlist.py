from __future__ import annotations

import re
from pathlib import Path

from ..rules import ROOT
from .settings import CharError

EXTRACTED = ROOT / "build" / "extracted"


def subckt_ports(path: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell` in a SPICE file; the file must also close it."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise CharError(f"{cell}: cannot read netlist {path} ({e.strerror})") from e
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    heads = [l.split() for l in lines if l.lower().startswith(".subckt")]
    heads = [h for h in heads if len(h) > 1 and h[1] == cell]
    if len(heads) != 1:
        raise CharError(f"{cell}: {path} holds {len(heads)} '.subckt {cell}' lines, want one")
    ends = [l for l in lines if re.match(r"\.ends\b", l, re.I)]
    if not ends:
        raise CharError(f"{cell}: {path} never closes .subckt {cell} (no .ends)")
    ports = [p for p in heads[0][2:] if "=" not in p]
    if not ports:
        raise CharError(f"{cell}: {path} gives .subckt {cell} no ports")
    return ports


def extracted(cell: str, folder: Path = EXTRACTED) -> tuple[Path, list[str]]:
    """The extracted netlist of a cell and its ports, checked against the cell's CDL."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharError(f"{cell}: no extracted netlist {path} (run `signoff extract` first)")
    ports = subckt_ports(path, cell)
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    if cdl.is_file() and sorted(subckt_ports(cdl, cell)) != sorted(ports):
        raise CharError(f"{cell}: extracted ports {ports} differ from the CDL's")
    return path, ports
