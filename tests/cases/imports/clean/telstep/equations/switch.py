from telstep import corners


def ron_ohm(width, corner):
    return 640 / width if corner == corners.TT else None
