from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "template.toml"

# kinds: "um" a length, "list_um" two lengths, "layer" [layer, datatype]
SCHEMA: dict[str, dict[str, str]] = {
    "site": {"name": "str", "width_um": "um", "height_um": "um", "tracks": "int",
             "max_cell_width_um": "um", "tap_distance_um": "um"},
    "grid": {"manufacturing_um": "um", "track_x0_um": "um", "track_pitch_x_um": "um",
             "track_y0_um": "um", "track_pitch_y_um": "um"},
    "rails": {"met1_width_um": "um", "li1_width_um": "um"},
    "pins": {"landing_um": "um"},
    "well": {"well_y_um": "um", "nwell_overhang_um": "um", "tap_implant_clear_um": "um"},
    "floorplan": {"ndiff_y_um": "list_um", "pdiff_y_um": "list_um", "band_y_um": "list_um"},
    "flare": {"flare_d_um": "um", "endcap_um": "um", "endcap_corner_um": "um"},
    "poly": {"gate_l_um": "um", "pad_x_um": "um", "pad_y_um": "um", "sd_licon_gap_um": "um"},
    "devices": {"allowed": "list_str", "min_w_um": "um", "min_l_um": "um"},
    "kit": {"licon_um": "um", "licon_space_um": "um", "diff_licon_enc_um": "um",
            "diff_licon_enc_end_um": "um", "tap_licon_enc_um": "um", "poly_licon_enc_um": "um",
            "npc_licon_enc_um": "um", "li1_width_um": "um", "li1_space_um": "um",
            "li1_licon_enc_um": "um", "mcon_um": "um", "met1_mcon_enc_um": "um",
            "met1_mcon_enc_side_um": "um", "met1_width_um": "um", "met1_space_um": "um",
            "via_um": "um", "via_space_um": "um", "met1_via_enc_um": "um", "met1_via_enc_end_um": "um",
            "met2_width_um": "um", "met2_space_um": "um", "met2_via_enc_um": "um", "met2_via_enc_end_um": "um",
            "poly_space_um": "um", "diff_space_um": "um", "diff_past_poly_um": "um",
            "implant_diff_enc_um": "um", "tap_width_um": "um", "nwell_ndiff_space_um": "um",
            "nwell_pdiff_enc_um": "um", "special_nfet_below_um": "um"},
    "platform": {"tapcell_distance_um": "um", "strap_width_um": "um", "met4_pitch_um": "um",
                 "met4_offset_um": "um", "met5_pitch_um": "um", "met5_offset_um": "um"},
    "layers": {k: "layer" for k in (
        "nwell", "nwell_label", "pwell_label", "diff", "tap", "poly", "licon", "npc", "nsdm",
        "psdm", "li1", "li1_label", "mcon", "met1", "met1_label", "via", "met2", "areaid_sc", "boundary")},
}


class RuleError(ValueError):
    """The rule table, or a value checked against it, is wrong."""


def _nm(value: float, where: str, grid_nm: int = 1) -> int:
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        raise RuleError(f"{where}: {value} um is not a whole nm")
    if nm % grid_nm:
        raise RuleError(f"{where}: {value} um is off the {grid_nm} nm manufacturing grid")
    return nm


