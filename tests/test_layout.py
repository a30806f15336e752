import shutil

import klayout.db as db
import pytest

from pulsetread import rules
from pulsetread.layout import build, gds, lef

R = rules.load()
CELLS = build.cell_names()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    res = {}
    for name in CELLS:
        c = build.build_cell(name, R)
        path = gds.write(name, c.design, R, out / f"{name}.gds")
        ly = db.Layout()
        ly.read(str(path))
        res[name] = (c, ly, ly.cell(name), path)
    return res


def region(ly, cell, lname):
    l, d = R.raw["layers"][lname]
    i = ly.find_layer(l, d)
    return db.Region() if i is None else db.Region(cell.begin_shapes_rec(i)).merged()


def test_library_cells_are_there():
    assert {"pt_ck12__tap_1", "pt_ck12__fill_1", "pt_ck12__clkinv_1", "pt_ck12__clkbuf_2",
            "pt_ck12__tiehi_1", "pt_ck12__tielo_1", "pt_ck12__fill_2", "pt_ck12__fill_4",
            "pt_ck12__fill_8"} <= set(CELLS)


def test_missing_source_fails_naming_it(tmp_path, capsys):
    (tmp_path / "cells" / "pt_ck12__nokit_1").mkdir(parents=True)
    shutil.copytree(rules.ROOT / "rules", tmp_path / "rules")
    with pytest.raises(build.BuildError, match=r"pt_ck12__nokit_1: no layout source cells/pt_ck12__nokit_1/pt_ck12__nokit_1\.py"):
        build.build_cell("pt_ck12__nokit_1", R, tmp_path)
    assert build.main(["pt_ck12__nokit_2"]) == 2
    assert "pt_ck12__nokit_2" in capsys.readouterr().err


def test_source_without_draw_fails(tmp_path):
    d = tmp_path / "cells" / "pt_ck12__nokit_3"
    d.mkdir(parents=True)
    (d / "pt_ck12__nokit_3.py").write_text("SITES = 1\n")
    with pytest.raises(build.BuildError, match="defines no draw"):
        build.build_cell("pt_ck12__nokit_3", R, tmp_path)


@pytest.mark.parametrize("name", CELLS)
def test_template(built, name):
    c, ly, cell, _ = built[name]
    bnd = region(ly, cell, "boundary").bbox()
    assert (bnd.left, bnd.bottom, bnd.top) == (0, 0, R.nm["site"]["height_nm"])
    assert bnd.right % R.nm["site"]["width_nm"] == 0
    assert bnd.right <= R.nm["site"]["max_cell_width_nm"]
    assert region(ly, cell, "areaid_sc").bbox() == bnd
    g = R.grid
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each():
            pts = [s.text_trans.disp] if s.is_text() else list(s.polygon.each_point_hull())
            assert all(p.x % g == 0 and p.y % g == 0 for p in pts), (name, s)
    nw = region(ly, cell, "nwell")
    assert nw.bbox().bottom == R.nm["well"]["well_y_nm"]


@pytest.mark.parametrize("name", CELLS)
def test_implants(built, name):
    c, ly, cell, _ = built[name]
    wy, clear = R.nm["well"]["well_y_nm"], R.nm["well"]["tap_implant_clear_nm"]
    n, p = region(ly, cell, "nsdm"), region(ly, cell, "psdm")
    if c.kind == "tap":           # implants reversed, each clear of well_y
        height = R.nm["site"]["height_nm"]
        assert _y_spans(p) == [(clear, wy - clear), (height - clear, height)]
        assert _y_spans(n) == [(0, clear), (wy + clear, height - clear)]
    else:
        assert (n.bbox().top, p.bbox().bottom) == (wy, wy)


def _y_spans(reg):
    return sorted((q.bbox().bottom, q.bbox().top) for q in reg.each())


@pytest.mark.parametrize("name", CELLS)
def test_pins_on_track_crossings(built, name):
    c, ly, cell, _ = built[name]
    li, mc, m1 = (region(ly, cell, x) for x in ("li1", "mcon", "met1"))
    gx, gy = R.nm["grid"]["track_pitch_x_nm"], R.nm["grid"]["track_pitch_y_nm"]
    for p in c.pins:
        x, y = p.xy
        assert (x - R.nm["grid"]["track_x0_nm"]) % gx == 0 and (y - R.nm["grid"]["track_y0_nm"]) % gy == 0
        pt = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        assert not (li & pt).is_empty() and not (mc & pt).is_empty() and not (m1 & pt).is_empty(), p


