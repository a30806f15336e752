from pulsetread.layout.stages import buffer_input

SITES = 8


def draw(c):
    half_li1 = c.half_li1
    n1, p1 = buffer_input(c, 0.42, 1.05)
    n2 = c.mos("n", at=6, w_um=0.42, fingers=4)
    p2 = c.mos("p", at=6, w_um=0.84, fingers=4)

    # stage 1's pfet is wider, and a width change beside a gate fails poly.7 or poly.4, so
    # the stages sit one site apart on a joined diffusion
    c.join(n1, n2)
    c.join(p1, p2)

    # stage 2's pads alternate rows, as adjacent pads in one row would break poly.2
    stage2 = [c.gate(at=at, pads=[(pos, 0.0)])
              for at, pos in ((7, "upper"), (9, "lower"), (11, "upper"), (13, "lower"))]
    for sd in ("sd0", "sd2", "sd4"):
        c.to_rail(n2, sd)
        c.to_rail(p2, sd)

    # n1: track 6 from the band run across the upper pads
    _, _, ex1, _ = c.span(stage2[-1], "pad_lower")
    c.li(c.x(0) - half_li1, c.y(6) - half_li1, ex1, c.y(6) + half_li1)

    # n1: lower pads up to the track-6 run
    for g in stage2[1::2]:
        x0, y0, x1, _ = c.span(g, "pad_lower")
        xc = (x0 + x1) // 2
        c.li(xc - half_li1, y0, xc + half_li1, c.y(6) + half_li1)

    # X: n drains joined on track 3, p drains on track 7
    for sd in ("sd1", "sd3"):
        x0, y0, x1, _ = c.span(n2, sd)
        c.li(x0, y0, x1, c.y(3) + half_li1)
        x0, _, x1, y1 = c.span(p2, sd)
        c.li(x0, c.y(7) - half_li1, x1, y1)
    lx0, _, _, _ = c.span(n2, "sd1")
    _, _, rx1, _ = c.span(n2, "sd3")
    c.li(lx0, c.y(3) - half_li1, rx1, c.y(3) + half_li1)
    c.li(lx0, c.y(7) - half_li1, rx1, c.y(7) + half_li1)

    # pins, X's drains joined by its met1 landing since li1 would cross n1
    c.pin("A", 1, 4, "INPUT")
    c.pin("X", 4, 3, "OUTPUT", join=[(4, 7)])
