SITES = 3


def draw(c):
    half_li1 = c.half_li1
    n = c.mos("n", at=2, w_um=0.42)
    p = c.mos("p", at=2, w_um=1.05)

    # pad moved left over the source column, where no li1 crosses the band
    g = c.gate(at=3, pads=[("lower", -0.23)])
    c.to_rail(n, "sd0")
    c.to_rail(p, "sd0")

    # A: pad cover run left to track 0
    px0, py0, px1, py1 = c.span(g, "pad_lower")
    c.li(c.x(0) - half_li1, c.y(4) - half_li1, px1, py1)

    # Y: n and p drains joined, widened to track 2
    nx0, ny0, _, _ = c.span(n, "sd1")
    _, _, _, qy1 = c.span(p, "sd1")
    c.li(nx0, ny0, c.x(2) + half_li1, qy1)

    c.pin("A", 0, 4, "INPUT")
    c.pin("Y", 2, 5, "OUTPUT")