def test_lef_pins_hold_li1_and_met1(built, tmp_path):
    _, _, _, path = built["pt_ck12__clkinv_1"]
    text = lef.macro(path, "pt_ck12__clkinv_1", R, {"A": "INPUT", "Y": "OUTPUT"}, "CORE")
    pin_a = text[text.index("  PIN A"):text.index("  END A")]
    assert "LAYER li1" in pin_a and "LAYER met1" in pin_a
    vgnd = text[text.index("  PIN VGND"):text.index("  END VGND")]
    assert "USE GROUND" in vgnd and "SHAPE ABUTMENT" in vgnd and "RECT 0.000 -0.240 1.380 0.240" in vgnd


def test_lef_pin_takes_via_and_met2_joined_to_it_and_obs_keeps_the_rest(built, tmp_path):
    _, _, _, path = built["pt_ck12__clkinv_1"]
    ly = db.Layout()
    ly.read(str(path))
    cell = ly.top_cell()
    x, y = next((s.text_trans.disp.x, s.text_trans.disp.y) for s in cell.shapes(ly.find_layer(67, 5)).each()
                if s.text_string == "A")
    cell.shapes(ly.layer(*R.raw["layers"]["via"])).insert(db.Box(x - 75, y - 75, x + 75, y + 75))
    m2 = ly.layer(*R.raw["layers"]["met2"])
    cell.shapes(m2).insert(db.Box(x - 160, y - 130, x + 160, y + 130))
    cell.shapes(m2).insert(db.Box(100, 3000, 400, 3300))                 # joined to nothing
    out = tmp_path / "inv_met2.gds"
    ly.write(str(out))
    text = lef.macro(out, "pt_ck12__clkinv_1", R, {"A": "INPUT", "Y": "OUTPUT"}, "CORE")
    pin_a = text[text.index("  PIN A"):text.index("  END A")]
    obs = text[text.index("  OBS"):]
    m2_rect = f"RECT {(x - 160) / 1000:.3f} {(y - 130) / 1000:.3f} {(x + 160) / 1000:.3f} {(y + 130) / 1000:.3f} ;"
    assert "LAYER met2" in pin_a and m2_rect in pin_a and m2_rect not in obs
    assert "LAYER met2" in obs and "RECT 0.100 3.000 0.400 3.300 ;" in obs
    assert "RECT 0.100 3.000 0.400 3.300 ;" not in pin_a
    via_rect = f"RECT {(x - 75) / 1000:.3f} {(y - 75) / 1000:.3f} {(x + 75) / 1000:.3f} {(y + 75) / 1000:.3f} ;"
    assert "LAYER via" in pin_a and via_rect in pin_a and "LAYER via" not in obs


def test_mux_gclk_pin_holds_its_met2_pad(built):
    _, _, _, path = built["pt_ck12__clkmux2_1"]
    text = lef.macro(path, "pt_ck12__clkmux2_1", R, {p: "INPUT" for p in ("CLK0", "CLK1", "SEL", "RESET_B")}
                     | {"GCLK": "OUTPUT"}, "CORE")
    gclk = text[text.index("  PIN GCLK"):text.index("  END GCLK")]
    obs = text[text.index("  OBS"):]
    pad = "RECT 14.305 3.440 14.675 3.755 ;"        # the pad over the wire's corner on track 10
    assert pad in gclk and pad not in obs
    assert "RECT 14.415 3.495 14.565 3.645 ;" in gclk     # its via, for a router's via.2 spacing
    assert "LAYER via" in obs                            # the vias of the nets that are no pin


