def buffer_input(c, wn_um: float, wp_um: float):
    """A buffer's first inverter at the cell's left edge, its gate pad in the lower row over
    A's track (1, 4) and its output n1 run up the band on track 0. Returns the n and p rows,
    which the cell joins to its output stage."""
    half_li1 = c.half_li1
    n = c.mos("n", at=2, w_um=wn_um)
    p = c.mos("p", at=2, w_um=wp_um)
    g = c.gate(at=3, pads=[("lower", 0.0)])
    c.to_rail(n, "sd1")
    c.to_rail(p, "sd1")

    # A: pad cover down to the pin's track
    ax0, _, ax1, ay1 = c.span(g, "pad_lower")
    c.li(ax0, c.y(4) - half_li1, ax1, ay1)

    # n1: drains widened to track 0, a band run on track 0
    _, ny0, nx1, ny1 = c.span(n, "sd0")
    _, py0, px1, py1 = c.span(p, "sd0")
    c.li(c.x(0) - half_li1, ny0, nx1, ny1)
    c.li(c.x(0) - half_li1, py0, px1, py1)
    c.li(c.x(0) - half_li1, ny0, c.x(0) + half_li1, py1)
    return n, p
