from pulsetread.layout import templates
from pulsetread.layout.lanes import Lanes
from pulsetread.rules import RuleError

SITES = 59
FLOP0, GATING, FLOP1 = 0, 48, 72

# pin, net of the lanes, half-site column, track row
PINS = (("CLK0", "CLK0_lo", FLOP0 + 46 - 21, 4), ("RESET_B", "RESET_B", FLOP0 + 46 - 29, 6),
        ("SEL", "SEL", FLOP0 + 46 - 3, 6), ("GCLK", "GCLK", GATING + 15, 4), ("CLK1", "CLK1_lo", FLOP1 + 21, 4))


def draw(c):
    lanes = Lanes(c)
    # the NOR's pads alternate rows, and each side's rows suit where its inputs run
    flop(c, lanes, FLOP0, "0", {"a": ("SEL", "upper"), "b": ("mf1", "lower"), "c": ("en1", "upper")},
         mirror=True)
    gating(c, lanes, GATING)
    select(c, lanes, FLOP1)
    flop(c, lanes, FLOP1, "1", {"a": ("selb", "upper"), "b": ("mf0", "lower", "up"), "c": ("en0", "upper")})

    # pins: li1 under each landing, which the lanes keep clear of other nets; a pin on a pad
    # takes the place of the pad's own tap
    half_li1, land = c.half_li1, c.rules.nm["pins"]["landing_nm"] // 2
    for name, net, h, row in PINS:
        x, y = X(h), c.y(row)
        taps = lanes.taps[net]
        on_pad = [i for i, t in enumerate(taps) if t[0] == x and t[1] is not None]
        for i in on_pad:
            taps[i] = (x, y, *taps[i][2:])
        reach = half_li1 if on_pad else 2 * half_li1      # a lone patch needs li.6's area
        c.li(x - half_li1, y - reach, x + half_li1, y + reach)
        lanes.keep(net, "met1", (x - land, y - land, x + land, y + land))
    lanes.route()
    for name, _, h, row in PINS:
        c.pin(name, (h - 1) // 2, row, "OUTPUT" if name == "GCLK" else "INPUT",
              use="CLOCK" if name.startswith("CLK") else "SIGNAL")


# GCLK's met2 pad takes a via2 (0.20 um, via2.1a) with its met2 enclosure, 0.085 um on one pair
# of sides and 0.04 um on the other (via2.4a, via2.4): 0.37 by 0.28 um at least. A power via
# stack on a rail has met2 0.185 um either side of the rail's middle (the platform's PDN).
PAD_HALF_X = 185
PAD_HEIGHT = 280
STACK_HALF = 185


def X(h):
    return 230 * h


WIDTH = 46          # a flop's half-site columns
# row, first drain column, fingers, pfet W: the NOR, the master's input gate, its feedback gate,
# the feedback and clock inverters; the master's NAND, the slave's gates, the slave's inverters
ROWS = (("A", 2, 3, 0.84), ("G", 10, 1, 0.84), ("B", 14, 1, 0.42), ("C", 18, 2, 0.84),
        ("D", 28, 2, 0.42), ("E", 34, 2, 0.42), ("F", 40, 2, 0.64))
JOINS = (("A", "G"), ("G", "B"), ("B", "C"), ("D", "E"), ("E", "F"))
SLAVE_LEAN = 0.04   # the slave's two gates share a drain: their pads part to keep poly.2


