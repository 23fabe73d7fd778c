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


PLATE_TIE_DEG = 0.1     # phase that a larger cmim must buy over a smaller drawn trial


def smallest_within(curves, pick, tie_deg=PLATE_TIE_DEG):
    """The smallest trial under a pick (fF, error, corner) whose worst corner lies within tie_deg of the
    pick's, as (fF, that error with its sign, its corner), or the pick where none does. A larger cmim
    brings its own plate onto the T's ports, so a gain under tie_deg does not pay for it."""
    c_ff, expected, _ = pick
    grids = {corner: dict(points) for corner, points in curves.items()}
    if not grids:
        raise ValueError("every corner needs the same cmim trials")
    values = sorted(next(iter(grids.values())))
    if any(sorted(points) != values for points in grids.values()):
        raise ValueError("every corner needs the same cmim trials")
    for value in values:
        if value >= c_ff:
            break
        corner, error = max(((name, points[value]) for name, points in grids.items()), key=lambda item: abs(item[1]))
        if abs(error) <= abs(expected) + tie_deg:
            return float(value), float(error), corner
    return pick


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
