from __future__ import annotations

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ..rules import Rules, RuleError

LIB = "pt_ck12"


def box(layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Rect:
    if x0 >= x1 or y0 >= y1:
        raise RuleError(f"empty {layer} box ({x0}, {y0}, {x1}, {y1}) nm")
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net)


def _vinst(name, cellname, elements, size, pins=None, params=None):
    return VirtualInstance(name=name, libname=LIB, cellname=cellname, xy=np.array([0, 0]),
                           native_elements={f"e{i}": e for i, e in enumerate(elements)},
                           shape=None, pitch=None, unit_size=np.array(size), pins=pins or {},
                           transform="R0", params=params)


def _template(name, bbox_fn, build_fn):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None, netmap=None):
        elements, pins = build_fn(params)
        bb = bbox_fn(params)
        v = _vinst(name, name or "prim", elements, bb[1] - bb[0], pins, params)
        v.transform = transform
        return v
    return UserDefinedTemplate(bbox_func=bbox_fn, pins_func=lambda p: build_fn(p)[1],
                               generate_func=generate, name=name)


def licon_column(r: Rules, y0: int, y1: int, enc: int) -> list[tuple[int, int]]:
    """y spans of licons centred in [y0, y1], spacing licon_space, end enclosure `enc`."""
    k = r.nm["kit"]
    c, s = k["licon_nm"], k["licon_space_nm"]
    n = (y1 - y0 - 2 * enc + s) // (c + s)
    if n < 1:
        raise RuleError(f"no room for a licon in {y1 - y0} nm")
    span = n * c + (n - 1) * s
    lo = (y0 + y1 - span) // 2
    lo -= lo % r.grid
    return [(lo + i * (c + s), lo + i * (c + s) + c) for i in range(n)]


def diff_span(r: Rules, kind: str, w: int) -> tuple[int, int]:
    """y span of a finger of width w: n anchored at the bottom of its floorplan row, p at the top."""
    lo, hi = r.nm["floorplan"]["ndiff_y_nm" if kind == "n" else "pdiff_y_nm"]
    if w > hi - lo:
        raise RuleError(f"{kind} finger W {w} nm is wider than the floorplan row ({hi - lo} nm): use fingers")
    if w < r.nm["devices"]["min_w_nm"]:
        raise RuleError(f"{kind} finger W {w} nm is under devices.min_w_um, below which an nfet extracts "
                        "as sky130_fd_pr__special_nfet_01v8")
    return (lo, lo + w) if kind == "n" else (hi - w, hi)


def sd_pitch(r: Rules) -> int:
    """Gate centre to S/D contact centre: L/2 + gap + licon/2; equals half a site."""
    p = r.nm["poly"]["gate_l_nm"] // 2 + r.nm["poly"]["sd_licon_gap_nm"] + r.nm["kit"]["licon_nm"] // 2
    if 2 * p != r.nm["site"]["width_nm"]:
        raise RuleError("gate-to-contact pitch is not half a site")
    return p


def frame_template(r: Rules) -> UserDefinedTemplate:
    def bbox(p):
        return np.array([[0, 0], [p["sites"] * r.nm["site"]["width_nm"], r.nm["site"]["height_nm"]]])

    def build(p):
        width = p["sites"] * r.nm["site"]["width_nm"]
        height = r.nm["site"]["height_nm"]
        wy = r.nm["well"]["well_y_nm"]
        overhang = r.nm["well"]["nwell_overhang_nm"]
        half_met1_rail = r.nm["rails"]["met1_width_nm"] // 2
        half_li1_rail = r.nm["rails"]["li1_width_nm"] // 2
        half_mcon = r.nm["kit"]["mcon_nm"] // 2
        e = [box("boundary", 0, 0, width, height), box("areaid_sc", 0, 0, width, height),
             box("nwell", -overhang, wy, width + overhang, height, "VPWR" if p["kind"] == "tap" else "VPB")]
        if p["kind"] == "logic":
            e += [box("nsdm", 0, 0, width, wy), box("psdm", 0, wy, width, height)]
        elif p["kind"] == "tap":
            # reversed round well_y, but each rail keeps the logic cells' implant for `clear`, so
            # taps in neighbouring rows may meet corner to corner (the kit's tap does the same)
            clear = r.nm["well"]["tap_implant_clear_nm"]
            e += [box("nsdm", 0, 0, width, clear), box("psdm", 0, clear, width, wy - clear),
                  box("nsdm", 0, wy + clear, width, height - clear),
                  box("psdm", 0, height - clear, width, height)]
        else:
            raise RuleError(f"frame kind {p['kind']!r}")
        for y, net in ((0, "VGND"), (height, "VPWR")):
            e += [box("met1", 0, y - half_met1_rail, width, y + half_met1_rail, net),
                  box("li1", 0, y - half_li1_rail, width, y + half_li1_rail, net)]
            for i in range(p["sites"]):
                x = r.track_x(i)
                e.append(box("mcon", x - half_mcon, y - half_mcon, x + half_mcon, y + half_mcon, net))
        return e, {}
    return _template("frame", bbox, build)