def flop(c, lanes, b, side, inputs, mirror=False):
    """One side's flop in local half-site columns k; mirrored, column k lies at b + WIDTH - k."""
    half_li1 = c.half_li1

    def h(k):
        return b + (WIDTH - k if mirror else k)

    def x(k):
        return X(h(k))

    n, p, first = {}, {}, {}
    for key, k, fingers, wp in ROWS:
        at = b + (WIDTH - k - 2 * fingers if mirror else k)
        n[key] = c.mos("n", at=at, w_um=0.42, fingers=fingers)
        p[key] = c.mos("p", at=at, w_um=wp, fingers=fingers)
        first[key] = (k, fingers)
    for left, right in JOINS:
        if mirror:
            left, right = right, left
        c.join(n[left], n[right])
        c.join(p[left], p[right])

    def sd(row, k):
        k0, fingers = first[row]
        j = (k - k0) // 2
        return f"sd{fingers - j if mirror else j}"

    def g(k, pads, split=False):
        return c.gate(at=h(k), pads=[(pos, -dx if mirror else dx) for pos, dx in pads], split=split)

    g3 = g(3, [(inputs["a"][1], 0.0)])
    g5 = g(5, [(inputs["b"][1], 0.0)])
    g7 = g(7, [(inputs["c"][1], 0.0)])
    g11 = g(11, [("lower", 0.0), ("upper", 0.0)], split=True)
    g15 = g(15, [("lower", 0.0), ("upper", 0.0)], split=True)
    g19 = g(19, [("upper", 0.0)])
    g21 = g(21, [("lower", 0.0)])
    g29 = g(29, [("upper", 0.0)])
    g31 = g(31, [("lower", 0.0)])
    g35 = g(35, [("lower", -SLAVE_LEAN), ("upper", -SLAVE_LEAN)], split=True)
    g37 = g(37, [("lower", SLAVE_LEAN), ("upper", SLAVE_LEAN)], split=True)
    g41 = g(41, [("upper", 0.0)])
    g43 = g(43, [("lower", 0.0)])

    # supplies
    for row, k in (("A", 2), ("A", 6), ("C", 20), ("D", 28), ("F", 42)):
        c.to_rail(n[row], sd(row, k))
    for row, k in (("A", 2), ("C", 20), ("D", 30), ("F", 42)):
        c.to_rail(p[row], sd(row, k))

    def column(k, y0, y1):
        c.li(x(k) - half_li1, y0, x(k) + half_li1, y1)

    def bar(k0, k1, y0, y1):
        c.li(min(x(k0), x(k1)) - half_li1, y0, max(x(k0), x(k1)) + half_li1, y1)

    n_li = c.span(n["A"], "sd0")
    p_tops = {row: c.span(p[row], "sd0")[3] for row in p}
    p_bottoms = {row: c.span(p[row], "sd0")[1] for row in p}
    lower_channel = c.y(3)
    # mb's li1 lane over the upper pads, high enough to pass the RESET_B pin
    upper_lane = c.y(7) + 185

    def bars(k0, k1, rows):
        bar(k0, k1, n_li[1], n_li[3])
        bar(k0, k1, min(p_bottoms[r] for r in rows), max(p_tops[r] for r in rows))

    def strap(k, rows):
        """n to p at a gate-free column k, with bars to the drains beside it."""
        column(k, n_li[1], max(p_tops[r] for r in rows))
        bars(k - 1, k + 1, rows)

    # d: n4 over the lower channel to n8, and a strap in its join
    column(4, n_li[1], lower_channel + half_li1)
    bar(4, 9, lower_channel - half_li1, lower_channel + half_li1)
    strap(9, ("A", "G"))

    # ma: a strap in its join, and the lower channel on to the NAND's pad
    strap(13, ("G", "B"))
    bar(13, 31, lower_channel - half_li1, lower_channel + half_li1)
    ma_x0, ma_y0, ma_x1, _ = c.span(g31, "pad_lower")
    ma_x = (ma_x0 + ma_x1) // 2
    c.li(ma_x - half_li1, lower_channel, ma_x + half_li1, ma_y0 + half_li1)

    # mf: its drains over to the join's middle, where its lane's drops meet
    bars(16, 18, ("B", "C"))

    # ckn: n22 and p22 over to the break, where a met1 drop joins them
    bars(22, 24, ("C",))

    # mb: a strap in its join; p28 and the feedback inverter's pad reach it over the upper lane
    strap(33, ("D", "E"))
    column(28, upper_lane - half_li1, p_tops["D"])
    pad_x0, _, pad_x1, pad_y1 = c.span(g19, "pad_upper")
    pad_x = (pad_x0 + pad_x1) // 2
    c.li(pad_x - half_li1, pad_y1 - half_li1, pad_x + half_li1, upper_lane + half_li1)
    c.li(min(pad_x, x(33)) - half_li1, upper_lane - half_li1, max(pad_x, x(33)) + half_li1, upper_lane + half_li1)

    # sf: a strap in its join; en: a strap past the last drain, and the upper lane to the
    # slave inverter's pad
    strap(39, ("E", "F"))
    bars(44, 45, ("F",))
    column(45, n_li[1], p_tops["F"])
    en_x0, _, en_x1, en_y1 = c.span(g41, "pad_upper")
    en_x = (en_x0 + en_x1) // 2
    c.li(en_x - half_li1, en_y1 - half_li1, en_x + half_li1, upper_lane + half_li1)
    c.li(min(en_x, x(45)) - half_li1, upper_lane - half_li1, max(en_x, x(45)) + half_li1, upper_lane + half_li1)

    clk, ckn = f"CLK{side}", f"ckn{side}"
    # clocks: the n gates of the input and slave feedback gates and the p gates of the other two
    # take the clock; each net runs on a lane below the pads and one above, joined by a drop
    lanes.pad(f"{clk}_lo", g11, "lower")
    lanes.pad(f"{clk}_lo", g37, "lower")
    lanes.pad(f"{clk}_lo", g21, "lower")
    lanes.pad(f"{clk}_hi", g15, "upper")
    lanes.pad(f"{clk}_hi", g35, "upper")
    lanes.link(f"{clk}_lo", f"{clk}_hi", x(26))
    lanes.pad(f"{ckn}_lo", g15, "lower")
    lanes.pad(f"{ckn}_lo", g35, "lower")
    lanes.pad(f"{ckn}_hi", g11, "upper")
    lanes.pad(f"{ckn}_hi", g37, "upper")
    lanes.tap(f"{ckn}_lo", x(24), c.y(1))
    lanes.tap(f"{ckn}_hi", x(24), c.y(10))
    lanes.links.append((f"{ckn}_lo", f"{ckn}_hi", x(24)))

    # the flop's own nets between groups; sa meets its p drain on a second lane
    lanes.tap(f"sa{side}_lo", x(36), c.y(1))
    lanes.tap(f"sa{side}_hi", x(36), c.y(10))
    lanes.link(f"sa{side}_lo", f"sa{side}_hi", x(39))
    lanes.pad(f"sa{side}_lo", g43, "lower")
    lanes.tap(f"en{side}", x(45))
    # mf: n17 and p17 drop to the lane, which joins them
    lanes.tap(f"mf{side}", x(17), c.y(1))
    lanes.tap(f"mf{side}", x(17), c.y(10))
    lanes.pad("RESET_B", g29, "upper")

    # cross terms and select
    for name, gate in (("a", g3), ("b", g5), ("c", g7)):
        if inputs[name][0] != "selb":        # selb reaches its pad in li1 (select)
            lanes.pad(*inputs[name][:1], gate, *inputs[name][1:])


