from __future__ import annotations

from pathlib import Path

from pulsetread import ngspice
from pulsetread.char import netlist
from pulsetread.ngspice import Corner


def slower_transition_ns(tmp_path: Path, corner: Corner, cell: str, stimulus: list[str], instance: str,
                         output: str, stop_ns: float, max_step_ns: float) -> float:
    """The slower 20-80% transition of `output`; the stimulus and instance use nets vdd and 0."""
    lo, hi = 0.2 * corner.vdd, 0.8 * corner.vdd
    path, _ = netlist.extracted(cell)
    deck = "\n".join([
        *ngspice.preamble(f"{cell} max_capacitance check", corner, [path]),
        f"vdd vdd 0 {corner.vdd}", *stimulus, instance,
        ".control", "set num_threads=1", ngspice.tran(0.002, stop_ns, max_step_ns),
        f"meas tran tr trig v({output}) val={lo} rise=1 targ v({output}) val={hi} rise=1",
        f"meas tran tf trig v({output}) val={hi} fall=1 targ v({output}) val={lo} fall=1",
        ".endc", ".end", ""])
    got = ngspice.run(deck, tmp_path, "cmax").values
    assert "tr" in got and "tf" in got, (tmp_path / "cmax.out").read_text()[-2000:]
    return max(got["tr"], got["tf"]) * 1e9
