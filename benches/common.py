from __future__ import annotations

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # run as a script from benches/

from pulsetread import ngspice  # noqa: E402
from pulsetread.char import liberty  # noqa: E402
from pulsetread.char.netlist import subckt_ports  # noqa: E402
from pulsetread.char.settings import CharError  # noqa: E402
from pulsetread.ngspice import Corner, SimError  # noqa: E402


class BenchError(SimError):
    """No figure: the message says why."""


def crossings(times, volts, level: float) -> tuple[list[float], list[float]]:
    """Rising and falling crossings of level, interpolated between samples."""
    if len(times) != len(volts) or len(times) < 2:
        raise BenchError(f"a waveform of {len(times)} times and {len(volts)} values")
    rises, falls = [], []
    for i in range(len(times) - 1):
        t0, t1, v0, v1 = times[i], times[i + 1], volts[i], volts[i + 1]
        if not all(map(math.isfinite, (t0, t1, v0, v1))) or t1 <= t0:
            raise BenchError(f"sample {i + 1}: time {t1!r} after {t0!r}, value {v1!r}: not a waveform")
        if (v0 >= level) == (v1 >= level):
            continue
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rises if v1 >= level else falls).append(t)
    return rises, falls


def read_waves(path: Path, names: list[str]) -> tuple[list[float], dict[str, list[float]]]:
    """Times in ns and node voltages of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as e:
        raise BenchError(f"cannot read the waveforms {path} ({e.strerror})") from e
    except UnicodeDecodeError as e:
        raise BenchError(f"{path}: not text ({e.reason})") from e
    want = ["time", *(f"v({name})" for name in names)]
    if not lines or [word.lower() for word in lines[0]] != want:
        raise BenchError(f"{path}: header {' '.join(lines[0]) if lines else '(empty file)'}, want {' '.join(want)}")
    rows = []
    for n, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(want) or not all(map(math.isfinite, row)):
            raise BenchError(f"{path}: line {n} is not {len(want)} numbers: {' '.join(words)[:80]}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} samples")
    columns = list(zip(*rows))
    return [t * 1e9 for t in columns[0]], {name: list(column) for name, column in zip(names, columns[1:])}


def max_capacitance_ff(path: Path, cell: str, pin: str) -> float:
    lib = liberty.read(path)
    unit = lib.get("capacitive_load_unit")
    if unit is None or [str(word).strip('"').lower() for word in unit] != ["1", "pf"]:
        raise CharError(f"{path}: capacitive_load_unit {unit}, want (1, pf)")
    found = lib.get_groups("cell", cell)
    if len(found) != 1:
        raise CharError(f"{path}: {len(found)} groups of cell {cell}, want one")
    pins = [group for group in found[0].get_groups("pin") if group.args[0] == pin]
    if len(pins) != 1 or pins[0].get("max_capacitance") is None:
        raise CharError(f"{path}: cell {cell} has no pin {pin} with a max_capacitance")
    try:
        value = float(pins[0]["max_capacitance"])
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise CharError(f"{path}: {cell} pin {pin} max_capacitance {pins[0]['max_capacitance']}, not a load")
    return value * 1000.0


def loaded_instances(netlist: Path, cell: str, output: str, inputs: dict[str, str],
                     loads: dict[str, tuple[str, str]], loads_ff: tuple[float, ...]) -> list[str]:
    """An instance of cell for each of loads (instance -> output node, load name), its inputs on
    the shared nodes of inputs (pin -> node), supplies on vpwr and 0, and the output's
    capacitor of loads_ff, in order."""
    ports = subckt_ports(netlist, cell)
    lines, caps = [], []
    for n, ((instance, (node, _)), load_ff) in enumerate(zip(loads.items(), loads_ff, strict=True)):
        nodes = {**inputs, output: node, "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
        if sorted(ports) != sorted(nodes):
            raise CharError(f"{netlist}: {cell} has ports {' '.join(ports)}, want {' '.join(sorted(nodes))}")
        lines.append(f"{instance} {' '.join(nodes[port] for port in ports)} {cell}")
        caps.append(f"cl{n} {node} 0 {load_ff:.6g}f")
    return lines + caps


def corner_liberty(corner: str, lib_dir: Path) -> Path:
    for row in ngspice.corners():
        if row.name == corner:
            return Path(lib_dir) / row.liberty
    raise CharError(f"corner {corner!r} is not a [[corner]] of {ngspice.LIMITS}")


def kit_header(corner: Corner, title: str) -> str:
    """The models and conditions that signoff's $SIGNOFF_HEADER gives, for runs outside signoff."""
    lines = ngspice.preamble(f"{title} at {corner.label}", corner)
    return "\n".join(lines[1:] + [f".param vdd={corner.vdd:g}", ""])


class Given:
    """What signoff gives a command bench: its folder, header, netlist, corner and supply."""

    def __init__(self, environ=None):
        env = os.environ if environ is None else environ

        def given(key: str) -> str:
            value = env.get(key)
            if not value:
                raise BenchError(f"{key} is not set (signoff sets it for a command bench)")
            return value

        self.folder = Path(given("SIGNOFF_DIR"))
        self.header = Path(given("SIGNOFF_HEADER"))
        self.netlist = Path(given("SIGNOFF_NETLIST"))
        self.corner = given("SIGNOFF_CORNER")
        try:
            self.vdd = float(given("SIGNOFF_VDD"))
        except ValueError as e:
            raise BenchError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']!r} is not a voltage") from e
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")
