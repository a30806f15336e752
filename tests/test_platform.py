import re
from pathlib import Path

import pytest

from pulsetread import platform, rules
from pulsetread.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "platform" / "pt_ck12"
TEXT = rules.DEFAULT.read_text()
KIT_LATCH_UP_UM = 15.0


def test_committed_tcl_is_what_the_rule_table_gives(tmp_path):
    platform.write(tmp_path, rules.load())
    for name in platform.FILES:
        assert (COMMITTED / name).read_text() == (tmp_path / name).read_text(), name


def test_tapcell_distance_is_the_rule_tables_and_within_latch_up():
    r = rules.load()
    m = re.search(r"^tapcell -distance (\S+) ", (COMMITTED / "tapcell.tcl").read_text(), re.M)
    assert m, "tapcell.tcl has no tapcell -distance"
    distance = float(m[1])
    assert round(distance * 1000) == r.nm["platform"]["tapcell_distance_nm"]
    assert r.raw["site"]["tap_distance_um"] == KIT_LATCH_UP_UM
    assert distance <= KIT_LATCH_UP_UM


@pytest.mark.parametrize("distance, ok", [("15.0", True), ("15.005", False)])
def test_rule_table_refuses_taps_past_latch_up(tmp_path, distance, ok):
    text = TEXT.replace("tapcell_distance_um = 14.0", f"tapcell_distance_um = {distance}")
    assert text != TEXT
    path = tmp_path / "template.toml"
    path.write_text(text)
    if ok:
        assert rules.load(path).nm["platform"]["tapcell_distance_nm"] == 15000
    else:
        with pytest.raises(RuleError, match="tapcell_distance_um is over site.tap_distance_um"):
            rules.load(path)


def test_rows_hold_twelve_met1_tracks_on_the_pin_grid():
    r = rules.load()
    text = platform.make_tracks(r)
    m = re.search(r"^make_tracks met1 -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$", text, re.M)
    assert m
    x0, px, y0, py = (round(float(v) * 1000) for v in m.groups())
    assert (x0, px) == (r.track_x(0), r.nm["grid"]["track_pitch_x_nm"])
    height = r.nm["site"]["height_nm"]
    assert len(range(y0, height, py)) == 12 == r.raw["site"]["tracks"]


def test_pdn_rails_are_the_cells_half_rails():
    r = rules.load()
    m = re.search(r"-layer \{met1\} -width \{(\S+)\} -pitch \{(\S+)\}", platform.pdn(r))
    assert m
    assert round(float(m[1]) * 1000) == r.nm["rails"]["met1_width_nm"] == 480
    assert round(float(m[2]) * 1000) == 2 * r.nm["site"]["height_nm"]