@dataclass(frozen=True)
class Rules:
    """The table as read (`raw`, um), and each length in integer nm under the key with its
    `_um` ending turned to `_nm` (`nm["site"]["width_nm"]`)."""
    path: Path
    raw: dict
    nm: dict

    @property
    def grid(self) -> int:
        return self.nm["grid"]["manufacturing_nm"]

    def pad_rows(self) -> dict[str, tuple[int, int]]:
        """y spans of the poly pads: lower and upper rows (pad_x wide, pad_y high, d from
        diffusion) and the middle position (turned: pad_y wide, pad_x high, centred on the
        track nearest the band's middle)."""
        b0, b1 = self.nm["floorplan"]["band_y_nm"]
        d = self.nm["flare"]["flare_d_nm"]
        py = self.nm["poly"]["pad_y_nm"]
        px = self.nm["poly"]["pad_x_nm"]
        mid = (b0 + b1) // 2
        g = self.nm["grid"]
        j = round((mid - g["track_y0_nm"]) / g["track_pitch_y_nm"])
        mid = g["track_y0_nm"] + j * g["track_pitch_y_nm"]
        return {"lower": (b0 + d, b0 + d + py), "upper": (b1 - d - py, b1 - d),
                "middle": (mid - px // 2, mid + px // 2)}

    def track_x(self, i: int) -> int:
        return self.nm["grid"]["track_x0_nm"] + i * self.nm["grid"]["track_pitch_x_nm"]

    def track_y(self, j: int) -> int:
        return self.nm["grid"]["track_y0_nm"] + j * self.nm["grid"]["track_pitch_y_nm"]


def check_device(rules: Rules, model: str, w_um: float, l_um: float) -> None:
    """Refuse a device the template does not allow: unknown model, L or W below minimum."""
    if model not in rules.raw["devices"]["allowed"]:
        raise RuleError(f"{rules.path}: devices.allowed has no {model}")
    if l_um * 1000 < rules.nm["devices"]["min_l_nm"] - 1e-6:
        raise RuleError(f"{model}: L {l_um} um is under devices.min_l_um")
    if w_um * 1000 < rules.nm["devices"]["min_w_nm"] - 1e-6:
        raise RuleError(f"{model}: W {w_um} um is under devices.min_w_um "
                        f"({rules.raw['devices']['min_w_um']} um), below which an nfet extracts as "
                        "sky130_fd_pr__special_nfet_01v8")


def load(path: str | Path = DEFAULT) -> Rules:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise RuleError(f"{path}: cannot read ({e.strerror})") from e
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise RuleError(f"{path}: not TOML ({e})") from e
    nm: dict[str, dict] = {}
    grid_nm = None
    if isinstance(raw.get("grid"), dict) and isinstance(raw["grid"].get("manufacturing_um"), (int, float)):
        grid_nm = _nm(raw["grid"]["manufacturing_um"], f"{path}: grid.manufacturing_um")
    for sec, keys in SCHEMA.items():
        if not isinstance(raw.get(sec), dict):
            raise RuleError(f"{path}: missing section [{sec}]")
        nm[sec] = {}
        for key, kind in keys.items():
            where = f"{path}: {sec}.{key}"
            if key not in raw[sec]:
                raise RuleError(f"{where} is missing")
            v = raw[sec][key]
            nm_key = key.removesuffix("_um") + "_nm"
            g = grid_nm if (kind in ("um", "list_um") and key != "manufacturing_um") else 1
            if kind == "um":
                if isinstance(v, bool) or not isinstance(v, (int, float)) or v < 0:
                    raise RuleError(f"{where}: want a length in um, got {v!r}")
                nm[sec][nm_key] = _nm(v, where, g)
            elif kind == "list_um":
                if (not isinstance(v, list) or len(v) != 2
                        or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in v)
                        or v[0] >= v[1]):
                    raise RuleError(f"{where}: want [low, high] in um, got {v!r}")
                nm[sec][nm_key] = tuple(_nm(x, where, g) for x in v)
            elif kind == "int":
                if isinstance(v, bool) or not isinstance(v, int) or v <= 0:
                    raise RuleError(f"{where}: want a positive whole number, got {v!r}")
            elif kind == "str":
                if not isinstance(v, str) or not v:
                    raise RuleError(f"{where}: want a name, got {v!r}")
            elif kind == "list_str":
                if not isinstance(v, list) or not v or not all(isinstance(x, str) for x in v):
                    raise RuleError(f"{where}: want a list of names, got {v!r}")
            elif kind == "layer":
                if (not isinstance(v, list) or len(v) != 2
                        or not all(isinstance(x, int) and not isinstance(x, bool) and x >= 0 for x in v)):
                    raise RuleError(f"{where}: want [layer, datatype], got {v!r}")
    rules = Rules(path=path, raw=raw, nm=nm)
    _consistent(rules)
    return rules


def _consistent(r: Rules) -> None:
    """Relations that must hold between entries of the table."""
    p = r.path
    site, grid, floorplan, kit = r.nm["site"], r.nm["grid"], r.nm["floorplan"], r.nm["kit"]
    if site["height_nm"] != r.raw["site"]["tracks"] * grid["track_pitch_y_nm"]:
        raise RuleError(f"{p}: site.height_um is not site.tracks x grid.track_pitch_y_um")
    if site["width_nm"] != grid["track_pitch_x_nm"]:
        raise RuleError(f"{p}: site.width_um differs from grid.track_pitch_x_um")
    if r.nm["devices"]["min_w_nm"] < kit["special_nfet_below_nm"]:
        raise RuleError(f"{p}: devices.min_w_um under 0.42 um: an nfet there extracts as "
                        "sky130_fd_pr__special_nfet_01v8")
    b0, b1 = floorplan["band_y_nm"]
    want = 2 * r.nm["flare"]["flare_d_nm"] + 2 * r.nm["poly"]["pad_y_nm"] + kit["poly_space_nm"]
    if b1 - b0 != want:
        raise RuleError(f"{p}: floorplan.band_y_um is {b1 - b0} nm high; 2 d + 2 pad_y + poly_space "
                        f"= {want} nm, the height of two pad rows")
    if floorplan["ndiff_y_nm"][1] != b0 or floorplan["pdiff_y_nm"][0] != b1:
        raise RuleError(f"{p}: floorplan.band_y_um must run from the n-diffusion top to the p-diffusion bottom")
    if r.nm["poly"]["pad_y_nm"] != kit["licon_nm"] + 2 * kit["poly_licon_enc_nm"]:
        raise RuleError(f"{p}: poly.pad_y_um is not licon + 2 x poly_licon_enc (licon.8)")
    if r.nm["pins"]["landing_nm"] != kit["mcon_nm"] + 2 * kit["met1_mcon_enc_nm"]:
        raise RuleError(f"{p}: pins.landing_um is not mcon + 2 x met1_mcon_enc (m1.5)")
    if r.nm["platform"]["tapcell_distance_nm"] > site["tap_distance_nm"]:
        raise RuleError(f"{p}: platform.tapcell_distance_um is over site.tap_distance_um, the kit's latch-up spacing")
    wy = r.nm["well"]["well_y_nm"]
    low = floorplan["ndiff_y_nm"][1] + kit["nwell_ndiff_space_nm"]
    high = floorplan["pdiff_y_nm"][0] - kit["nwell_pdiff_enc_nm"]
    if not low <= wy <= high:
        raise RuleError(f"{p}: well.well_y_um must lie >= kit.nwell_ndiff_space_um above n-diffusion "
                        "and >= kit.nwell_pdiff_enc_um below p-diffusion")
