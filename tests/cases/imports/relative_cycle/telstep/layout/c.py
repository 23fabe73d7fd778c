thing = 1


def draw():
    from ..layout import a

    return a
