"""pt_ck12__tap_1 layout: ties VGND to the p-substrate and VPWR to the n-well; 1 site.

Implants the other way round from the logic cells (frame kind "tap"): psdm ends
tap_implant_clear_um below well_y and nsdm starts that far above it (DR-6).
"""
SITES = 1
KIND = "tap"


def draw(c):
    c.welltap(at=1)
