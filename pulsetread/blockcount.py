from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from .char import settings as char_settings
from .char.settings import CharError

PREFIX = "pt_ck12__"
DONE = "blockcount: done"
TIMEOUT_S = 600

DUMP_TCL = """\
if {[catch {read_db $::env(BLOCKCOUNT_ODB)} message]} {
  puts "blockcount: unreadable: $message"
  exit 1
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
  puts "blockcount: unreadable: no block in the database"
  exit 1
}
foreach inst [$block getInsts] {
  puts "blockcount: inst [[$inst getMaster] getName]"
}
puts "%s"
""" % DONE


class CountError(RuntimeError):
    """The database or the RTL could not be read."""


def rtl_instances(path: Path) -> Counter:
    """Instances of pt_ck12 masters in a structural Verilog file, comments left out."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise CountError(f"{path}: cannot read ({e.strerror})") from e
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = Counter(m[1] for m in re.finditer(rf"\b({PREFIX}\w+)\s+\w+\s*\(", text))
    if not found:
        raise CountError(f"{path}: no {PREFIX} instance")
    return found


def odb_masters(odb: Path, openroad: str = "openroad") -> Counter:
    """Every instance's master in a database, read by OpenROAD."""
    odb = Path(odb)
    if not odb.is_file():
        raise CountError(f"{odb}: no such database")
    exe = shutil.which(openroad)
    if exe is None:
        raise CountError(f"{openroad} is not on PATH")
    with tempfile.TemporaryDirectory() as tmp:
        script = Path(tmp) / "dump.tcl"
        script.write_text(DUMP_TCL)
        try:
            p = subprocess.run([exe, "-exit", "-no_init", "-threads", "1", str(script)],
                               capture_output=True, text=True, timeout=TIMEOUT_S,
                               env={**os.environ, "BLOCKCOUNT_ODB": str(odb.resolve())})
        except subprocess.TimeoutExpired as e:
            raise CountError(f"{odb}: openroad ran past {TIMEOUT_S} s") from e
    out = p.stdout + p.stderr
    bad = re.search(r"^blockcount: unreadable: (.*)$", out, re.M)
    if bad:
        raise CountError(f"{odb}: {bad[1]}")
    if p.returncode or DONE not in out:
        tail = " | ".join(out.strip().splitlines()[-3:])
        raise CountError(f"{odb}: openroad exit {p.returncode} before the count ended ({tail})")
    masters = Counter(re.findall(r"^blockcount: inst (\S+)$", out, re.M))
    if not masters:
        raise CountError(f"{odb}: the database holds no instance")
    return masters


def physical_cells() -> set[str]:
    """Cells that rules/char.toml marks physical: the flow places them, the RTL does not."""
    try:
        settings = char_settings.load()
    except CharError as e:
        raise CountError(str(e)) from e
    return {name for name, cell in settings.cells.items() if cell.physical}


def _masters(rtl: Counter, placed: Counter) -> list[str]:
    return sorted(set(rtl) | {m for m in placed if m.startswith(PREFIX)})


def compare(rtl: Counter, placed: Counter, physical: set[str]) -> list[str]:
    """Each disagreement between the RTL's and the database's pt_ck12 masters, as a line."""
    problems = []
    for master in _masters(rtl, placed):
        want, got = rtl.get(master, 0), placed.get(master, 0)
        if master in physical and want == 0:
            continue
        if want != got:
            problems.append(f"{master}: {got} in the database, {want} in the RTL")
    return problems


def table(rtl: Counter, placed: Counter, physical: set[str]) -> str:
    lines = [f"{'master':<24} {'RTL':>5} {'database':>9}"]
    for master in _masters(rtl, placed):
        note = "  (placed by the flow)" if master in physical and master not in rtl else ""
        lines.append(f"{master:<24} {rtl.get(master, 0):>5} {placed.get(master, 0):>9}{note}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pulsetread.blockcount")
    ap.add_argument("odb", type=Path)
    ap.add_argument("rtl", type=Path)
    args = ap.parse_args(argv)
    try:
        rtl = rtl_instances(args.rtl)
        placed = odb_masters(args.odb)
        physical = physical_cells()
    except CountError as e:
        print(f"blockcount: {e}", file=sys.stderr)
        return 2
    print(table(rtl, placed, physical))
    problems = compare(rtl, placed, physical)
    for line in problems:
        print(f"blockcount: {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