def test_lef_errors(built, tmp_path):
    _, _, _, path = built["pt_ck12__clkinv_1"]
    with pytest.raises(lef.LefError, match="no GDS"):
        lef.macro(tmp_path / "nokit.gds", "pt_ck12__clkinv_1", R, {}, "CORE")
    with pytest.raises(lef.LefError, match="not a pin of the cell source"):
        lef.macro(path, "pt_ck12__clkinv_1", R, {"A": "INPUT"}, "CORE")
    with pytest.raises(lef.LefError, match="has no label"):
        lef.macro(path, "pt_ck12__clkinv_1", R, {"A": "INPUT", "Y": "OUTPUT", "Z": "INPUT"}, "CORE")
    # a label moved off its li1
    bad = _relabel(path, tmp_path, (67, 5), "A", "A", (700, 2400))
    with pytest.raises(lef.LefError, match="label A .* has no li1 under it"):
        lef.macro(bad, "pt_ck12__clkinv_1", R, {"A": "INPUT", "Y": "OUTPUT"}, "CORE")


def test_wider_than_max_refused():
    from pulsetread.layout.cell import Cell
    from pulsetread.rules import RuleError
    sites = R.nm["site"]["max_cell_width_nm"] // R.nm["site"]["width_nm"]
    Cell(name="pt_ck12__nokit_w", sites=sites, rules=R)           # 59 sites = 27.14 um
    with pytest.raises(RuleError, match="max_cell_width_um"):
        Cell(name="pt_ck12__nokit_w", sites=sites + 1, rules=R)   # 60 sites = 27.60 um


def test_split_gate_has_stacked_pads_poly2_apart(tmp_path):
    """A transmission-gate column: n and p gates on different nets, stacked pads."""
    from pulsetread.layout.cell import Cell
    from pulsetread.rules import RuleError
    c = Cell(name="pt_ck12__nokit_tg", sites=3, rules=R)
    c.mos("n", at=2, w_um=0.42)
    c.mos("p", at=2, w_um=0.84)
    c.gate(at=3, pads=[("lower", 0.0), ("upper", 0.0)], split=True)
    path = gds.write(c.name, c.finish().design, R, tmp_path / "tg.gds")
    ly = db.Layout()
    ly.read(str(path))
    poly = region(ly, ly.cell(c.name), "poly")
    assert poly.count() == 2
    lower, upper = sorted((p.bbox() for p in poly.each()), key=lambda b: b.bottom)
    assert upper.bottom - lower.top == R.nm["kit"]["poly_space_nm"]
    with pytest.raises(RuleError, match="one lower and one upper pad"):
        Cell(name="pt_ck12__nokit_tg2", sites=3, rules=R).gate(at=3, pads=[("middle", 0.0)], split=True)


def _relabel(path, tmp_path, layer, old, new_text, new_xy=None):
    """A copy of a GDS with one label renamed or moved, or (new_text None) removed."""
    ly = db.Layout()
    ly.read(str(path))
    cell = ly.top_cell()
    i = ly.find_layer(*layer)
    for s in list(cell.shapes(i).each()):
        if s.text_string == old:
            if new_text is None:
                s.delete()
            else:
                xy = new_xy or (s.text_trans.disp.x, s.text_trans.disp.y)
                s.text = db.Text(new_text, db.Trans(*xy))
    out = tmp_path / f"relabel_{old}_{new_text}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("layer, old, new, message", [
    ((67, 5), "Y", "A", "a signal label stands twice"),
    ((68, 5), "VPWR", "VDD", "VDD is not one supply pin"),
    ((68, 5), "VGND", None, "no VGND label"),
])
def test_lef_label_errors(built, tmp_path, layer, old, new, message):
    _, _, _, path = built["pt_ck12__clkinv_1"]
    bad = _relabel(path, tmp_path, layer, old, new)
    with pytest.raises(lef.LefError, match=message):
        lef.macro(bad, "pt_ck12__clkinv_1", R, {"A": "INPUT", "Y": "OUTPUT"}, "CORE")


