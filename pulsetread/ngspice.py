from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pt_ck12.limits.toml"
LIBRARY = "pt_ck12"

# hang guard only; budgets are counted in model loads, transients and time points
TIMEOUT_S = 1800

# A measurement that finds no edge prints "Error: measure ..." and is the caller's to judge,
# so only that error line is let through.
ERROR = re.compile(r"(?im)^(?!\s*error:\s*measure\b).*?(?:error|fatal|abort)|timestep too small|singular matrix|"
                   r"unable to open|no such command|undefined parameter")
_SOLUTION = re.compile(r"^Initial Transient Solution", re.M)
# the session's transient time points so far, which `rusage tranpoints` prints
COUNT = "rusage tranpoints"
# a line of the circuit list that `setcirc` prints: number and title
_CIRCUIT = re.compile(r"^(Current)?\t(\d+)\t(.*)$", re.M)
_POINTS = re.compile(r"^Transient timepoints\s*=\s*(\S*)\s*$", re.M)
_TRAN = re.compile(r"^\s*\.?tran\b(.*)$", re.I | re.M)


class SimError(RuntimeError):
    """ngspice gave no result: the message names the run and where its output lies."""

    def __init__(self, message: str, output: str = ""):
        super().__init__(message)
        self.output = output


@dataclass(frozen=True)
class Corner:
    name: str       # signoff's corner name (tt, ss); empty gives the label
    process: str    # section of the kit's sky130.lib.spice
    vdd: float
    temp: float

    def __post_init__(self):
        if not float(self.temp).is_integer():
            raise SimError(f"corner {self.name}: temperature {self.temp} C is not a whole degree")
        if not (math.isfinite(self.vdd) and self.vdd > 0):
            raise SimError(f"corner {self.name}: supply {self.vdd} V is not a voltage")
        if not self.name:
            object.__setattr__(self, "name", self.label)

    @property
    def label(self) -> str:
        """tt_027C_1v80: process, temperature (n for minus) and supply."""
        degrees = int(self.temp)
        temp = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
        return f"{self.process}_{temp}C_{self.vdd:.2f}".replace(".", "v")

    @property
    def liberty(self) -> str:
        return f"{LIBRARY}__{self.label}.lib"


