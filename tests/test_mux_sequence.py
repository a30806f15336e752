from __future__ import annotations

import shutil
import subprocess

import pytest

from pulsetread.char import liberty, statetable
from pulsetread.char.settings import CharError
from pulsetread.rules import ROOT
from pulsetread.views import verilog
from mux_standin import CELL, SS, TT, write

SEQUENCE = ROOT / "tests" / "cases" / "clkmux2" / "sequence.txt"
MODEL = ROOT / "cells" / CELL / f"{CELL}.v"
LEVELS = {"0": 0, "1": 1}


def read_sequence(path=SEQUENCE) -> list[tuple[tuple[int, ...], int]]:
    """(CLK0, CLK1, SEL, RESET_B) and the expected GCLK of each step."""
    steps = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5 or any(f not in LEVELS for f in fields):
            raise CharError(f"{path}:{n}: want five levels of 0 or 1, got {line!r}")
        levels = tuple(LEVELS[f] for f in fields)
        steps.append((levels[:4], levels[4]))
    if not steps:
        raise CharError(f"{path}: no steps")
    return steps


def test_sequence_reader_refuses_garbled_lines(tmp_path):
    path = tmp_path / "s.txt"
    for text in ("0 0 0 0\n", "0 0 0 0 x\n", "0 0 0 0 0 1\n", "# nothing\n"):
        path.write_text(text)
        with pytest.raises(CharError):
            read_sequence(path)


def test_sequence_moves_one_input_a_step():
    steps = read_sequence()
    for (before, _), (after, _) in zip(steps, steps[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1, (before, after)
    assert steps[0][0] == (0, 0, 0, 0), "it starts in reset with both clocks low"


def statetable_run(rows, steps) -> list[tuple]:
    nodes = (None,) * len(statetable.NODES)
    out = []
    for inputs, _ in steps:
        nodes = statetable.lookup(rows, inputs, nodes)
        out.append((statetable.gclk(inputs, nodes), nodes[1], nodes[3]))
    return out


def verilog_run(tmp_path, model: str, steps, flags=()) -> list[tuple]:
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    body = []
    for inputs, _ in steps:
        body += [f"    {{CLK0, CLK1, SEL, RESET_B}} = 4'b{''.join(map(str, inputs))};",
                 '    #5 $display("%b %b %b", GCLK, dut.en0, dut.en1);', "    #5;"]
    bench = tmp_path / "bench.v"
    # the first inputs go in after time 0, so every latch sees them change from x
    bench.write_text("\n".join([
        "`timescale 1ns / 1ps", "module bench;", "  reg CLK0, CLK1, SEL, RESET_B;", "  wire GCLK;",
        f"  {CELL} dut (.CLK0(CLK0), .CLK1(CLK1), .GCLK(GCLK), .RESET_B(RESET_B), .SEL(SEL),",
        "    .VPWR(), .VGND(), .VPB(), .VNB());", "  initial begin", "    #1;"] + body
        + ["    $finish;", "  end", "endmodule", ""]))
    source = tmp_path / "model.v"
    source.write_text(model)
    built = tmp_path / "bench.vvp"
    done = subprocess.run(["iverilog", *flags, "-o", str(built), str(source), str(bench)],
                          capture_output=True, text=True, timeout=120)
    # Icarus parses $setuphold and $width but does not run them, and says so once a line
    skipped = [line for line in done.stderr.splitlines() if "Timing checks are not supported" in line]
    others = [line for line in done.stderr.splitlines() if line.strip() and line not in skipped]
    assert done.returncode == 0 and not others, done.stdout + done.stderr
    assert len(skipped) == model.count("$setuphold") + model.count("$width"), done.stderr
    done = subprocess.run(["vvp", "-n", str(built)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line.split() for line in done.stdout.splitlines() if line and line[0] in "01xz"]
    assert len(lines) == len(steps), done.stdout
    return [tuple(LEVELS.get(v) for v in line) for line in lines]


@pytest.fixture(scope="module")
def libs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux_libs")
    return {"tt": write(folder, TT), "ss": write(folder, SS, 1.3)}


@pytest.mark.parametrize("with_timing", [False, True], ids=["model", "model_with_specify"])
def test_statetable_and_verilog_agree_with_the_sequence(tmp_path, libs, with_timing):
    steps = read_sequence()
    rows = statetable.from_cell(liberty.read(libs["tt"]).get_groups("cell", CELL)[0])
    from_table = statetable_run(rows, steps)

    model, flags = MODEL.read_text(), ()
    if with_timing:
        parsed = {name: liberty.read(path) for name, path in libs.items()}
        model = verilog.with_specify(model, CELL, verilog.specify_lines(parsed, "tt", CELL))
        assert "$setuphold" in model and "$width" in model
        flags = ("-gspecify",)
    from_verilog = verilog_run(tmp_path, model, steps, flags)

    for n, ((inputs, expected), table, sim) in enumerate(zip(steps, from_table, from_verilog), 1):
        assert table == sim, f"step {n} {inputs}: statetable (GCLK, EN0, EN1) {table}, Verilog {sim}"
        assert table[0] == expected, f"step {n} {inputs}: GCLK {table[0]}, the sequence expects {expected}"
    assert any(t[1] == 1 for t in from_table) and any(t[2] == 1 for t in from_table), "both enables are set in turn"
    assert not any(t[1] == t[2] == 1 for t in from_table), "never both enables at once"


def test_a_wrong_expectation_is_caught(tmp_path):
    text = SEQUENCE.read_text().replace("1 0 0 1 1\n", "1 0 0 1 0\n", 1)
    path = tmp_path / "sequence.txt"
    path.write_text(text)
    steps = read_sequence(path)
    got = statetable_run(statetable.rows(), steps)
    assert [g[0] for g in got] != [e for _, e in steps]
