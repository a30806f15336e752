from pulsetread.layout.stages import buffer_input

SITES = 6


def draw(c):
    half_li1 = c.half_li1
    n1, p1 = buffer_input(c, 0.42, 1.05)
    n2 = c.mos("n", at=6, w_um=0.42, fingers=2)
    p2 = c.mos("p", at=6, w_um=0.88, fingers=2)

    # stage 1's pfet is wider, and a width change beside a gate fails poly.7 or poly.4, so
    # the stages sit one site apart on a joined diffusion
    c.join(n1, n2)
    c.join(p1, p2)
    c.gate(at=7, pads=[("upper", -0.04)])
    gb = c.gate(at=9, pads=[("upper", 0.04)])
    for sd in ("sd0", "sd2"):
        c.to_rail(n2, sd)
        c.to_rail(p2, sd)

    # n1: track 6 from the band run across both pads
    _, _, bx1, _ = c.span(gb, "pad_upper")
    c.li(c.x(0) - half_li1, c.y(6) - half_li1, bx1, c.y(6) + half_li1)

    # X: n drain out to track (4, 4), p drain out to track (4, 7)
    x0, y0, x1, _ = c.span(n2, "sd1")
    c.li(x0, y0, x1, c.y(4) + half_li1)
    c.li(x0, c.y(4) - half_li1, c.x(4) + half_li1, c.y(4) + half_li1)
    x0, _, x1, y1 = c.span(p2, "sd1")
    c.li(x0, c.y(7) - half_li1, x1, y1)
    c.li(x0, c.y(7) - half_li1, c.x(4) + half_li1, c.y(7) + half_li1)

    # pins, X's drains joined by its met1 landing since li1 would cross n1
    c.pin("A", 1, 4, "INPUT")
    c.pin("X", 4, 4, "OUTPUT", join=[(4, 7)])
