import re
from pathlib import Path

import pytest

from pulsetread import rules
from pulsetread.rules import RuleError

TEXT = rules.DEFAULT.read_text()


def write(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "template.toml"
    p.write_text(text)
    return p


def test_loads():
    r = rules.load()
    assert r.nm["site"]["height_nm"] == 4080 and r.nm["site"]["width_nm"] == 460
    assert r.raw["site"]["name"] == "pt_ck12_site"


BAD_TABLES = [
    # (what the table gets wrong, the edited text, the message that must name file and key)
    ("missing key", re.sub(r"(?m)^flare_d_um = .*\n", "", TEXT), r"template\.toml: flare\.flare_d_um is missing"),
    ("missing section", TEXT.replace("[layers]", "[layerz]"), r"template\.toml: missing section \[layers\]"),
    ("garbled", TEXT.replace("[site]", "[site"), r"template\.toml: not TOML"),
    ("wrong type", TEXT.replace("gate_l_um = 0.15", 'gate_l_um = "0.15"'), r"poly\.gate_l_um: want a length"),
    ("off grid", TEXT.replace("pad_x_um = 0.33", "pad_x_um = 0.332"), r"poly\.pad_x_um: .* off the 5 nm"),
    ("bad layer", TEXT.replace("poly = [66, 20]", "poly = [66]"), r"layers\.poly: want \[layer, datatype\]"),
]


@pytest.mark.parametrize("what, text, message", BAD_TABLES, ids=[b[0] for b in BAD_TABLES])
def test_bad_table_names_file_and_key(tmp_path, what, text, message):
    assert text != TEXT
    with pytest.raises(RuleError, match=message):
        rules.load(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match="cannot read"):
        rules.load(tmp_path / "nokit.toml")


@pytest.mark.parametrize("w_nm", range(360, 420, 5))
def test_w_036_to_0415_refused(w_nm):
    r = rules.load()
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        with pytest.raises(RuleError, match="special_nfet"):
            rules.check_device(r, model, w_nm / 1000, 0.15)


def test_w_042_accepted_and_l_limit():
    r = rules.load()
    rules.check_device(r, "sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    with pytest.raises(RuleError, match="min_l_um"):
        rules.check_device(r, "sky130_fd_pr__nfet_01v8", 0.42, 0.145)
    with pytest.raises(RuleError, match="allowed"):
        rules.check_device(r, "sky130_fd_pr__special_nfet_01v8", 0.42, 0.15)


def test_table_min_w_under_042_refused(tmp_path):
    p = write(tmp_path, TEXT.replace("min_w_um = 0.42", "min_w_um = 0.415"))
    with pytest.raises(RuleError, match="special_nfet"):
        rules.load(p)


def test_band_is_2d_plus_two_pads_plus_poly_space():
    r = rules.load()
    b0, b1 = r.nm["floorplan"]["band_y_nm"]
    assert b1 - b0 == 2 * 300 + 2 * 270 + 210 == 1350          # 1.35 um
    assert r.nm["flare"]["flare_d_nm"] == 300 and r.nm["poly"]["pad_y_nm"] == 270
    assert r.nm["kit"]["poly_space_nm"] == 210


@pytest.mark.parametrize("band", ["[1.14, 2.485]", "[1.14, 2.495]"])
def test_band_one_step_off_refused(tmp_path, band):
    t = TEXT.replace("band_y_um = [1.14, 2.49]", f"band_y_um = {band}")
    p = write(tmp_path, t)
    with pytest.raises(RuleError, match="two pad rows"):
        rules.load(p)


@pytest.mark.parametrize("wy, ok", [(1.475, False), (1.48, True), (2.31, True), (2.315, False)])
def test_well_y_limits(tmp_path, wy, ok):
    p = write(tmp_path, TEXT.replace("well_y_um = 2.28", f"well_y_um = {wy}"))
    if ok:
        assert rules.load(p).nm["well"]["well_y_nm"] == round(wy * 1000)
    else:
        with pytest.raises(RuleError, match="well_y_um"):
            rules.load(p)


def test_pad_rows_keep_d_from_diffusion():
    r = rules.load()
    rows = r.pad_rows()
    d = r.nm["flare"]["flare_d_nm"]
    assert rows["lower"][0] - r.nm["floorplan"]["ndiff_y_nm"][1] == d
    assert r.nm["floorplan"]["pdiff_y_nm"][0] - rows["upper"][1] == d
    assert rows["upper"][0] - rows["lower"][1] == r.nm["kit"]["poly_space_nm"]


def test_every_cdl_device_is_allowed():
    from pulsetread import models
    r = rules.load()
    devs = models.devices(models.cdl_paths())
    assert devs
    for model, w, l in devs:
        rules.check_device(r, model, w, l)
