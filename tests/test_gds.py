import klayout.db as db
from laygo2.object.database import Design
from laygo2.object.physical import Text

from pulsetread import rules
from pulsetread.layout import gds
from pulsetread.layout.templates import box


def test_one_rect_per_layer_round_trip(tmp_path):
    r = rules.load()
    d = Design(name="nokit_probe", libname="pt_ck12")
    want = {}
    for i, name in enumerate(sorted(r.raw["layers"])):
        x0, y0 = 5 * i - 1000, 3 * i - 7          # unequal, negative and odd nm
        x1, y1 = x0 + 171 + i, y0 + 333 + 2 * i
        d.append(box(name, x0, y0, x1, y1))
        want[tuple(r.raw["layers"][name])] = (x0, y0, x1, y1)
    d.append(Text(xy=[230, 1530], layer=["li1_label", "drawing"], text="A"))
    path = gds.write("nokit_probe", d, r, tmp_path / "probe.gds")

    ly = db.Layout()
    ly.read(str(path))
    assert ly.dbu == 0.001
    cell = ly.cell("nokit_probe")
    got, texts = {}, []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in cell.shapes(li).each():
            if s.is_text():
                texts.append((info.layer, info.datatype, s.text_string, s.text_trans.disp.x, s.text_trans.disp.y))
            else:
                b = s.bbox()
                assert (info.layer, info.datatype) not in got, "one rectangle per layer"
                got[(info.layer, info.datatype)] = (b.left, b.bottom, b.right, b.top)
    assert got == want
    assert texts == [(67, 5, "A", 230, 1530)]


def test_unknown_layer_is_an_error(tmp_path):
    import pytest
    from pulsetread.rules import RuleError
    r = rules.load()
    d = Design(name="nokit_probe", libname="pt_ck12")
    d.append(box("nokit_layer", 0, 0, 10, 10))
    with pytest.raises(RuleError, match="layers.nokit_layer"):
        gds.write("nokit_probe", d, r, tmp_path / "x.gds")
