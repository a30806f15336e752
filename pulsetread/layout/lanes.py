from __future__ import annotations

import math

from ..rules import RuleError
from . import templates

# a contact or via this near a rail turns its landing long along x, to keep m1.2 to the rail
NEAR_RAIL_NM = 600


class Lanes:
    """Nets between groups of a cell: a met1 drop from each tap to one met2 lane, a horizontal
    wire on a track row or halfway between two. A tap is a pad or a drain contact at a given y,
    a point anywhere along a li1 strap (y None), or a bare via (mcon False) that joins two lanes
    of one net through a link."""

    def __init__(self, c):
        self.c = c
        self.taps: dict[str, list[tuple[int, int | None, str, bool]]] = {}
        self.along: dict[tuple[int, int | None], str] = {}
        self.links: list[tuple[str, str, int]] = []
        self.fixed: dict[str, list[tuple[str, tuple[int, int, int, int]]]] = {}
        self.chosen: dict[str, int] = {}
        self.only: dict[str, int] = {}

    def tap(self, net, x, y=None, side="any", mcon=True, along=None):
        """side: "down" or "up" keeps the lane below or above y."""
        if side not in ("any", "down", "up"):
            raise RuleError(f"{self.c.name}: tap side {side!r}")
        self.taps.setdefault(net, []).append((x, y, side, mcon))
        if along:
            self.along[x, y] = along

    def pad(self, net, gate, position, side=None):
        """A pad's drop runs away from the band unless told otherwise, so it leaves the other
        pad row free for its neighbours."""
        side = side or ("down" if position == "lower" else "up")
        x0, y0, x1, y1 = self.c.span(gate, f"pad_{position}")
        self.tap(net, (x0 + x1) // 2, (y0 + y1) // 2, side)

    def link(self, lower, upper, x):
        """Two lanes of one net joined by a met1 drop at x."""
        self.tap(lower, x, mcon=False)
        self.tap(upper, x, mcon=False)
        self.links.append((lower, upper, x))

    def keep(self, net, layer, box):
        """Metal of a net drawn apart from the lanes, which the lanes of other nets keep clear of."""
        self.fixed.setdefault(net, []).append((layer, box))

    def fix_lane(self, net, lane):
        """The net's lane at y = lane, for metal drawn beside it that assumes it."""
        self.only[net] = lane

    def contact(self, net, x, y, along):
        """An mcon and its met1 landing drawn at (x, y), kept as the net's."""
        self.c.via(x, y, along)
        k = self.c.rules.nm["kit"]
        half = k["mcon_nm"] // 2
        end, side = half + k["met1_mcon_enc_nm"], half + k["met1_mcon_enc_side_nm"]
        ex, ey = (end, side) if along == "x" else (side, end)
        self.keep(net, "met1", (x - ex, y - ey, x + ex, y + ey))

    def wire(self, net, *points):
        """A met1 wire drawn along the points, kept as the net's."""
        self.c.wire(*points)
        half = self.c.rules.nm["kit"]["met1_width_nm"] // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.keep(net, "met1", (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def _near_rail(self, y):
        return y < NEAR_RAIL_NM or y > self.c.rules.nm["site"]["height_nm"] - NEAR_RAIL_NM

    def shapes(self, taps, lane):
        """[(layer, box)] of a net on a lane: contacts' landings, drops, vias and the lane."""
        k = self.c.rules.nm["kit"]
        half_mcon, half_via = k["mcon_nm"] // 2, k["via_nm"] // 2
        half_m1, half_m2 = k["met1_width_nm"] // 2, k["met2_width_nm"] // 2
        via_end = half_via + k["met2_via_enc_end_nm"]
        out, xs = [], []
        for x, y, _, mcon in taps:
            y = lane if y is None else y
            xs.append(x)
            contact_y = 0
            if mcon:
                long_y = self.along.get((x, y), "x" if self._near_rail(y) else "y") == "y"
                ex = half_mcon + (k["met1_mcon_enc_side_nm"] if long_y else k["met1_mcon_enc_nm"])
                contact_y = half_mcon + (k["met1_mcon_enc_nm"] if long_y else k["met1_mcon_enc_side_nm"])
                out.append(("met1", (x - ex, y - contact_y, x + ex, y + contact_y)))
            if y != lane:
                out.append(("met1", (x - half_m1, min(y, lane), x + half_m1, max(y, lane))))
            ex, ey = half_via + k["met1_via_enc_nm"], half_via + k["met1_via_enc_end_nm"]
            if self._near_rail(lane) or self.along.get((x, y)) == "x":
                ex, ey = ey, ex
            out.append(("met1", (x - ex, lane - ey, x + ex, lane + ey)))
            # a via close to its contact: the gap between the landings is filled, no notch
            if mcon and 0 < abs(y - lane) < ey + contact_y + 2 * k["met1_space_nm"]:
                out.append(("met1", (x - ex, min(y, lane), x + ex, max(y, lane))))
            out.append(("met2", (x - via_end, lane - half_via - k["met2_via_enc_nm"], x + via_end,
                                 lane + half_via + k["met2_via_enc_nm"])))
        out.append(("met2", (min(xs) - via_end, lane - half_m2, max(xs) + via_end, lane + half_m2)))
        return out

    def clashes(self, net, shapes, placed):
        """(other net, layer, box, its box) for every pair of metal closer than the kit's spacing."""
        k = self.c.rules.nm["kit"]
        space = {"met1": k["met1_space_nm"], "met2": k["met2_space_nm"]}
        found = []
        for other, theirs in placed.items():
            if other == net:
                continue
            for layer, a in shapes:
                for layer_b, b in theirs:
                    if layer_b != layer:
                        continue
                    dx = max(0, a[0] - b[2], b[0] - a[2])
                    dy = max(0, a[1] - b[3], b[1] - a[3])
                    if math.hypot(dx, dy) < space[layer]:
                        found.append((other, layer, a, b))
        return found

    def route(self, limit=20_000):
        """A lane for each net and the metal to draw, searched depth first: each step takes the
        net with the fewest lanes left, nearest lanes first, and a branch ends as soon as a net
        has none. Fails naming the net that found no lane, and what blocked each of its lanes."""
        c = self.c
        height = c.rules.nm["site"]["height_nm"]
        rail = c.rules.nm["rails"]["met1_width_nm"] // 2
        rows = list(range(c.y(1), c.y(10) + 1, c.rules.nm["grid"]["track_pitch_y_nm"] // 2))
        placed = {net: list(boxes) for net, boxes in self.fixed.items()}
        placed.setdefault("VGND", []).append(("met1", (-10**7, -rail, 10**7, rail)))
        placed.setdefault("VPWR", []).append(("met1", (-10**7, height - rail, 10**7, height + rail)))

        options = {}
        for net, taps in self.taps.items():
            fits = [lane for lane in rows if all(
                y is None or side == "any" or (side == "down" and lane <= y) or (side == "up" and lane >= y)
                for _, y, side, _ in taps)]
            if net in self.only:
                if self.only[net] not in fits:
                    raise RuleError(f"{c.name}: lane {self.only[net]} nm fixed for {net} is not a track row "
                                    f"its taps allow ({fits})")
                fits = [self.only[net]]
            fits.sort(key=lambda lane: sum(abs((lane if y is None else y) - lane) for _, y, _, _ in taps))
            options[net] = [(lane, s) for lane in fits if not self.clashes(net, s := self.shapes(taps, lane), placed)]
        shapes_of = {(net, lane): s for net, o in options.items() for lane, s in o}
        spans = {key: (min(b[0] for _, b in s), max(b[2] for _, b in s)) for key, s in shapes_of.items()}
        cache: dict = {}

        def fits(a, b):
            key = (a, b) if a < b else (b, a)
            if key not in cache:
                (a0, a1), (b0, b1) = spans[a], spans[b]
                cache[key] = (a0 > b1 + 400 or b0 > a1 + 400
                              or not self.clashes(a[0], shapes_of[a], {b[0]: shapes_of[b]}))
            return cache[key]

        chosen: dict[str, int] = {}
        tries, stuck = [0], {}

        def place(depth):
            free = {net: [lane for lane, _ in options[net] if all(fits((net, lane), (o, at)) for o, at in chosen.items())]
                    for net in options if net not in chosen}
            if not free:
                return True
            net = min(free, key=lambda n: len(free[n]))
            if not free[net]:
                if depth >= stuck.get("depth", -1):
                    stuck.update(depth=depth, net=net, blocked={
                        lane: sorted(o for o, at in chosen.items() if not fits((net, lane), (o, at)))
                        for lane, _ in options[net]})
                return False
            for lane in free[net]:
                tries[0] += 1
                if tries[0] > limit:
                    return False
                chosen[net] = lane
                if place(depth + 1):
                    return True
                del chosen[net]
            return False

        if not place(0):
            raise RuleError(f"{c.name}: no lane for {stuck.get('net')} after {tries[0]} trials (limit {limit}); "
                            f"its lanes and the nets in their way: {stuck.get('blocked')}")

        half_via = c.rules.nm["kit"]["via_nm"] // 2
        half_m1 = c.rules.nm["kit"]["met1_width_nm"] // 2
        for net, lane in chosen.items():
            for x, y, _, mcon in self.taps[net]:
                if mcon:
                    at = lane if y is None else y
                    c.via(x, at, self.along.get((x, y), "x" if self._near_rail(at) else "y"))
                c.design.append(templates.box("via", x - half_via, lane - half_via, x + half_via, lane + half_via))
            for layer, box in self.shapes(self.taps[net], lane):
                (c.m1 if layer == "met1" else c.m2)(*box)
        for lower, upper, x in self.links:
            a, b = sorted((chosen[lower], chosen[upper]))
            c.m1(x - half_m1, a, x + half_m1, b)
        self.chosen = chosen
        return chosen
