"""The second simulation of a max_capacitance: one transient of a cell at its stated load."""
from __future__ import annotations

import subprocess
from pathlib import Path

from pulsetread.char import netlist, sim
from pulsetread.char.settings import Corner


def slower_transition_ns(tmp_path: Path, corner: Corner, cell: str, stimulus: list[str], instance: str,
                         output: str, tran: str) -> float:
    """The slower 20-80% transition of `output`; the stimulus and instance use nets vdd and 0."""
    lo, hi = 0.2 * corner.vdd, 0.8 * corner.vdd
    path, _ = netlist.extracted(cell)
    deck = "\n".join([
        f"* {cell} max_capacitance check", f".lib {sim.kit_lib()} {corner.process}", f".include {path}",
        f".temp {corner.temp:g}", f"vdd vdd 0 {corner.vdd}", *stimulus, instance,
        ".control", "set num_threads=1", tran,
        f"meas tran tr trig v({output}) val={lo} rise=1 targ v({output}) val={hi} rise=1",
        f"meas tran tf trig v({output}) val={hi} fall=1 targ v({output}) val={lo} fall=1",
        ".endc", ".end", ""])
    (tmp_path / "cmax.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "cmax.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=600).stdout
    got = sim.parse(out)
    assert "tr" in got and "tf" in got, out[-2000:]
    return max(got["tr"], got["tf"]) * 1e9
