SITES = 3


def draw(c):
    half_li1 = c.half_li1
    n = c.mos("n", at=2, w_um=0.42)
    p = c.mos("p", at=2, w_um=0.42)
    g = c.gate(at=3, pads=[("lower", 0.23)])
    c.to_rail(n, "sd0")
    c.to_rail(p, "sd0")

    # hold: n drain straight up into the pad over its column
    x0, y0, x1, _ = c.span(n, "sd1")
    _, _, _, pad_top = c.span(g, "pad_lower")
    c.li(x0, y0, x1, pad_top)

    # HI: p drain widened to track 2, down to the pin's track
    x0, _, _, y1 = c.span(p, "sd1")
    c.li(x0, c.y(9) - half_li1, c.x(2) + half_li1, y1)
    c.pin("HI", 2, 9, "OUTPUT")