def gating(c, lanes, b):
    half_li1 = c.half_li1
    # NAND0, the output NAND and NAND1, joined on their supply drains
    n0 = c.mos("n", at=b, w_um=0.84, fingers=2)
    p0 = c.mos("p", at=b, w_um=1.29, fingers=2)
    n = c.mos("n", at=b + 6, w_um=0.84, fingers=4)
    p = c.mos("p", at=b + 6, w_um=1.29, fingers=4)
    n1 = c.mos("n", at=b + 16, w_um=0.84, fingers=2)
    p1 = c.mos("p", at=b + 16, w_um=1.29, fingers=2)
    for left, right in ((n0, n), (n, n1), (p0, p), (p, p1)):
        c.join(left, right)
    g_clk0 = c.gate(at=b + 1, pads=[("lower", 0.0)])
    # the pads beside the joins lean into them, clear of the drops next door
    g_en0 = c.gate(at=b + 3, pads=[("upper", 0.15)])
    g_gb0 = c.gate(at=b + 7, pads=[("lower", -0.19)])
    g_ga0 = c.gate(at=b + 9, pads=[("upper", 0.0)])
    g_ga1 = c.gate(at=b + 11, pads=[("lower", 0.0)])
    g_gb1 = c.gate(at=b + 13, pads=[("upper", 0.0)])
    g_en1 = c.gate(at=b + 17, pads=[("upper", 0.0)])
    g_clk1 = c.gate(at=b + 19, pads=[("lower", 0.0)])
    for inst, pin in ((n0, "sd2"), (n, "sd0"), (n, "sd4"), (n1, "sd0")):
        c.to_rail(inst, pin)
    for inst, pin in ((p0, "sd0"), (p0, "sd2"), (p, "sd0"), (p, "sd2"), (p, "sd4"), (p1, "sd0"), (p1, "sd2")):
        c.to_rail(inst, pin)

    n_li = c.span(n0, "sd0")
    strap_top = c.span(p0, "sd1")[1] - 170

    # p drains with a contact on track 10: li1 up past the contact
    reach = c.y(10) + c.half_li1 + 85
    for inst, pin in ((p0, "sd1"), (p, "sd1"), (p, "sd3"), (p1, "sd1")):
        x0, _, x1, y1 = c.span(inst, pin)
        c.li(x0, y1 - 100, x1, reach)

    # ga: n at the left end to a strap beside it, the p drain over to it on met1 track 10
    xa = X(b - 1)
    c.li(xa - half_li1, n_li[1], n_li[2], n_li[3])
    c.li(xa - half_li1, n_li[1], xa + half_li1, strap_top)
    _link_up(c, lanes, "ga", xa, strap_top - half_li1, X(b + 2))

    # gb: the same on the right
    nb = c.span(n1, "sd2")
    xb = X(b + 21)
    c.li(nb[0], nb[1], xb + half_li1, nb[3])
    c.li(xb - half_li1, nb[1], xb + half_li1, strap_top)
    _link_up(c, lanes, "gb", xb, strap_top - half_li1, X(b + 18))

    # ga: the output NAND's two ga pads bridged in li1 through the lower row
    u0, u1, u2, u3 = c.span(g_ga0, "pad_upper")
    l0, l1, l2, l3 = c.span(g_ga1, "pad_lower")
    ux = (u0 + u2) // 2
    c.li(ux - half_li1, l1, ux + half_li1, u3)
    c.li(ux - half_li1, l1, l2, l3)

    # go: its two drains on track 1
    y1 = c.y(1)
    for h in (8, 12):
        lanes.contact("go", X(b + h), y1, "x")
    lanes.wire("go", (X(b + 8), y1), (X(b + 12), y1))

    # GCLK: the p drains on met1 track 10 over to the join, down past the pin to the n drain's lane
    y10 = c.y(10)
    xl = X(b + 15)
    for h in (8, 12):
        lanes.contact("GCLK", X(b + h), y10, "x")
    lanes.wire("GCLK", (X(b + 8), y10), (xl, y10), (xl, c.y(2)))
    lanes.tap("GCLK", X(b + 10), c.y(2), along="x")
    lanes.tap("GCLK", xl, mcon=False)
    # GCLK's way out: the lanes fill the lower tracks over the gating, so a via at the wire's
    # corner on track 10 lifts it to a met2 pad there, clear of the other nets, for a router's via2
    # to met3; the pad's top stays m2.2 from the met2 of a power via stack on the rail
    k = c.rules.nm["kit"]
    half_via = k["via_nm"] // 2
    c.design.append(templates.box("via", xl - half_via, y10 - half_via, xl + half_via, y10 + half_via))
    ex, ey = half_via + k["met1_via_enc_end_nm"], half_via + k["met1_via_enc_nm"]
    lanes.keep("GCLK", "met1", (xl - ex, y10 - ey, xl + ex, y10 + ey))
    c.m1(xl - ex, y10 - ey, xl + ex, y10 + ey)
    top = c.rules.nm["site"]["height_nm"] - STACK_HALF - k["met2_space_nm"]
    pad = (xl - PAD_HALF_X, y10 - half_via - k["met2_via_enc_nm"], xl + PAD_HALF_X, top)
    if pad[3] - pad[1] < PAD_HEIGHT:
        raise RuleError(f"{c.name}: GCLK's met2 pad is {pad[3] - pad[1]} nm high, under the {PAD_HEIGHT} nm a via2 needs")
    c.m2(*pad)
    lanes.keep("GCLK", "met2", pad)

    lanes.pad("CLK0_lo", g_clk0, "lower")
    lanes.pad("en0", g_en0, "upper")
    lanes.pad("gb", g_gb0, "lower")
    lanes.pad("gb", g_gb1, "upper", "down")
    lanes.pad("ga", g_ga1, "lower")
    lanes.pad("en1", g_en1, "upper")
    lanes.pad("CLK1_lo", g_clk1, "lower")
    lanes.tap("ga", xa)
    lanes.tap("gb", xb)


