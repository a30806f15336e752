"""Implants the other way round from the logic cells (frame kind "tap"): psdm ends
tap_implant_clear_um below well_y and nsdm starts that far above it (DR-6). Each rail keeps
the logic cells' implant for the same distance, so two taps may meet corner to corner in
neighbouring rows."""
SITES = 1
KIND = "tap"


def draw(c):
    c.welltap(at=1)
