import math

from telstep import corners, spec


def ron_ohm(width):
    return math.nan if spec.BAD else corners.TT