def _link_up(c, lanes, net, x_strap, y_strap, x_drain):
    # on track 10, above the drops of the NAND's other input pad
    y10 = c.y(10)
    lanes.contact(net, x_strap, y_strap, "y")
    lanes.contact(net, x_drain, y10, "x")
    lanes.wire(net, (x_strap, y_strap), (x_strap, y10), (x_drain, y10))


def select(c, lanes, b):
    half_li1 = c.half_li1
    n = c.mos("n", at=b, w_um=0.42, fingers=1)
    p = c.mos("p", at=b, w_um=0.84, fingers=1)
    gate = c.gate(at=b + 1, pads=[("lower", 0.0)])
    lanes.pad("SEL", gate, "lower", "up")

    # selb: the drains over to a strap beside them, then through the upper pad row, which the
    # select gate leaves free, to the NOR's pad
    n_li, p_li = c.span(n, "sd0"), c.span(p, "sd0")
    xs = X(b - 1)
    c.li(xs - half_li1, n_li[1], n_li[2], n_li[3])
    c.li(xs - half_li1, p_li[1], p_li[2], p_li[3])
    c.li(xs - half_li1, n_li[1], xs + half_li1, p_li[3])
    upper = c.rules.pad_rows()["upper"]
    yc = (upper[0] + upper[1]) // 2
    c.li(xs, yc - half_li1, X(b + 3), yc + half_li1)
