from __future__ import annotations

from pathlib import Path

from pulsetread.rules import ROOT


def edited(tmp_path: Path, old: str, new: str) -> Path:
    """A copy of rules/char.toml with one piece of text replaced, which must be there."""
    text = (ROOT / "rules" / "char.toml").read_text()
    assert old in text
    path = tmp_path / "char.toml"
    path.write_text(text.replace(old, new))
    return path
