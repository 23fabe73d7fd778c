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


def minimax_ff(curves, lowest=0.0, steps=400):
    """cmim of at least `lowest` whose largest phase error over the corners is least, with each corner's
    error taken linear between its (fF, degrees) trials: (fF, that error with its sign, its corner)."""
    import numpy as np

    grids = {corner: sorted(points) for corner, points in curves.items()}
    values = [c for c, _ in next(iter(grids.values()))]
    if len(grids) == 0 or len(values) < 2 or any([c for c, _ in points] != values for points in grids.values()):
        raise ValueError("every corner needs the same two or more cmim trials")
    dense = np.unique(np.concatenate([np.linspace(low, high, steps) for low, high in zip(values, values[1:])]))
    dense = dense[dense >= lowest]
    if len(dense) == 0:
        raise ValueError(f"no trial reaches {lowest:g} fF")
    errors = {corner: np.interp(dense, values, [e for _, e in points]) for corner, points in grids.items()}
    names = list(errors)
    stacked = np.stack([errors[name] for name in names])
    worst = np.abs(stacked).max(axis=0)
    best = int(np.argmin(worst))
    row = int(np.argmax(np.abs(stacked[:, best])))
    return float(dense[best]), float(stacked[row, best]), names[row]
