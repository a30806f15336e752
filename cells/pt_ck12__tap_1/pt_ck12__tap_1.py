SITES = 1
KIND = "tap"                # implants reversed round well_y


def draw(c):
    c.welltap(at=1)
