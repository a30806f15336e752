SITES = 1


def draw(c):
    pass
