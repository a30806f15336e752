"""Model bins: every (device, W, L) that a CDL uses must simulate at all seven corners.

Architecture section 1; design review DR-11 (pfet_01v8_hvt W 0.42 L 0.5 stops ngspice at ss).
`python -m pulsetread.models` prints a device x corner table.
Exit 0: every bin simulates. Exit 1: a bin fails. Exit 2: ngspice, the kit or a CDL is missing.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent

# Guard only: one run with the combined library takes about 8 s here.
TIMEOUT_S = 600
# An on device passes with a drain current between 100 nA and 100 mA.
I_MIN_A, I_MAX_A = 1e-7, 1e-1


class Corner(NamedTuple):
    name: str
    process: str  # section of sky130.lib.spice: tt, ss, ff
    temp_c: float
    vdd_v: float


CORNERS = (
    Corner("tt_027C_1v80", "tt", 27, 1.80),
    Corner("ss_125C_1v60", "ss", 125, 1.60),
    Corner("ss_n40C_1v60", "ss", -40, 1.60),
    Corner("tt_n40C_1v80", "tt", -40, 1.80),
    Corner("tt_125C_1v80", "tt", 125, 1.80),
    Corner("ff_n40C_1v95", "ff", -40, 1.95),
    Corner("ff_125C_1v95", "ff", 125, 1.95),
)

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


def kit_lib() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def _deck(devs: list[Device], corner: Corner, lib: Path) -> str:
    """One op point; each device on, its drain current through 0 V source vmI (positive)."""
    lines = [f"* pt_ck12 model bins, {corner.name}",
             f".lib {lib} {corner.process}",
             f".temp {corner.temp_c}",
             ".option seed=1",  # tt, ss, ff set MC_MM_SWITCH=0 and MC_PR_SWITCH=0: no randomness
             f"vdd vdd 0 {corner.vdd_v}"]
    for i, (model, w, l) in enumerate(devs):
        # nfet: drain and gate at vdd, source and body at 0; pfet: source and body at vdd, gate and drain at 0
        pins = f"0 0 n{i} vdd" if "pfet" in model else f"n{i} vdd 0 0"
        lines += [f"vm{i} vdd n{i} 0", f"x{i} {pins} {model} w={w:g} l={l:g}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vm{i})" for i in range(len(devs))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _ngspice(deck: str) -> tuple[int | None, str]:
    """One ngspice -b process in a temporary folder: (exit code or None on timeout, output)."""
    with tempfile.TemporaryDirectory(prefix="pt_bins_") as tmp:
        (Path(tmp) / "bins.sp").write_text(deck)
        try:
            p = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=tmp, capture_output=True,
                               text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as e:
            return None, f"{e.stdout or ''}{e.stderr or ''}"
        return p.returncode, p.stdout + p.stderr


def _run(devs: list[Device], corner: Corner, lib: Path) -> tuple[bool, dict[Device, bool | str]]:
    """One process for devs: (run was clean, per-device result from what it printed)."""
    rc, out = _ngspice(_deck(devs, corner, lib))
    printed = {int(m[1]): m[2] for m in re.finditer(r"^i\(vm(\d+)\)\s*=\s*(\S+)", out, re.M)}
    fatal = [s.strip() for s in out.splitlines() if re.search(r"fatal|error", s, re.I)]
    clean = rc == 0 and not fatal and len(printed) == len(devs)
    if rc is None:
        why = f"timeout after {TIMEOUT_S} s"
    elif rc:
        why = f"ngspice exit {rc}"
    else:
        why = "ngspice run not clean"
    why = "; ".join([why] + fatal[:4])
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
            results[dev] = True if clean else f"{amps:g} A printed, but {why}"
    return clean, results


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


def simulate_corners(devs, corners=CORNERS, workers: int | None = None) -> dict[str, dict[Device, bool | str]]:
    """simulate() at each corner, corners in parallel (one worker per CPU, at most one per corner)."""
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
        table = simulate_corners(devs)
    except (OSError, CdlError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    names = [c.name for c in CORNERS]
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
