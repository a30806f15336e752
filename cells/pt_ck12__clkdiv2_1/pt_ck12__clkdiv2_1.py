"""A gate at the 0.46 um pitch can share a pad row with its neighbour only at the end of a
run, and a transmission gate fills both rows, so the four transmission gates stand as two
isolated pairs (T2 T1, T4 T3). Each pair leans its pads outward by `shift`, which frees its
shared drain (ma, sa) for a straight li1 crossing.

Between the pairs the lower pads are ckn and the upper ones ckp, the other way round from the
pairs' outer sides. ckn runs on met1 track 8 and drops into the middle; ckp runs on met1 in
the band (track 4) and crosses the middle over the li1 of its upper pads. qi has no crossing
there and reaches Iqi on tracks 1 and 10."""
SITES = 26


def draw(c):
    r = c.rules
    k = r.nm["kit"]
    hw = c.hw
    hc = k["licon_um"] // 2
    half = r.nm["site"]["width_um"] // 2
    shift = (hw + k["li1_space_um"] + r.nm["poly"]["pad_x_um"] // 2 - half) / 1000
    rows = r.pad_rows()
    low = (rows["lower"][0] + rows["lower"][1]) // 2       # pad licon centres
    up = (rows["upper"][0] + rows["upper"][1]) // 2
    lo = c.y(3)                                             # li1 channel under the lower pads
    hi = up + hc + k["li1_space_um"] + hw                   # and over the upper pads
    hi2 = hi + c.rules.nm["grid"]["track_pitch_y_um"]
    y = c.y

    def sd(i):
        return c.x(i) - half

    def column(i, y0, y1):
        c.li(sd(i) - hw, y0, sd(i) + hw, y1)

    def blob(i0, i1, box):
        c.li(sd(i0) - hw, box[1], sd(i1) + hw, box[3])

    # rows
    na = c.mos("n", at=2, w_um=0.42, fingers=2)
    pa = c.mos("p", at=2, w_um=0.84, fingers=2)
    ni = c.mos("n", at=10, w_um=0.42)
    pi = c.mos("p", at=10, w_um=0.84)
    nn1 = c.mos("n", at=14, w_um=0.42, fingers=2)
    pn1 = c.mos("p", at=14, w_um=0.42, fingers=2)
    c.join(ni, nn1)
    c.join(pi, pn1)
    nm = c.mos("n", at=22, w_um=0.42, fingers=2)
    pm = c.mos("p", at=22, w_um=0.42, fingers=2)
    ns = c.mos("n", at=28, w_um=0.42, fingers=2)
    ps = c.mos("p", at=28, w_um=0.42, fingers=2)
    c.join(nm, ns)
    c.join(pm, ps)
    nn2 = c.mos("n", at=36, w_um=0.84, fingers=2)
    pn2 = c.mos("p", at=36, w_um=1.05, fingers=2)
    nq = c.mos("n", at=44, w_um=0.42)
    pq = c.mos("p", at=44, w_um=0.64)
    no = c.mos("n", at=48, w_um=0.42)
    po = c.mos("p", at=48, w_um=0.95)
    c.join(nq, no)
    c.join(pq, po)

    # gates
    ga = c.gate(at=3, pads=[("lower", 0.0)])                                    # A: CLK
    c.gate(at=5, pads=[("upper", 0.0)])                                         # B: ckn
    gi = c.gate(at=11, pads=[("lower", shift)])                                 # Imb: ma
    gn1b = c.gate(at=15, pads=[("lower", 0.0)])                                 # N1b: RESET_B
    c.gate(at=17, pads=[("upper", 0.0)])                                        # N1a: mb
    t2 = c.gate(at=23, pads=[("lower", -shift), ("upper", -shift)], split=True)
    t1 = c.gate(at=25, pads=[("lower", shift), ("upper", shift)], split=True)
    t4 = c.gate(at=29, pads=[("lower", -shift), ("upper", -shift)], split=True)
    t3 = c.gate(at=31, pads=[("lower", shift), ("upper", shift)], split=True)
    gn2b = c.gate(at=37, pads=[("lower", 0.0)])                                 # N2b: RESET_B
    c.gate(at=39, pads=[("upper", 0.0)])                                        # N2a: sa
    gq = c.gate(at=45, pads=[("upper", shift)])                                 # Iqi: sb
    c.gate(at=49, pads=[("upper", 0.0)])                                        # IQ: sb

    # supplies
    for inst, pin in ((na, "sd1"), (pa, "sd1"), (ni, "sd1"), (pi, "sd1"), (nn1, "sd0"), (pn1, "sd0"),
                      (pn1, "sd2"), (nn2, "sd0"), (pn2, "sd0"), (pn2, "sd2"), (nq, "sd1"), (pq, "sd1"),
                      (no, "sd0"), (po, "sd0")):
        c.to_rail(inst, pin)

    n42 = c.span(na, "sd0")                 # drain li1 of a 0.42 um nfet
    p84 = c.span(pa, "sd0")                 # and of a 0.84 um pfet
    p42 = c.span(pm, "sd0")

    # ckn: A's drains joined down the left edge, out on track 8
    c.li(c.x(0) - hw, n42[1], sd(1) + hw, n42[3])
    c.li(c.x(0) - hw, y(8) - hw, sd(1) + hw, p84[3])
    c.li(c.x(0) - hw, n42[1], c.x(0) + hw, p84[3])
    c.via(sd(1), y(8))
    c.via(c.x(2), up, "y")

    # ckp: B's drains joined across track 3's column, out on band track 4
    c.li(sd(3) - hw, n42[1], c.x(3) + hw, n42[3])
    c.li(sd(3) - hw, p84[1], c.x(3) + hw, p84[3])
    c.li(c.x(3) - hw, n42[1], c.x(3) + hw, p84[3])
    c.via(c.x(3), y(4))

    # CLK: A's pad down to the pin's track
    c.li(c.x(1) - hw, y(4) - hw, c.x(1) + hw, c.span(ga, "pad_lower")[3])

    # mb: Imb's drain straight across, out on band track 5 and track 9
    column(5, n42[1], p84[3])
    c.via(sd(5), y(5))
    c.via(sd(5), y(9))

    # ma: Imb's pad down to the lower channel
    ix0, _, ix1, _ = c.span(gi, "pad_lower")
    ix = (ix0 + ix1) // 2
    c.li(ix - hw, lo - hw, ix + hw, low - hc)
    c.via(ix, lo)

    # RESET_B: N1b's pad down to the lower channel
    bx0, _, bx1, _ = c.span(gn1b, "pad_lower")
    bx = (bx0 + bx1) // 2
    c.li(bx - hw, lo - hw, bx + hw, low - hc)
    c.via(bx, lo)

    # mb: N1a's pad
    c.via(c.x(8), up, "y")

    # mf: N1's p drain over N1a to column 10, N1a's n drain and T2's drains beside it
    column(8, hi - hw, c.span(pn1, "sd1")[1])
    c.li(sd(8) - hw, hi - hw, sd(10) + hw, hi + hw)
    column(10, n42[1], p42[3])
    blob(9, 11, n42)
    blob(10, 11, p42)

    # ma, sa: the pairs' shared drains straight across; ma out on track 1
    column(12, n42[1], p42[3])
    column(15, n42[1], p42[3])
    c.via(sd(12), y(1))

    # T2 outside: lower pad down to the lower channel (ckp), upper pad up to the upper one (ckn)
    tx0, _, tx1, _ = c.span(t2, "pad_lower")
    t2x = (tx0 + tx1) // 2
    c.li(tx0, lo - hw, tx1, low + hc)
    c.li(tx0, up - hc, tx1, hi + hw)
    c.via(t2x, lo)
    c.via(t2x, hi)

    # middle: T1's and T4's lower pads (ckn) and upper pads (ckp) bridged
    mx0 = c.span(t1, "pad_lower")[0]
    mx1 = c.span(t4, "pad_lower")[2]
    c.li(mx0, lo - hw, mx1, low + hc)
    c.li(mx0, up - hc, mx1, hi + hw)

    # T3 outside: as T2, its upper channel a track higher to let sa's wire pass below
    ux0, _, ux1, _ = c.span(t3, "pad_lower")
    t3x = (ux0 + ux1) // 2
    c.li(ux0, lo - hw, ux1, low + hc)
    c.li(ux0, up - hc, ux1, hi2 + hw)
    c.via(t3x, lo)
    c.via(t3x, hi2)

    # qi: the middle's drains, out on tracks 1 and 10
    qx = c.x(13)
    blob(13, 14, n42)
    blob(13, 14, p42)
    c.via(qx, y(1))
    c.via(qx, y(10))

    # mb: T3's outer drains across column 17, out on track 9
    blob(16, 17, n42)
    blob(16, 17, p42)
    column(17, n42[1], p42[3])
    c.via(sd(17), y(9))

    # RESET_B: N2b's pad down to the pin's track
    c.li(c.x(18) - hw, y(4) - hw, c.x(18) + hw, c.span(gn2b, "pad_lower")[3])

    # sa: N2a's pad
    c.via(c.x(19), up, "y")

    # sb: N2's p drain over N2a to column 21, the n drain beside it
    n84 = c.span(nn2, "sd2")
    column(19, hi - hw, c.span(pn2, "sd1")[1])
    c.li(sd(19) - hw, hi - hw, sd(21) + hw, hi + hw)
    blob(20, 21, n84)
    column(21, n84[1], hi + hw)

    # qi: Iqi's drain straight across
    column(22, n42[1], c.span(pq, "sd0")[3])
    c.via(sd(22), y(1))
    c.via(sd(22), y(10))

    # sb: Iqi's and IQ's pads
    gx0, _, gx1, _ = c.span(gq, "pad_upper")
    gqx = (gx0 + gx1) // 2
    c.via(gqx, up, "y")
    c.via(c.x(24), up, "y")

    # Q: IQ's drains joined on the right edge
    q_p = c.span(po, "sd1")
    c.li(sd(25) - hw, n42[1], c.x(25) + hw, n42[3])
    c.li(sd(25) - hw, q_p[1], c.x(25) + hw, q_p[3])
    c.li(c.x(25) - hw, n42[1], c.x(25) + hw, q_p[3])

    # met1 in the band just clear of the ckp track (sa, sb)
    mid = y(4) + k["met1_width_um"] // 2 + k["met1_space_um"] + hc + k["met1_mcon_enc_um"]

    # ckn: track 8 from A's drains and B's pad to the outer upper channels, down into the middle
    c.wire((sd(1), y(8)), (t3x, y(8)))
    c.wire((c.x(2), up), (c.x(2), y(8)))
    c.wire((t2x, hi), (t2x, y(8)))
    c.wire((t3x, hi2), (t3x, y(8)))
    c.via(qx, low, "y")
    c.wire((qx, low), (qx, y(8)))

    # ckp: band track 4 to T2's outer lower channel and up onto the middle's upper pads
    xr, xr2 = mx0 + hc, mx1 - hc
    c.wire((c.x(3), y(4)), (xr, y(4)), (xr, hi))
    c.via(xr, hi, "y")
    c.wire((t2x, lo), (t2x, y(4)))

    # ckp: down again past the ckn drop to T3's outer lower channel
    c.via(xr2, hi, "y")
    c.wire((xr2, hi), (xr2, y(4)), (t3x, y(4)), (t3x, lo))

    # ma: track 1 from the master pair to Imb's pad
    c.wire((sd(12), y(1)), (ix, y(1)), (ix, lo))

    # mb: track 9 from Imb to T3, band track 5 to N1a
    c.wire((sd(5), y(9)), (sd(17), y(9)))
    c.wire((sd(5), y(5)), (c.x(8), y(5)), (c.x(8), up))

    # RESET_B: track 2 from N1b to N2b
    c.wire((bx, lo), (bx, y(2)), (c.x(18), y(2)), (c.x(18), y(4)))

    # qi: tracks 1 and 10 from the middle to Iqi
    c.wire((qx, y(1)), (sd(22), y(1)))
    c.wire((qx, y(10)), (sd(22), y(10)))

    # sa: from the slave pair to N2a's pad
    c.via(sd(15), mid, "y")
    c.wire((sd(15), mid), (c.x(19), mid), (c.x(19), up))

    # sb: from column 21 to Iqi's and IQ's pads
    c.via(sd(21), mid)
    c.wire((sd(21), mid), (c.x(24), mid), (c.x(24), up))
    c.wire((gqx, mid), (gqx, up))

    c.pin("CLK", 1, 4, "INPUT")
    c.pin("RESET_B", 18, 4, "INPUT")
    c.pin("Q", 25, 4, "OUTPUT")