def mos_template(r: Rules) -> UserDefinedTemplate:
    """params: kind "n"|"p", w (nm, every finger), fingers. Origin at the first S/D column's x.
    One width a row: a width change at a shared contact, at the 0.46 um contacted pitch, leaves
    poly.7 or poly.4 short, so rows of two widths meet through a join.
    Pins sd0..sdN: the li1 over each S/D column (for routing)."""
    pitch = sd_pitch(r)
    k = r.nm["kit"]
    half_licon = k["licon_nm"] // 2
    dext = half_licon + k["diff_licon_enc_nm"]           # diffusion past the outer contact centre
    if pitch - r.nm["poly"]["gate_l_nm"] // 2 + dext < k["diff_past_poly_nm"]:
        raise RuleError("an outer finger's diffusion ends short of diff_past_poly_um (poly.7)")

    def bbox(p):
        n = p["fingers"]
        return np.array([[-dext, 0], [2 * n * pitch + dext, r.nm["site"]["height_nm"]]])

    def build(p):
        kind, n = p["kind"], p["fingers"]
        if n < 1:
            raise RuleError(f"{kind} row of {n} fingers")
        y0, y1 = diff_span(r, kind, p["w"])
        e = [box("diff", -dext, y0, 2 * n * pitch + dext, y1)]
        pins = {}
        for s in range(n + 1):
            x = 2 * s * pitch
            spans = licon_column(r, y0, y1, k["diff_licon_enc_end_nm"])
            for c0, c1 in spans:
                e.append(box("licon", x - half_licon, c0, x + half_licon, c1))
            li = box("li1", x - half_licon, spans[0][0] - k["li1_licon_enc_nm"],
                     x + half_licon, spans[-1][1] + k["li1_licon_enc_nm"])
            e.append(li)
            pins[f"sd{s}"] = Pin(xy=li.xy, layer=["li1", "pin"], netname=f"sd{s}")
        return e, pins
    return _template("mos", bbox, build)


def join_template(r: Rules) -> UserDefinedTemplate:
    """params: kind, w_left, w_right (nm), sites, dx (nm). Diffusion from the last S/D column
    of one finger row to the first S/D column of the next, `sites` to its right, with no gate
    between. Origin at the left column. Where the widths differ the diffusion jogs at the middle
    (moved by dx); both jog corners must keep flare_d_um from the gates beside the two columns,
    which also keeps poly.7 on the wide side and poly.4 on the narrow one."""
    pitch = sd_pitch(r)
    edge = pitch - r.nm["poly"]["gate_l_nm"] // 2        # S/D column to its gate's near edge
    d = r.nm["flare"]["flare_d_nm"]
    k = r.nm["kit"]
    dext = k["licon_nm"] // 2 + k["diff_licon_enc_nm"]

    def bbox(p):
        return np.array([[0, 0], [p["sites"] * r.nm["site"]["width_nm"], r.nm["site"]["height_nm"]]])

    def build(p):
        if p["sites"] < 1:
            raise RuleError(f"a join spans at least one site, got {p['sites']}")
        span = p["sites"] * r.nm["site"]["width_nm"]
        jog = span // 2 + p["dx"]
        (ly0, ly1), (ry0, ry1) = diff_span(r, p["kind"], p["w_left"]), diff_span(r, p["kind"], p["w_right"])
        # the wider row's own diffusion runs dext past its column and may carry the corner further
        if p["w_left"] > p["w_right"]:
            corner = max(jog, dext)
        elif p["w_left"] < p["w_right"]:
            corner = min(jog, span - dext)
        else:
            corner = None
        if corner is not None:
            for side, gap in (("left", corner + edge), ("right", span + edge - corner)):
                if gap < d:
                    raise RuleError(f"diffusion jog {gap} nm from the {side} gate, under flare.flare_d_um ({d} nm)")
        return [box("diff", 0, ly0, jog, ly1), box("diff", jog, ry0, span, ry1)], {}
    return _template("join", bbox, build)


