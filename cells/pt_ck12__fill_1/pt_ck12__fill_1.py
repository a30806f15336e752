"""pt_ck12__fill_1 layout: rails, n-well and implants continuous; no devices; 1 site."""
SITES = 1


def draw(c):
    pass
