def position(bare_deg):
    """Where the cmim goes for an uncompensated phase error of the attenuating path over the reference.

    An attenuating path that lags wants a lead (cmim across the series arms), one that leads a lag."""
    return "bridge" if bare_deg < 0 else "centre"


def zero_crossing_ff(points):
    """cmim that brings the phase error to zero, by linear interpolation between the first two
    neighbouring (fF, degrees) points that bracket zero; None where no pair does."""
    for (c0, e0), (c1, e1) in zip(points, points[1:]):
        if e0 == 0 or (e0 < 0) != (e1 < 0):
            return c0 + (c1 - c0) * e0 / (e0 - e1)
    return None
