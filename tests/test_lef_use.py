from __future__ import annotations

import shutil

import pytest

from pulsetread import rules
from pulsetread.layout import build, gds, lef
from pulsetread.layout.cell import Cell
from pulsetread.rules import RuleError

R = rules.load()
DIVIDER = "pt_ck12__clkdiv2_1"


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    shutil.copytree(rules.ROOT / "rules", root / "rules")
    shutil.copytree(rules.ROOT / "cells" / DIVIDER, root / "cells" / DIVIDER)
    c = build.build_cell(DIVIDER, R, root)
    path = gds.write(DIVIDER, c.design, R, root / "build" / "gds" / f"{DIVIDER}.gds")
    return root, c, path


def _pin(text, name):
    return text[text.index(f"  PIN {name}\n"):text.index(f"  END {name}\n")]


def test_divider_clock_pin_has_use_clock(divider):
    root, c, path = divider
    assert {p.name: p.use for p in c.pins} == {"CLK": "CLOCK", "RESET_B": "SIGNAL", "Q": "SIGNAL"}
    text = lef.library([DIVIDER], root)
    assert "    USE CLOCK ;" in _pin(text, "CLK") and "USE SIGNAL" not in _pin(text, "CLK")
    for name in ("RESET_B", "Q"):
        assert "    USE SIGNAL ;" in _pin(text, name)
    assert text.count("USE CLOCK") == 1


def test_macro_without_uses_keeps_signal(divider):
    _, c, path = divider
    text = lef.macro(path, DIVIDER, R, {p.name: p.direction for p in c.pins}, "CORE")
    assert "USE CLOCK" not in text and "    USE SIGNAL ;" in _pin(text, "CLK")


def test_unknown_use_refused(divider):
    _, c, path = divider
    directions = {p.name: p.direction for p in c.pins}
    with pytest.raises(lef.LefError, match="pin CLK has use 'clock'"):
        lef.macro(path, DIVIDER, R, directions, "CORE", {"CLK": "clock"})
    with pytest.raises(lef.LefError, match="use given for CLK0"):
        lef.macro(path, DIVIDER, R, directions, "CORE", {"CLK0": "CLOCK"})
    cell = Cell(name="pt_ck12__nokit_1", sites=4, rules=R)
    with pytest.raises(RuleError, match="use 'POWER'"):
        cell.pin("A", 1, 4, "INPUT", use="POWER")
