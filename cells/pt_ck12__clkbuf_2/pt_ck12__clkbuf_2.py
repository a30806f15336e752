"""pt_ck12__clkbuf_2 layout: X = A through two inverters; 5 sites.

Devices (all fingers of a row one width, so no diffusion jog meets a gate):
stage 1 (A -> n1) one finger, stage 2 (n1 -> X) two fingers; nfet W 0.42, pfet W 0.84, L 0.15.
Columns (half sites): S/D 2 (n1), gate 3 (A), S/D 4 (rails), gate 5 (n1), S/D 6 (X),
gate 7 (n1), S/D 8 (rails).
- A: pad in the lower row on its gate; pin on track (1, 4).
- n1: both drains widen to track 0 and run up and down the band there; li1 track 6 joins
  them to the two stage-2 pads (upper row, 0.01 um left and 0.07 um right of their gates,
  0.21 um apart). Each stage-2 finger has its own poly contact; li1 joins them.
- X: the n drain comes out on track (3, 4), the p drain on track (3, 7), above and below
  n1's track 6; the pin's met1 joins them (li1 would have to cross n1).
"""
SITES = 5


def draw(c):
    hw = c.hw
    n = c.mos("n", at=2, w_um=0.42, fingers=3)
    p = c.mos("p", at=2, w_um=0.84, fingers=3)
    ga = c.gate(at=3, pads=[("lower", 0.0)])
    c.gate(at=5, pads=[("upper", -0.01)])
    g2b = c.gate(at=7, pads=[("upper", 0.07)])
    for sd in ("sd1", "sd3"):
        c.to_rail(n, sd)
        c.to_rail(p, sd)
    # A: pad cover down to the pin's track
    ax0, _, ax1, ay1 = c.span(ga, "pad_lower")
    c.li(ax0, c.y(4) - hw, ax1, ay1)
    # n1: drains widened to track 0, a band run on track 0, track 6 across to both pads
    _, ny0, nx1, ny1 = c.span(n, "sd0")
    _, py0, px1, py1 = c.span(p, "sd0")
    c.li(c.x(0) - hw, ny0, nx1, ny1)
    c.li(c.x(0) - hw, py0, px1, py1)
    c.li(c.x(0) - hw, ny0, c.x(0) + hw, py1)
    # the track-6 run ends at the right edge of g2b's pad cover; it passes over g2a's pad cover
    _, _, bx1, _ = c.span(g2b, "pad_upper")
    c.li(c.x(0) - hw, c.y(6) - hw, bx1, c.y(6) + hw)
    # X: n drain out to track (3, 4), p drain out to track (3, 7)
    x0, y0, x1, _ = c.span(n, "sd2")
    c.li(x0, y0, x1, c.y(4) + hw)
    c.li(x0, c.y(4) - hw, c.x(3) + hw, c.y(4) + hw)
    x0, _, x1, y1 = c.span(p, "sd2")
    c.li(x0, c.y(7) - hw, x1, y1)
    c.li(x0, c.y(7) - hw, c.x(3) + hw, c.y(7) + hw)
    c.pin("A", 1, 4, "INPUT")
    c.pin("X", 3, 4, "OUTPUT", join=[(3, 7)])
