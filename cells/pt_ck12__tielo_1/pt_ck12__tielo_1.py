SITES = 3


def draw(c):
    half_li1 = c.half_li1
    n = c.mos("n", at=2, w_um=0.42)
    p = c.mos("p", at=2, w_um=0.42)
    g = c.gate(at=3, pads=[("upper", 0.23)])
    c.to_rail(n, "sd0")
    c.to_rail(p, "sd0")

    # hold: p drain straight down into the pad under its column
    x0, _, x1, y1 = c.span(p, "sd1")
    _, pad_bottom, _, _ = c.span(g, "pad_upper")
    c.li(x0, pad_bottom, x1, y1)

    # LO: n drain widened to track 2, up to the pin's track
    x0, y0, _, _ = c.span(n, "sd1")
    c.li(x0, y0, c.x(2) + half_li1, c.y(2) + half_li1)
    c.pin("LO", 2, 2, "OUTPUT")
