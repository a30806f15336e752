from __future__ import annotations

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

from ..rules import Rules


def placement(r: Rules) -> PlacementGrid:
    """Half-site x pitch: gate columns on the x tracks, contact columns on the site edges."""
    half = r.nm["site"]["width_nm"] // 2
    gx = OneDimGrid(name="pt_ck12_half_site_x", scope=[0, half], elements=[0])
    gy = OneDimGrid(name="pt_ck12_row_y", scope=[0, r.nm["site"]["height_nm"]], elements=[0])
    return PlacementGrid(name=r.raw["site"]["name"], vgrid=gx, hgrid=gy)


def tracks(r: Rules) -> RoutingGrid:
    """li1 vertical over met1 horizontal on the pin tracks, mcon at the crossings."""
    g, k = r.nm["grid"], r.nm["kit"]
    gv = OneDimGrid(name="pt_ck12_track_x", scope=[0, g["track_pitch_x_nm"]],
                    elements=[g["track_x0_nm"]])
    gh = OneDimGrid(name="pt_ck12_track_y", scope=[0, g["track_pitch_y_nm"]],
                    elements=[g["track_y0_nm"]])
    half_li = k["li1_width_nm"] // 2
    mcon = NativeInstanceTemplate(libname="pt_ck12", cellname="mcon")
    return RoutingGrid(
        name="pt_ck12_li1_met1", vgrid=gv, hgrid=gh,
        vwidth=CM([k["li1_width_nm"]]), hwidth=CM([k["li1_width_nm"]]),
        vextension=CM([half_li]), hextension=CM([half_li]),
        vlayer=CM([["li1", "drawing"]], dtype=object), hlayer=CM([["met1", "drawing"]], dtype=object),
        pin_vlayer=CM([["li1", "pin"]], dtype=object), pin_hlayer=CM([["met1", "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[mcon]]), dtype=object), primary_grid="horizontal",
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
        vextension0=CM([half_li]), hextension0=CM([half_li]))