def gate_template(r: Rules) -> UserDefinedTemplate:
    """params: pads [(position, dx nm)], position lower|middle|upper; split (optional).
    Origin at the gate centre x. Poly runs from the n end-cap to the p end-cap, or, split,
    from the n end-cap to the lower pad and from the upper pad to the p end-cap.
    Pins pad_<position>: the li1 cover."""
    k, po = r.nm["kit"], r.nm["poly"]
    half_gate = po["gate_l_nm"] // 2
    cap = r.nm["flare"]["endcap_nm"]
    y_lo = r.nm["floorplan"]["ndiff_y_nm"][0] - cap
    y_hi = r.nm["floorplan"]["pdiff_y_nm"][1] + cap
    rows = r.pad_rows()
    half_licon = k["licon_nm"] // 2

    def bbox(p):
        return np.array([[-po["pad_x_nm"], y_lo], [po["pad_x_nm"], y_hi]])

    def build(p):
        if p.get("split"):
            # a transmission gate: the n gate ends in its lower-row pad and the p gate in its
            # upper-row pad, poly.2 apart
            if sorted(pos for pos, _ in p["pads"]) != ["lower", "upper"]:
                raise RuleError("a split gate takes one lower and one upper pad")
            e = [box("poly", -half_gate, y_lo, half_gate, rows["lower"][1]),
                 box("poly", -half_gate, rows["upper"][0], half_gate, y_hi)]
        else:
            e = [box("poly", -half_gate, y_lo, half_gate, y_hi)]
        pins = {}
        for pos, dx in p["pads"]:
            if pos not in rows:
                raise RuleError(f"pad position {pos!r}: want one of {sorted(rows)}")
            y0, y1 = rows[pos]
            half_pad = (po["pad_y_nm"] if pos == "middle" else po["pad_x_nm"]) // 2
            if abs(dx) - half_pad >= half_gate:
                raise RuleError(f"pad offset {dx} nm leaves the pad apart from its gate")
            yc = (y0 + y1) // 2
            e.append(box("poly", dx - half_pad, y0, dx + half_pad, y1))
            e.append(box("licon", dx - half_licon, yc - half_licon, dx + half_licon, yc + half_licon))
            cov = box("li1", dx - half_licon - k["li1_licon_enc_nm"], yc - half_licon,
                      dx + half_licon + k["li1_licon_enc_nm"], yc + half_licon)
            e.append(cov)
            pins[f"pad_{pos}"] = Pin(xy=cov.xy, layer=["li1", "pin"], netname=f"pad_{pos}")
        return e, pins
    return _template("gate", bbox, build)


def npc_strip(r: Rules, width: int) -> Rect:
    """One npc strip across the cell over every pad position (npc.2 forbids separate pieces)."""
    rows = r.pad_rows()
    half_licon = r.nm["kit"]["licon_nm"] // 2
    enc = r.nm["kit"]["npc_licon_enc_nm"]
    centres = [(a + b) // 2 for a, b in rows.values()]
    return box("npc", 0, min(centres) - half_licon - enc, width, max(centres) + half_licon + enc)


def welltap_template(r: Rules) -> UserDefinedTemplate:
    """A p-tap under VGND and an n-tap under VPWR in one tap column at x = origin."""
    k = r.nm["kit"]
    height = r.nm["site"]["height_nm"]
    wy, clear = r.nm["well"]["well_y_nm"], r.nm["well"]["tap_implant_clear_nm"]
    enc = k["implant_diff_enc_nm"]
    half_licon, half_tap = k["licon_nm"] // 2, k["tap_width_nm"] // 2
    half_li1_rail = r.nm["rails"]["li1_width_nm"] // 2

    def bbox(p):
        return np.array([[-half_tap, 0], [half_tap, height]])

    def build(p):
        e = []
        # each tap inside its implant block less enclosure (frame kind "tap")
        ranges = [((clear + enc, wy - clear - enc), "VGND", 0),
                  ((wy + clear + enc, height - clear - enc), "VPWR", height)]
        for (y0, y1), net, rail in ranges:
            spans = licon_column(r, y0, y1, k["tap_licon_enc_nm"])
            t0, t1 = spans[0][0] - k["tap_licon_enc_nm"], spans[-1][1] + k["tap_licon_enc_nm"]
            e.append(box("tap", -half_tap, t0, half_tap, t1, net))
            for a, b in spans:
                e.append(box("licon", -half_licon, a, half_licon, b, net))
            lo = spans[0][0] - k["li1_licon_enc_nm"]
            hi = spans[-1][1] + k["li1_licon_enc_nm"]
            e.append(box("li1", -half_licon, min(lo, rail - half_li1_rail),
                         half_licon, max(hi, rail + half_li1_rail), net))
        return e, {}
    return _template("welltap", bbox, build)
