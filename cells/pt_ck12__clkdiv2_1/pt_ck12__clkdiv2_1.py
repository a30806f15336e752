SITES = 26


def draw(c):
    rules = c.rules
    kit = rules.nm["kit"]
    half_li1 = c.half_li1
    half_licon = kit["licon_nm"] // 2
    half_site = rules.nm["site"]["width_nm"] // 2

    # each transmission-gate pair leans its pads outward by this, which frees its shared
    # drain (ma, sa) for a straight li1 crossing
    shift = (half_li1 + kit["li1_space_nm"] + rules.nm["poly"]["pad_x_nm"] // 2 - half_site) / 1000

    # pad licon centres, li1 channels under the lower pads and over the upper ones
    rows = rules.pad_rows()
    lower_pad = (rows["lower"][0] + rows["lower"][1]) // 2
    upper_pad = (rows["upper"][0] + rows["upper"][1]) // 2
    lower_channel = c.y(3)
    upper_channel = upper_pad + half_licon + kit["li1_space_nm"] + half_li1
    raised_channel = upper_channel + rules.nm["grid"]["track_pitch_y_nm"]
    y = c.y

    def sd(i):
        return c.x(i) - half_site

    def column(i, y0, y1):
        c.li(sd(i) - half_li1, y0, sd(i) + half_li1, y1)

    def blob(i0, i1, box):
        c.li(sd(i0) - half_li1, box[1], sd(i1) + half_li1, box[3])

    # rows
    n_clock = c.mos("n", at=2, w_um=0.42, fingers=2)
    p_clock = c.mos("p", at=2, w_um=0.84, fingers=2)
    n_imb = c.mos("n", at=10, w_um=0.42)
    p_imb = c.mos("p", at=10, w_um=0.84)
    nn1 = c.mos("n", at=14, w_um=0.42, fingers=2)
    pn1 = c.mos("p", at=14, w_um=0.42, fingers=2)
    c.join(n_imb, nn1)
    c.join(p_imb, pn1)
    n_master = c.mos("n", at=22, w_um=0.42, fingers=2)
    p_master = c.mos("p", at=22, w_um=0.42, fingers=2)
    n_slave = c.mos("n", at=28, w_um=0.42, fingers=2)
    p_slave = c.mos("p", at=28, w_um=0.42, fingers=2)
    c.join(n_master, n_slave)
    c.join(p_master, p_slave)
    nn2 = c.mos("n", at=36, w_um=0.84, fingers=2)
    pn2 = c.mos("p", at=36, w_um=1.05, fingers=2)
    n_iqi = c.mos("n", at=44, w_um=0.42)
    p_iqi = c.mos("p", at=44, w_um=0.64)
    n_out = c.mos("n", at=48, w_um=0.42)
    p_out = c.mos("p", at=48, w_um=0.95)
    c.join(n_iqi, n_out)
    c.join(p_iqi, p_out)

    # gates
    gate_a = c.gate(at=3, pads=[("lower", 0.0)])                                # A: CLK
    c.gate(at=5, pads=[("upper", 0.0)])                                         # B: ckn
    gate_imb = c.gate(at=11, pads=[("lower", shift)])                           # Imb: ma
    gn1b = c.gate(at=15, pads=[("lower", 0.0)])                                 # N1b: RESET_B
    c.gate(at=17, pads=[("upper", 0.0)])                                        # N1a: mb

    # a transmission gate fills both pad rows, and a gate at the 0.46 um pitch shares a row
    # with its neighbour only at the end of a run, so the four stand as two isolated pairs
    t2 = c.gate(at=23, pads=[("lower", -shift), ("upper", -shift)], split=True)
    t1 = c.gate(at=25, pads=[("lower", shift), ("upper", shift)], split=True)
    t4 = c.gate(at=29, pads=[("lower", -shift), ("upper", -shift)], split=True)
    t3 = c.gate(at=31, pads=[("lower", shift), ("upper", shift)], split=True)

    gn2b = c.gate(at=37, pads=[("lower", 0.0)])                                 # N2b: RESET_B
    c.gate(at=39, pads=[("upper", 0.0)])                                        # N2a: sa
    gate_iqi = c.gate(at=45, pads=[("upper", shift)])                           # Iqi: sb
    c.gate(at=49, pads=[("upper", 0.0)])                                        # IQ: sb

    # supplies
    for inst, pin in ((n_clock, "sd1"), (p_clock, "sd1"), (n_imb, "sd1"), (p_imb, "sd1"), (nn1, "sd0"),
                      (pn1, "sd0"), (pn1, "sd2"), (nn2, "sd0"), (pn2, "sd0"), (pn2, "sd2"), (n_iqi, "sd1"),
                      (p_iqi, "sd1"), (n_out, "sd0"), (p_out, "sd0")):
        c.to_rail(inst, pin)

    n42 = c.span(n_clock, "sd0")            # drain li1 of a 0.42 um nfet
    p84 = c.span(p_clock, "sd0")            # and of a 0.84 um pfet
    p42 = c.span(p_master, "sd0")

    # ckn: A's drains joined down the left edge, out on track 8
    c.li(c.x(0) - half_li1, n42[1], sd(1) + half_li1, n42[3])
    c.li(c.x(0) - half_li1, y(8) - half_li1, sd(1) + half_li1, p84[3])
    c.li(c.x(0) - half_li1, n42[1], c.x(0) + half_li1, p84[3])
    c.via(sd(1), y(8))
    c.via(c.x(2), upper_pad, "y")

    # ckp: B's drains joined across track 3's column, out on band track 4
    c.li(sd(3) - half_li1, n42[1], c.x(3) + half_li1, n42[3])
    c.li(sd(3) - half_li1, p84[1], c.x(3) + half_li1, p84[3])
    c.li(c.x(3) - half_li1, n42[1], c.x(3) + half_li1, p84[3])
    c.via(c.x(3), y(4))

    # CLK: A's pad down to the pin's track
    c.li(c.x(1) - half_li1, y(4) - half_li1, c.x(1) + half_li1, c.span(gate_a, "pad_lower")[3])

    # mb: Imb's drain straight across, out on band track 5 and track 9
    column(5, n42[1], p84[3])
    c.via(sd(5), y(5))
    c.via(sd(5), y(9))

    # ma: Imb's pad down to the lower channel
    ix0, _, ix1, _ = c.span(gate_imb, "pad_lower")
    ix = (ix0 + ix1) // 2
    c.li(ix - half_li1, lower_channel - half_li1, ix + half_li1, lower_pad - half_licon)
    c.via(ix, lower_channel)

    # RESET_B: N1b's pad down to the lower channel
    bx0, _, bx1, _ = c.span(gn1b, "pad_lower")
    bx = (bx0 + bx1) // 2
    c.li(bx - half_li1, lower_channel - half_li1, bx + half_li1, lower_pad - half_licon)
    c.via(bx, lower_channel)

    # mb: N1a's pad
    c.via(c.x(8), upper_pad, "y")

    # mf: N1's p drain over N1a to column 10, N1a's n drain and T2's drains beside it
    column(8, upper_channel - half_li1, c.span(pn1, "sd1")[1])
    c.li(sd(8) - half_li1, upper_channel - half_li1, sd(10) + half_li1, upper_channel + half_li1)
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
    c.li(tx0, lower_channel - half_li1, tx1, lower_pad + half_licon)
    c.li(tx0, upper_pad - half_licon, tx1, upper_channel + half_li1)
    c.via(t2x, lower_channel)
    c.via(t2x, upper_channel)

    # middle: T1's and T4's lower pads (ckn) and upper pads (ckp) bridged, the other way
    # round from the pairs' outer sides
    mx0 = c.span(t1, "pad_lower")[0]
    mx1 = c.span(t4, "pad_lower")[2]
    c.li(mx0, lower_channel - half_li1, mx1, lower_pad + half_licon)
    c.li(mx0, upper_pad - half_licon, mx1, upper_channel + half_li1)

    # T3 outside: as T2, its upper channel a track higher to let sa's wire pass below
    ux0, _, ux1, _ = c.span(t3, "pad_lower")
    t3x = (ux0 + ux1) // 2
    c.li(ux0, lower_channel - half_li1, ux1, lower_pad + half_licon)
    c.li(ux0, upper_pad - half_licon, ux1, raised_channel + half_li1)
    c.via(t3x, lower_channel)
    c.via(t3x, raised_channel)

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
    c.li(c.x(18) - half_li1, y(4) - half_li1, c.x(18) + half_li1, c.span(gn2b, "pad_lower")[3])

    # sa: N2a's pad
    c.via(c.x(19), upper_pad, "y")

    # sb: N2's p drain over N2a to column 21, the n drain beside it
    n84 = c.span(nn2, "sd2")
    column(19, upper_channel - half_li1, c.span(pn2, "sd1")[1])
    c.li(sd(19) - half_li1, upper_channel - half_li1, sd(21) + half_li1, upper_channel + half_li1)
    blob(20, 21, n84)
    column(21, n84[1], upper_channel + half_li1)

    # qi: Iqi's drain straight across
    column(22, n42[1], c.span(p_iqi, "sd0")[3])
    c.via(sd(22), y(1))
    c.via(sd(22), y(10))

    # sb: Iqi's and IQ's pads
    gx0, _, gx1, _ = c.span(gate_iqi, "pad_upper")
    gqx = (gx0 + gx1) // 2
    c.via(gqx, upper_pad, "y")
    c.via(c.x(24), upper_pad, "y")

    # Q: IQ's drains joined on the right edge
    q_p = c.span(p_out, "sd1")
    c.li(sd(25) - half_li1, n42[1], c.x(25) + half_li1, n42[3])
    c.li(sd(25) - half_li1, q_p[1], c.x(25) + half_li1, q_p[3])
    c.li(c.x(25) - half_li1, n42[1], c.x(25) + half_li1, q_p[3])

    # met1 in the band just clear of the ckp track (sa, sb)
    mid = y(4) + kit["met1_width_nm"] // 2 + kit["met1_space_nm"] + half_licon + kit["met1_mcon_enc_nm"]

    # ckn: track 8 from A's drains and B's pad to the outer upper channels, down into the middle
    c.wire((sd(1), y(8)), (t3x, y(8)))
    c.wire((c.x(2), upper_pad), (c.x(2), y(8)))
    c.wire((t2x, upper_channel), (t2x, y(8)))
    c.wire((t3x, raised_channel), (t3x, y(8)))
    c.via(qx, lower_pad, "y")
    c.wire((qx, lower_pad), (qx, y(8)))

    # ckp: band track 4 to T2's outer lower channel and up onto the middle's upper pads
    xr, xr2 = mx0 + half_licon, mx1 - half_licon
    c.wire((c.x(3), y(4)), (xr, y(4)), (xr, upper_channel))
    c.via(xr, upper_channel, "y")
    c.wire((t2x, lower_channel), (t2x, y(4)))

    # ckp: down again past the ckn drop to T3's outer lower channel
    c.via(xr2, upper_channel, "y")
    c.wire((xr2, upper_channel), (xr2, y(4)), (t3x, y(4)), (t3x, lower_channel))

    # ma: track 1 from the master pair to Imb's pad
    c.wire((sd(12), y(1)), (ix, y(1)), (ix, lower_channel))

    # mb: track 9 from Imb to T3, band track 5 to N1a
    c.wire((sd(5), y(9)), (sd(17), y(9)))
    c.wire((sd(5), y(5)), (c.x(8), y(5)), (c.x(8), upper_pad))

    # RESET_B: track 2 from N1b to N2b
    c.wire((bx, lower_channel), (bx, y(2)), (c.x(18), y(2)), (c.x(18), y(4)))

    # qi: tracks 1 and 10 from the middle to Iqi
    c.wire((qx, y(1)), (sd(22), y(1)))
    c.wire((qx, y(10)), (sd(22), y(10)))

    # sa: from the slave pair to N2a's pad
    c.via(sd(15), mid, "y")
    c.wire((sd(15), mid), (c.x(19), mid), (c.x(19), upper_pad))

    # sb: from column 21 to Iqi's and IQ's pads
    c.via(sd(21), mid)
    c.wire((sd(21), mid), (c.x(24), mid), (c.x(24), upper_pad))
    c.wire((gqx, mid), (gqx, upper_pad))

    # pins
    c.pin("CLK", 1, 4, "INPUT", use="CLOCK")
    c.pin("RESET_B", 18, 4, "INPUT")
    c.pin("Q", 25, 4, "OUTPUT")