def _positive(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SimError(f"{where}: want a positive number, got {value!r}")
    return float(value)


def corners(path: Path = LIMITS) -> list[Corner]:
    """The [[corner]] rows of the locked limits, the corners that CI characterises and signs
    off. Each row's Liberty file must be the one its label names."""
    try:
        raw = tomllib.loads(Path(path).read_text())
    except OSError as e:
        raise SimError(f"{path}: cannot read ({e.strerror})") from e
    except tomllib.TOMLDecodeError as e:
        raise SimError(f"{path}: not TOML ({e})") from e
    out = []
    for i, row in enumerate(raw.get("corner") or []):
        try:
            temp = row["temp"]
            if isinstance(temp, bool) or not isinstance(temp, (int, float)):
                raise SimError(f"{path}: corner {i} temp {temp!r} is not a temperature")
            corner = Corner(str(row["name"]), str(row["process"]), _positive(row["vdd"], f"{path}: corner {i} vdd"),
                            float(temp))
            libs = row["lib"]
        except (KeyError, TypeError) as e:
            raise SimError(f"{path}: corner {i} is incomplete ({e!r})") from e
        if not isinstance(libs, list) or len(libs) != 1 or Path(str(libs[0])).name != corner.liberty:
            raise SimError(f"{path}: corner {corner.name} gives lib {libs!r}, want the one file {corner.liberty}")
        out.append(corner)
    if not out:
        raise SimError(f"{path}: no [[corner]]")
    if len({c.name for c in out}) != len(out) or len({c.label for c in out}) != len(out):
        raise SimError(f"{path}: two corners share a name or a label")
    return out


# the model test's corners beyond the signed-off ones, to cover -40 to 125 C at each process
EXTRA_CORNERS = tuple(Corner("", process, vdd, temp) for process, vdd, temp in
                      (("ss", 1.60, -40), ("tt", 1.80, -40), ("tt", 1.80, 125), ("ff", 1.95, -40), ("ff", 1.95, 125)))


def model_corners(path: Path = LIMITS) -> list[Corner]:
    """The signed-off corners, then the extra ones, each named by its label."""
    rows = [Corner("", c.process, c.vdd, c.temp) for c in corners(path)] + list(EXTRA_CORNERS)
    if len({c.label for c in rows}) != len(rows):
        raise SimError(f"{path}: a signed-off corner repeats an extra corner of the model test")
    return rows


def kit_lib() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def preamble(title: str, corner: Corner, includes=(), lib: Path | None = None) -> list[str]:
    """Title, the kit's models at the corner's process, the netlists, temperature and seed."""
    return [f"* {title}",
            f".lib {lib or kit_lib()} {corner.process}",
            *(f".include {Path(path).resolve()}" for path in includes),
            f".temp {corner.temp:g}",
            ".option seed=1"]


def initial(levels: dict[str, int], vdd: float, instance: str = "") -> str:
    """The .ic card that starts each net at its level (0 or 1) of vdd, inside instance if named."""
    prefix = f"{instance}." if instance else ""
    return ".ic " + " ".join(f"v({prefix}{net})={level * vdd:g}" for net, level in levels.items())


def tran(step_ns: float, stop_ns: float, max_step_ns: float) -> str:
    return f"tran {step_ns:.6g}n {stop_ns:.6g}n 0 {max_step_ns:.6g}n"


def check_tran(text: str, where: str) -> None:
    """Every tran must name its maximum step: without one ngspice steps at tstep."""
    for m in _TRAN.finditer(text):
        if len(m[1].split()) < 4:
            raise SimError(f"{where}: 'tran{m[1]}' names no maximum step")


def parse(text: str) -> dict[str, float]:
    """Every 'name = number' line that ngspice printed (meas results and print)."""
    values = {}
    for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            values[m[1]] = float(m[2])
        except ValueError:
            continue
    return values


def time_points(text: str) -> int | None:
    """The last time-point count that `rusage tranpoints` printed, or None if it printed none.
    A count that is not a whole number raises."""
    found = _POINTS.findall(text)
    if not found:
        return None
    if not found[-1].isdigit():
        raise SimError(f"garbled time-point count {found[-1]!r}")
    return int(found[-1])


def errors(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


@dataclass
class Run:
    values: dict[str, float]
    transients: int
    seconds: float
    output: str = field(repr=False)
    time_points: int | None = None      # from COUNT in the deck's .control, if it has one


def batch(deck: str, workdir: Path, name: str) -> tuple[int | None, str]:
    """ngspice -b on NAME.sp in workdir: its exit status (None past the hang guard) and output,
    which is kept in NAME.out."""
    (workdir / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
        status, output = done.returncode, done.stdout + done.stderr
    except FileNotFoundError as e:
        raise SimError(f"{name}: ngspice is not on PATH") from e
    except subprocess.TimeoutExpired as e:
        status, output = None, _text(e.stdout) + _text(e.stderr)
    (workdir / f"{name}.out").write_text(output)
    return status, output


def run(deck: str, workdir: Path | None = None, name: str = "run") -> Run:
    """One batch process. Without a workdir it runs in a temporary folder that goes with it."""
    check_tran(deck, name)
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="pt_ngspice_") as tmp:
            return _judged(deck, Path(tmp), name, keep=False)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    return _judged(deck, workdir, name, keep=True)


def _judged(deck: str, workdir: Path, name: str, keep: bool) -> Run:
    start = time.monotonic()
    status, output = batch(deck, workdir, name)
    log = f"; see {workdir / (name + '.out')}" if keep else ""
    if status is None:
        raise SimError(f"{name}: ngspice ran past the {TIMEOUT_S} s hang guard{log}", output)
    found = errors(output)
    if status or found:
        raise SimError(f"{name}: ngspice exit {status}: {'; '.join(found[:4]) or 'no message'}{log}", output)
    return Run(parse(output), len(_SOLUTION.findall(output)), time.monotonic() - start, output,
               time_points(output))


def _text(data) -> str:
    if data is None:
        return ""
    return data.decode(errors="replace") if isinstance(data, bytes) else data


class Session:
    """One ngspice -p process driven command by command. Each deck is a circuit of its own:
    the first is read at the start and each further one by `source`, and every circuit loads
    the kit's models once. A search can then choose its next point from the last result, and
    each transient solves only the circuit it names."""

    def __init__(self, decks: str | dict[str, str], workdir: Path, name: str):
        circuits = {"": decks} if isinstance(decks, str) else dict(decks)
        if not circuits:
            raise SimError(f"{name}: no deck to load")
        self.titles = {key: text.split("\n", 1)[0].strip() for key, text in circuits.items()}
        if len(set(self.titles.values())) != len(circuits):
            raise SimError(f"{name}: two decks share a title, so their circuits cannot be told apart")
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.out_path = self.workdir / f"{name}.out"
        files = {key: f"{name}.{key}.sp" if key else f"{name}.sp" for key in circuits}
        for key, text in circuits.items():
            check_tran(text, name)
            (self.workdir / files[key]).write_text(text)
        self.model_loads = len(circuits)
        self.transients = 0
        # per circuit, since ngspice counts each circuit's time points apart
        self.points = {key: 0 for key in circuits}
        self._count = 0
        self._start = time.monotonic()
        first, *further = circuits
        self._out = open(self.out_path, "w")
        try:
            self._proc = subprocess.Popen(["ngspice", "-p", files[first]], cwd=self.workdir, text=True,
                                          stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                          stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError as e:
            self._out.close()
            raise SimError(f"{name}: ngspice is not on PATH") from e
        try:
            for key, command in ((first, "set num_threads=1"), *((key, f"source {files[key]}") for key in further)):
                text = self.send(command)
                found = errors(text)
                if found:
                    raise SimError(f"{name}: ngspice could not read the deck {files[key]}: {'; '.join(found[:4])}; "
                                   f"see {self.out_path}", text)
            self._numbers, self.circuit = self._listing(self.send("setcirc")) if further else ({first: 1}, first)
        except SimError:
            self.close()
            raise

    def _listing(self, text: str) -> tuple[dict[str, int], str]:
        """Each circuit's number in the list that `setcirc` prints, found by its title, and
        the current circuit."""
        found, current = {}, []
        for m in _CIRCUIT.finditer(text):
            found.setdefault(m[3].strip(), []).append(int(m[2]))
            if m[1]:
                current.append(m[3].strip())
        numbers = {}
        for key, title in self.titles.items():
            if len(found.get(title, ())) != 1:
                raise SimError(f"{self.name}: ngspice lists circuit {title!r} {len(found.get(title, ()))} times, "
                               f"not once; see {self.out_path}", text)
            numbers[key] = found[title][0]
        if len(current) != 1:
            raise SimError(f"{self.name}: ngspice marks {len(current)} circuits as current; see {self.out_path}", text)
        return numbers, next(key for key, title in self.titles.items() if title == current[0])

    def use(self, circuit: str) -> None:
        """Make `circuit` the one that alter, tran and meas act on."""
        if circuit not in self.titles:
            raise SimError(f"{self.name}: no circuit {circuit!r} in this session "
                           f"(it holds {', '.join(map(repr, self.titles))})")
        if circuit == self.circuit:
            return
        text = self.send(f"setcirc {self._numbers[circuit]}")
        if self.titles[circuit] not in (line.strip() for line in text.splitlines()):
            raise SimError(f"{self.name}: setcirc {self._numbers[circuit]} did not give circuit "
                           f"{self.titles[circuit]!r}; see {self.out_path}", text)
        self.circuit = circuit

    @property
    def time_points(self) -> int:
        return sum(self.points.values())

    @property
    def seconds(self) -> float:
        return time.monotonic() - self._start

    def send(self, *commands: str) -> str:
        """Run commands; return what ngspice printed for them."""
        check_tran("\n".join(commands), self.name)
        self._count += 1
        mark = f"@@done{self._count}"
        try:
            self._proc.stdin.write("\n".join(commands) + f"\necho {mark}\n")
            self._proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise SimError(f"{self.name}: ngspice has stopped; see {self.out_path}") from e
        lines = []
        # blocking reads, so a watchdog stops a hung ngspice
        guard = threading.Timer(TIMEOUT_S, self._proc.kill)
        guard.start()
        try:
            for line in self._proc.stdout:
                if line.strip() == mark:
                    break
                lines.append(line)
            else:
                self._save(lines)
                status = self._proc.wait()
                reason = f"ran past the {TIMEOUT_S} s hang guard" if not guard.is_alive() else f"exited ({status})"
                raise SimError(f"{self.name}: ngspice {reason}; see {self.out_path}", "".join(lines))
        finally:
            guard.cancel()
        text = "".join(lines)
        self._save(lines)
        self.transients += len(_SOLUTION.findall(text))
        return text

    def tran(self, commands: list[str], measures: list[str], circuit: str | None = None) -> dict[str, float]:
        """One transient of one circuit and its measurements; a session of several circuits
        must be told which. A measurement that finds nothing is left out of the result, for
        the caller to judge. The circuit's time-point count must come back and grow with every
        transient."""
        if circuit is None and len(self.titles) > 1:
            raise SimError(f"{self.name}: a transient names no circuit, and this session holds {len(self.titles)}")
        self.use(self.circuit if circuit is None else circuit)
        text = self.send(*commands)
        found = errors(text)
        if found:
            raise SimError(f"{self.name}: a transient stopped: {'; '.join(found[:4])}; see {self.out_path}", text)
        text = self.send(*measures, COUNT, "destroy all")
        try:
            count = time_points(text)
        except SimError as e:
            raise SimError(f"{self.name}: {e}; see {self.out_path}", text) from e
        if count is None:
            raise SimError(f"{self.name}: ngspice printed no time-point count; see {self.out_path}", text)
        before = self.points[self.circuit]
        if count <= before:
            raise SimError(f"{self.name}: time-point count {count} after a transient, not above the "
                           f"{before} before it; see {self.out_path}", text)
        self.points[self.circuit] = count
        return parse(text)

    def _save(self, lines: list[str]) -> None:
        self._out.writelines(lines)
        self._out.flush()

    def close(self) -> None:
        if self._proc.poll() is None:
            try:
                self._proc.stdin.write("quit\n")
                self._proc.stdin.flush()
                self._proc.wait(timeout=60)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self._proc.kill()
                self._proc.wait()
        self._out.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def typical(rows: list[Corner]) -> Corner:
    """The one corner of process tt: the block's Liberty and the Verilog model's delays."""
    found = [c for c in rows if c.process == "tt"]
    if len(found) != 1:
        raise SimError(f"want one corner of process tt, found {[c.name for c in found]}")
    return found[0]


def make_fragment(path: Path = LIMITS) -> str:
    rows = corners(path)
    source = Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path
    lines = [f"# generated by python -m pulsetread.ngspice --make from {source}",
             f"PT_LIBS := {' '.join(c.liberty for c in rows)}",
             f"PT_LIB_TYPICAL := {typical(rows).liberty}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pulsetread.ngspice")
    ap.add_argument("--make", type=Path, required=True, help="the make fragment to write")
    args = ap.parse_args(argv)
    try:
        text = make_fragment()
    except SimError as e:
        print(f"ngspice: {e}", file=sys.stderr)
        return 2
    args.make.parent.mkdir(parents=True, exist_ok=True)
    args.make.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
