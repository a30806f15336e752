from __future__ import annotations

import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .ngspice import Corner, SimError, kit_lib

ROOT = Path(__file__).resolve().parent.parent

# an on device passes with a drain current between 100 nA and 100 mA
I_MIN_A, I_MAX_A = 1e-7, 1e-1

Device = tuple[str, float, float]  # (model, w_um, l_um)


class CdlError(ValueError):
    """A CDL device line is unreadable."""


def cdl_paths(root: Path = ROOT) -> list[Path]:
    """The hand-written schematics, cells/*/*.cdl."""
    return sorted(root.glob("cells/*/*.cdl"))


def _lines(path: Path) -> list[tuple[int, str]]:
    """Logical lines of a SPICE file: comments dropped, '+' continuations joined."""
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise CdlError(f"{path}:{n}: continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
        else:
            out.append((n, s))
    return out


def _um(params: dict[str, str], key: str, where: str) -> float:
    text = params.get(key)
    if text is None:
        raise CdlError(f"{where}: no {key}=")
    try:
        value = float(text)
    except ValueError:
        raise CdlError(f"{where}: {key}={text} is not a number in um") from None
    if not math.isfinite(value) or value <= 0:
        raise CdlError(f"{where}: {key}={text} is not a positive length in um")
    return value


def devices(paths) -> list[Device]:
    """Sorted unique (model, w_um, l_um) of every sky130_fd_pr device line in the CDLs."""
    found: set[Device] = set()
    for path in paths:
        for n, line in _lines(path):
            if line[0] not in "Xx":
                continue
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            models = [t for t in tokens if t.lower().startswith("sky130_fd_pr__")]
            if not models:
                continue  # an instance of another subcircuit
            where = f"{path}:{n}"
            params = {}
            for t in tokens[tokens.index(models[0]) + 1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
            for k in ("nf", "m", "mult"):
                if k in params and params[k] not in ("1", "1.0"):
                    raise CdlError(f"{where}: {k}={params[k]}: write each finger as its own device")
            found.add((models[0].lower(), _um(params, "w", where), _um(params, "l", where)))
    return sorted(found)


def _deck(devs: list[Device], corner: Corner, lib: Path) -> str:
    """One op point; each device on, its drain current through 0 V source vmI (positive)."""
    lines = ngspice.preamble(f"pt_ck12 model bins, {corner.label}", corner, lib=lib)
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    for i, (model, w, l) in enumerate(devs):
        # nfet: drain and gate at vdd, source and body at 0; pfet: source and body at vdd, gate and drain at 0
        pins = f"0 0 n{i} vdd" if "pfet" in model else f"n{i} vdd 0 0"
        lines += [f"vm{i} vdd n{i} 0", f"x{i} {pins} {model} w={w:g} l={l:g}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vm{i})" for i in range(len(devs))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _run(devs: list[Device], corner: Corner, lib: Path) -> tuple[bool, dict[Device, bool | str]]:
    """One process for devs: (run was clean, per-device result from what it printed)."""
    try:
        out, why = ngspice.run(_deck(devs, corner, lib), name="bins").output, ""
    except SimError as e:
        out, why = e.output, str(e)
    printed = {int(m[1]): m[2] for m in re.finditer(r"^i\(vm(\d+)\)\s*=\s*(\S+)", out, re.M)}
    if not why and len(printed) != len(devs):
        why = f"ngspice printed {len(printed)} of {len(devs)} drain currents"
    results: dict[Device, bool | str] = {}
    for i, dev in enumerate(devs):
        try:
            amps = float(printed[i])
        except (KeyError, ValueError):
            results[dev] = f"no drain current printed: {why}"
            continue
        if not (math.isfinite(amps) and I_MIN_A <= amps <= I_MAX_A):
            results[dev] = f"drain current {printed[i]} A outside {I_MIN_A:g} to {I_MAX_A:g} A"
        else:
            results[dev] = True if not why else f"{amps:g} A printed, but {why}"
    return not why, results


def simulate(devs, corner: Corner, lib: Path | None = None) -> dict[Device, bool | str]:
    """Each device's op point at one corner: True, or the failure text.

    Cost: one ngspice process when the run is clean.
    A run that is not clean (a BSIM4 fatal check stops the whole run) is split in halves
    until each failure is one device: about 1 + 2 k log2(n) processes for k bad of n,
    never more than 2 n - 1; wall time 1 + ceil(log2 n) runs.
    """
    lib = lib or kit_lib()
    if not lib.is_file():
        raise FileNotFoundError(f"kit library not found: {lib}")
    if shutil.which("ngspice") is None:
        raise FileNotFoundError("ngspice not on PATH")
    devs = sorted(set(devs))
    if not devs:
        return {}
    clean, results = _run(devs, corner, lib)
    if clean or len(devs) == 1:
        return results
    half = len(devs) // 2
    with ThreadPoolExecutor(2) as pool:  # the two halves run at once
        a, b = pool.submit(simulate, devs[:half], corner, lib), pool.submit(simulate, devs[half:], corner, lib)
    return a.result() | b.result()


def simulate_corners(devs, corners=None, workers: int | None = None) -> dict[str, dict[Device, bool | str]]:
    """simulate() at each corner, corners in parallel (one worker per CPU, at most one per corner)."""
    corners = corners or ngspice.model_corners()
    workers = workers or min(len(corners), os.cpu_count() or 1)
    with ThreadPoolExecutor(workers) as pool:
        futures = {c.name: pool.submit(simulate, devs, c) for c in corners}
    return {name: f.result() for name, f in futures.items()}


def main(argv: list[str] | None = None) -> int:
    paths = [Path(p) for p in argv] if argv else cdl_paths()
    try:
        if not paths:
            raise FileNotFoundError(f"no CDL under {ROOT / 'cells'}")
        devs = devices(paths)
        if not devs:
            raise CdlError("no sky130_fd_pr device in the CDLs")
        corners = ngspice.model_corners()
        table = simulate_corners(devs, corners)
    except (OSError, CdlError, SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    names = [c.name for c in corners]
    print("device".ljust(44) + " ".join(n.ljust(12) for n in names))
    failures = []
    for dev in devs:
        cells = ["ok" if table[n][dev] is True else "FAIL" for n in names]
        print(f"{dev[0]} W {dev[1]:g} L {dev[2]:g}".ljust(44) + " ".join(c.ljust(12) for c in cells))
        failures += [f"{dev[0]} W {dev[1]:g} um L {dev[2]:g} um at {n}: {table[n][dev]}"
                     for n in names if table[n][dev] is not True]
    for line in failures:
        print(line)
    print(f"{len(devs)} bins x {len(names)} corners, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
