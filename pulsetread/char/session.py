"""One ngspice process in pipe mode, driven command by command. The kit's models load once
when the deck is read; every transient after that reuses them, which lets a search choose
its next point from the last result without another model load."""
from __future__ import annotations

import re
import subprocess
import threading
import time
from pathlib import Path

from .settings import CharError
from .sim import parse

# hang guard only; the budget is counted in model loads and transients
TIMEOUT_S = 1800
_SOLUTION = re.compile(r"^Initial Transient Solution", re.M)


class Session:
    def __init__(self, deck_text: str, workdir: Path, name: str):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.out_path = self.workdir / f"{name}.out"
        (self.workdir / f"{name}.sp").write_text(deck_text)
        self._out = open(self.out_path, "w")
        self.transients = 0
        self._count = 0
        self._start = time.monotonic()
        try:
            self._proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.workdir, text=True,
                                          stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                          stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError as e:
            raise CharError(f"{name}: ngspice is not on PATH") from e
        text = self.send("set num_threads=1")
        if re.search(r"^Error", text, re.M):
            self.close()
            raise CharError(f"{name}: ngspice could not read the deck; see {self.out_path}")

    @property
    def seconds(self) -> float:
        return time.monotonic() - self._start

    def send(self, *commands: str) -> str:
        """Run commands; return what ngspice printed for them. A dead process or the hang
        guard raises CharError."""
        self._count += 1
        mark = f"@@done{self._count}"
        try:
            self._proc.stdin.write("\n".join(commands) + f"\necho {mark}\n")
            self._proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise CharError(f"{self.name}: ngspice has stopped; see {self.out_path}") from e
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
                raise CharError(f"{self.name}: ngspice {reason}; see {self.out_path}")
        finally:
            guard.cancel()
        text = "".join(lines)
        self._save(lines)
        self.transients += len(_SOLUTION.findall(text))
        return text

    def tran(self, commands: list[str], measures: list[str]) -> dict[str, float]:
        """One transient and its measurements. A measurement that finds nothing is left out
        of the result (the caller decides); an aborted transient raises CharError."""
        text = self.send(*commands)
        if re.search(r"aborted|Timestep too small|singular matrix", text, re.I):
            raise CharError(f"{self.name}: a transient stopped; see {self.out_path}")
        text = self.send(*measures, "destroy all")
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