@pytest.mark.parametrize("name", CELLS)
def test_edge_margins_let_cells_abut(built, name):
    """Half of each kit spacing stays inside the cell's left and right edges, so any two
    cells abut in any order and flip (signoff's abutment check runs the pairs)."""
    c, ly, cell, _ = built[name]
    width = c.width
    k = R.nm["kit"]
    half_rail = R.nm["rails"]["li1_width_nm"] // 2
    height = R.nm["site"]["height_nm"]
    for lname, half in (("diff", k["diff_space_nm"] // 2), ("tap", k["diff_space_nm"] // 2),
                        ("poly", k["poly_space_nm"] // 2), ("li1", k["li1_space_nm"] // 2)):
        reg = region(ly, cell, lname)
        if lname == "li1":                            # the li1 rails run across the edges
            reg -= (db.Region(db.Box(-width, -half_rail, 2 * width, half_rail))
                    + db.Region(db.Box(-width, height - half_rail, 2 * width, height + half_rail)))
        for poly in reg.each():
            b = poly.bbox()
            assert b.left >= half and b.right <= width - half, (name, lname, b)
    for poly in region(ly, cell, "poly").each():
        b = poly.bbox()
        assert b.bottom >= k["poly_space_nm"] // 2 and b.top <= height - k["poly_space_nm"] // 2


def test_finger_row_limits():
    from pulsetread.layout.cell import Cell
    from pulsetread.rules import RuleError
    c = Cell(name="pt_ck12__nokit_rows", sites=4, rules=R)
    c.mos("n", at=2, w_um=0.84)                      # the whole n row
    with pytest.raises(RuleError, match="wider than the floorplan row"):
        c.mos("n", at=2, w_um=0.845)
    with pytest.raises(RuleError, match="special_nfet"):
        c.mos("n", at=2, w_um=0.415)
    with pytest.raises(RuleError, match="0 fingers"):
        c.mos("p", at=2, w_um=0.84, fingers=0)


@pytest.mark.parametrize("side", [-1, 1])
def test_joined_rows_jog_keeps_flare_d(tmp_path, side):
    """Rows of two widths joined one site apart: a jog corner exactly flare_d from a gate
    is drawn there; 5 nm nearer is refused; no gate may sit on the joined diffusion."""
    from pulsetread.layout.cell import Cell
    from pulsetread.layout.templates import sd_pitch
    from pulsetread.rules import RuleError
    d = R.nm["flare"]["flare_d_nm"]
    middle = R.nm["site"]["width_nm"] // 2 + sd_pitch(R) - R.nm["poly"]["gate_l_nm"] // 2
    slack = side * (middle - d)                          # jog offset that puts a corner at d

    c = Cell(name="pt_ck12__nokit_jog", sites=6, rules=R)
    a = c.mos("p", at=2, w_um=1.05)
    b = c.mos("p", at=6, w_um=0.84, fingers=2)
    c.join(a, b, dx_um=slack / 1000)
    for at in (3, 7, 9):
        c.gate(at=at, pads=[("upper" if at == 7 else "lower", 0.0)])
    path = gds.write(c.name, c.finish().design, R, tmp_path / "jog.gds")
    ly = db.Layout()
    ly.read(str(path))
    diff = region(ly, ly.cell(c.name), "diff")
    poly = region(ly, ly.cell(c.name), "poly")
    lo, hi = diff.bbox().left, diff.bbox().right
    corners = [p for piece in diff.each() for p in piece.each_point_hull() if lo < p.x < hi]
    assert len(corners) == 2
    assert min(_distance(p, e) for p in corners for e in poly.edges()) == d

    with pytest.raises(RuleError, match="flare_d_um"):
        c.join(a, b, dx_um=(slack + side * R.grid) / 1000)
    c2 = Cell(name="pt_ck12__nokit_jog2", sites=6, rules=R)
    c2.join(c2.mos("n", at=2, w_um=0.42), c2.mos("n", at=6, w_um=0.42, fingers=2))
    c2.gate(at=5, pads=[("lower", 0.0)])
    with pytest.raises(RuleError, match="gate column 5 lies on the diffusion joined"):
        c2.finish()


def _distance(p, e):
    """Euclidean distance from point p to edge e, nm."""
    dx, dy = e.p2.x - e.p1.x, e.p2.y - e.p1.y
    u = max(0.0, min(1.0, ((p.x - e.p1.x) * dx + (p.y - e.p1.y) * dy) / (dx * dx + dy * dy)))
    return ((p.x - e.p1.x - u * dx) ** 2 + (p.y - e.p1.y - u * dy) ** 2) ** 0.5


def test_via_landing_and_wire_follow_the_rule_table():
    """A landing is long (m1.5) along its wire and narrow (m1.4) across; a wire is the kit's
    minimum width with square ends; a slanted segment or an unknown direction is refused."""
    from pulsetread.layout.cell import Cell
    from pulsetread.rules import RuleError
    k = R.nm["kit"]
    m = k["mcon_nm"] // 2
    end, side = m + k["met1_mcon_enc_nm"], m + k["met1_mcon_enc_side_nm"]
    h = k["met1_width_nm"] // 2
    c = Cell(name="pt_ck12__nokit_m1", sites=4, rules=R)
    before = len(gds.shapes(c.design)[0])
    c.via(690, 1530)
    c.via(1610, 2890, "y")
    c.wire((690, 1530), (1610, 1530), (1610, 2890))
    assert gds.shapes(c.design)[0][before:] == [
        ("mcon", 690 - m, 1530 - m, 690 + m, 1530 + m),
        ("met1", 690 - end, 1530 - side, 690 + end, 1530 + side),
        ("mcon", 1610 - m, 2890 - m, 1610 + m, 2890 + m),
        ("met1", 1610 - side, 2890 - end, 1610 + side, 2890 + end),
        ("met1", 690 - h, 1530 - h, 1610 + h, 1530 + h),
        ("met1", 1610 - h, 1530 - h, 1610 + h, 2890 + h)]
    with pytest.raises(RuleError, match="along x or y"):
        c.via(690, 1530, "z")
    with pytest.raises(RuleError, match="not Manhattan"):
        c.wire((690, 1530), (1150, 1530 + R.grid))


def _gate_columns_of(poly, columns):
    """Per merged poly polygon, the gate-column x centres it reaches."""
    return [[x for x in columns if p.bbox().left <= x <= p.bbox().right] for p in poly.each()]


def _poly_reach(name, built, extra=None):
    c, ly, cell, _ = built[name]
    half = R.nm["site"]["width_nm"] // 2
    columns = sorted(g * half for g in c.gate_columns)
    poly = region(ly, cell, "poly")
    if extra is not None:
        poly = (poly + extra(columns)).merged()
    return _gate_columns_of(poly, columns)


@pytest.mark.parametrize("name", [n for n in CELLS if build.build_cell(n, R).has_gates])
def test_poly_stays_in_its_gate_column(built, name):
    """No poly bar joins gates: each poly polygon reaches exactly one gate column, also where
    a pad leans toward the next column."""
    reach = _poly_reach(name, built)
    assert reach and all(len(r) == 1 for r in reach), (name, reach)


def test_poly_bar_between_gate_columns_is_caught(built):
    """The check above on clkdiv2 with a 30 nm poly bar from A's gate to B's (0.46 um apart)."""
    def bar(columns):
        return db.Region(db.Box(columns[0], 1800, columns[1], 1830))
    reach = _poly_reach("pt_ck12__clkdiv2_1", built, bar)
    assert sorted(len(r) for r in reach)[-1] == 2


def test_undrawn_cells_stand_in_pending():
    rows = {line.split()[0]: line for line in (rules.ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    for name in build.undrawn():
        assert (rules.ROOT / "cells" / name / f"{name}.cdl").is_file(), name
        assert f"plan:cell:{name}" in rows, f"{name} has no layout source and no pending row"
        assert "layout" in rows[f"plan:cell:{name}"]
    assert not set(build.undrawn()) & set(CELLS)


def width_limit_sites(r) -> int:
    """Free sites between two taps of a middle row: tapcell puts taps twice its distance apart,
    on the site grid, and each tap takes one site."""
    site = r.nm["site"]["width_nm"]
    return 2 * r.nm["platform"]["tapcell_distance_nm"] // site - 1


def test_width_limit_follows_the_tap_distance():
    limit = width_limit_sites(R)
    assert limit == 59
    c = build.Cell(name="pt_ck12__nokit_wide", sites=limit, rules=R)
    assert c.width == limit * R.nm["site"]["width_nm"]
    with pytest.raises(rules.RuleError, match="wider than site.max_cell_width_um"):
        build.Cell(name="pt_ck12__nokit_wider", sites=limit + 1, rules=R)


def test_width_limit_moves_with_the_tap_distance():
    import dataclasses
    nearer = dataclasses.replace(R, nm={**R.nm, "platform": {**R.nm["platform"], "tapcell_distance_nm": 13_000}})
    assert width_limit_sites(nearer) == 55
