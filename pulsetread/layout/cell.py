from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Text

from ..rules import Rules, RuleError
from . import grids, templates


@dataclass
class PinSpec:
    name: str
    direction: str            # INPUT | OUTPUT
    xy: tuple[int, int]       # the track crossing, nm
    use: str = "SIGNAL"       # SIGNAL | CLOCK


@dataclass
class Cell:
    name: str
    sites: int
    rules: Rules
    kind: str = "logic"       # frame implants: logic | tap
    pins: list[PinSpec] = field(default_factory=list)

    def __post_init__(self):
        r = self.rules
        self.width = self.sites * r.nm["site"]["width_nm"]
        if self.width > r.nm["site"]["max_cell_width_nm"]:
            raise RuleError(f"{self.name}: {self.width} nm is wider than site.max_cell_width_um")
        self.design = Design(name=self.name, libname=templates.LIB)

        # placement x in half sites: S/D columns at even indices, gate columns at odd ones
        self.placement_grid = grids.placement(r)
        self.track_grid = grids.tracks(r)
        self.templates = {"frame": templates.frame_template(r), "mos": templates.mos_template(r),
                          "join": templates.join_template(r), "gate": templates.gate_template(r),
                          "welltap": templates.welltap_template(r)}
        self._placed = 0
        self._place("frame", 0, {"sites": self.sites, "kind": self.kind})
        self.gate_columns: list[int] = []
        self.joined: list[tuple[int, int]] = []

        height = r.nm["site"]["height_nm"]
        x0 = r.track_x(0)
        self.labels = [("met1_label", "VGND", (x0, 0)), ("met1_label", "VPWR", (x0, height))]
        if self.kind == "logic":
            self.labels += [("nwell_label", "VPB", (x0, height - r.nm["grid"]["track_y0_nm"])),
                            ("pwell_label", "VNB", (x0, r.nm["grid"]["track_y0_nm"]))]

    def _place(self, template, at, params):
        self._placed += 1
        inst = self.templates[template].generate(name=f"I{template}{self._placed}", params=params)
        self.design.place(inst=inst, grid=self.placement_grid, mn=[at, 0])
        return inst

    def mos(self, kind: str, at: int, w_um: float, fingers: int = 1):
        """A row of `fingers` fingers of width w_um whose first S/D column is at half-site
        index `at` (even)."""
        if at % 2:
            raise RuleError(f"{self.name}: a finger row starts on an S/D column (even index), got {at}")
        return self._place("mos", at, {"kind": kind, "w": round(w_um * 1000), "fingers": fingers})

    def gate(self, at: int, pads: list[tuple[str, float]], split: bool = False):
        """A gate column at half-site index `at` (odd); pads [(position, dx um)].
        split: the n and p gates carry different nets, each with its own pad."""
        if at % 2 == 0:
            raise RuleError(f"{self.name}: a gate sits on a gate column (odd index), got {at}")
        self.gate_columns.append(at)
        return self._place("gate", at, {"pads": [(p, round(dx * 1000)) for p, dx in pads], "split": split})

    def join(self, left, right, dx_um: float = 0.0):
        """Continue finger row `left`'s diffusion to row `right` of the same kind, whose first
        S/D column lies a whole number of sites past left's last; no gate may sit between.
        Rows of two widths jog in the middle, moved by dx_um."""
        a, b = left.params, right.params
        if a["kind"] != b["kind"]:
            raise RuleError(f"{self.name}: a join runs within one kind of row, got {a['kind']} and {b['kind']}")
        half = self.rules.nm["site"]["width_nm"] // 2
        last = int(left.xy[0]) // half + 2 * a["fingers"]
        first = int(right.xy[0]) // half
        if first <= last:
            raise RuleError(f"{self.name}: a join runs left to right, from column {last} to {first}")
        self.joined.append((last, first))
        return self._place("join", last, {"kind": a["kind"], "w_left": a["w"], "w_right": b["w"],
                                          "sites": (first - last) // 2, "dx": round(dx_um * 1000)})

    def welltap(self, at: int):
        return self._place("welltap", at, {})

    @staticmethod
    def span(inst, pin: str) -> tuple[int, int, int, int]:
        """(x0, y0, x1, y1) of an instance pin, in cell coordinates."""
        xy = np.asarray(inst.pins[pin].xy)
        return int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1])

    def li(self, x0: int, y0: int, x1: int, y1: int):
        self.design.append(templates.box("li1", x0, y0, x1, y1))

    def m1(self, x0: int, y0: int, x1: int, y1: int):
        self.design.append(templates.box("met1", x0, y0, x1, y1))

    def m2(self, x0: int, y0: int, x1: int, y1: int):
        self.design.append(templates.box("met2", x0, y0, x1, y1))

    def via(self, x: int, y: int, along: str = "x"):
        """An mcon at (x, y) on li1, with a met1 landing long along x or y: m1.5 on those two
        ends, m1.4 on the other two."""
        kit = self.rules.nm["kit"]
        half_mcon = kit["mcon_nm"] // 2
        end, side = half_mcon + kit["met1_mcon_enc_nm"], half_mcon + kit["met1_mcon_enc_side_nm"]
        if along not in ("x", "y"):
            raise RuleError(f"{self.name}: a landing runs along x or y, got {along!r}")
        ex, ey = (end, side) if along == "x" else (side, end)
        self.design.append(templates.box("mcon", x - half_mcon, y - half_mcon, x + half_mcon, y + half_mcon))
        self.m1(x - ex, y - ey, x + ex, y + ey)

    def wire(self, *points: tuple[int, int]):
        """A met1 wire of the kit's minimum width along Manhattan points, square at its ends."""
        half_width = self.rules.nm["kit"]["met1_width_nm"] // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise RuleError(f"{self.name}: met1 wire segment ({x0}, {y0})-({x1}, {y1}) is not Manhattan")
            self.m1(min(x0, x1) - half_width, min(y0, y1) - half_width,
                    max(x0, x1) + half_width, max(y0, y1) + half_width)

    def to_rail(self, inst, pin: str):
        """Run an S/D column's li1 into the rail it lies nearest to."""
        x0, y0, x1, y1 = self.span(inst, pin)
        height = self.rules.nm["site"]["height_nm"]
        half_li1_rail = self.rules.nm["rails"]["li1_width_nm"] // 2
        if y1 < height // 2:
            self.li(x0, -half_li1_rail, x1, y1)
        else:
            self.li(x0, y0, x1, height + half_li1_rail)

    @property
    def has_gates(self) -> bool:
        return bool(self.gate_columns)

    @property
    def half_li1(self) -> int:
        return self.rules.nm["kit"]["li1_width_nm"] // 2

    def x(self, i: int) -> int:
        return self.track(i, 0)[0]

    def y(self, j: int) -> int:
        return self.track(0, j)[1]

    def track(self, i: int, j: int) -> tuple[int, int]:
        x, y = self.track_grid[i, j]
        return int(x), int(y)

    def pin(self, name: str, i: int, j: int, direction: str, join: list[tuple[int, int]] = (), use: str = "SIGNAL"):
        """A signal pin at track crossing (i, j): mcon, met1 landing, li1 label.
        `join`: more crossings of the same pin, each with an mcon; one met1 landing spans all.
        `use`: the LEF pin's USE, CLOCK for a clock input."""
        if use not in ("SIGNAL", "CLOCK"):
            raise RuleError(f"{self.name}: pin {name} has use {use!r}, want SIGNAL or CLOCK")
        half_mcon = self.rules.nm["kit"]["mcon_nm"] // 2
        land = self.rules.nm["pins"]["landing_nm"] // 2
        points = [self.track(i, j)] + [self.track(a, b) for a, b in join]
        for x, y in points:
            self.design.append(templates.box("mcon", x - half_mcon, y - half_mcon,
                                             x + half_mcon, y + half_mcon))
        xs, ys = [p[0] for p in points], [p[1] for p in points]
        self.design.append(templates.box("met1", min(xs) - land, min(ys) - land, max(xs) + land, max(ys) + land))
        x, y = points[0]
        self.labels.append(("li1_label", name, (x, y)))
        self.pins.append(PinSpec(name, direction, (x, y), use))

    def finish(self):
        for last, first in self.joined:
            inside = [g for g in self.gate_columns if last < g < first]
            if inside:
                raise RuleError(f"{self.name}: gate column {inside[0]} lies on the diffusion joined "
                                f"from column {last} to {first}")
        if self.has_gates:
            self.design.append(templates.npc_strip(self.rules, self.width))
        for layer, text, (x, y) in self.labels:
            self.design.append(Text(xy=[x, y], layer=[layer, "drawing"], text=text))
        return self
