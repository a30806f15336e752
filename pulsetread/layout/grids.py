"""laygo2 grids of the pt_ck12 site, built from the rule table (nm units).

- placement: x pitch of half a site (gate columns sit on x tracks, contact columns on
  site edges), one row of site height.
- tracks: li1 (vertical) over met1 (horizontal) on the pin track grid, mcon at crossings;
  a pin at (i, j) lies at x = track_x0 + i pitch_x, y = track_y0 + j pitch_y.
"""
from __future__ import annotations

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

from ..rules import Rules


def placement(r: Rules) -> PlacementGrid:
    half = r.nm["site"]["width_um"] // 2
    gx = OneDimGrid(name="pt_ck12_half_site_x", scope=[0, half], elements=[0])
    gy = OneDimGrid(name="pt_ck12_row_y", scope=[0, r.nm["site"]["height_um"]], elements=[0])
    return PlacementGrid(name=r.raw["site"]["name"], vgrid=gx, hgrid=gy)


def tracks(r: Rules) -> RoutingGrid:
    g, k = r.nm["grid"], r.nm["kit"]
    gv = OneDimGrid(name="pt_ck12_track_x", scope=[0, g["track_pitch_x_um"]],
                    elements=[g["track_x0_um"]])
    gh = OneDimGrid(name="pt_ck12_track_y", scope=[0, g["track_pitch_y_um"]],
                    elements=[g["track_y0_um"]])
    half_li = k["li1_width_um"] // 2
    mcon = NativeInstanceTemplate(libname="pt_ck12", cellname="mcon")
    return RoutingGrid(
        name="pt_ck12_li1_met1", vgrid=gv, hgrid=gh,
        vwidth=CM([k["li1_width_um"]]), hwidth=CM([k["li1_width_um"]]),
        vextension=CM([half_li]), hextension=CM([half_li]),
        vlayer=CM([["li1", "drawing"]], dtype=object), hlayer=CM([["met1", "drawing"]], dtype=object),
        pin_vlayer=CM([["li1", "pin"]], dtype=object), pin_hlayer=CM([["met1", "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[mcon]]), dtype=object), primary_grid="horizontal",
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
        vextension0=CM([half_li]), hextension0=CM([half_li]))
