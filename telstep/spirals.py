from telstep.decode import label
from telstep.equations import inductor

SPIRAL_SPACE_UM = 2.0               # TopMetal2 spacing (TM2.b) between the outer turns of two spirals


class PlanError(ValueError):
    pass


# PLACES
def places(spec):
    """Every inductor cell of the chain and the inductance that the spec gives it, in chain order."""
    found = {"ind_in": spec.inductor.rfin_ph}
    for weight, pair in sorted(spec.inductor.bits.items()):
        found[f"ind_t{weight:g}_ref"] = pair.ref_ph
        found[f"ind_t{weight:g}_att"] = pair.att_ph
    found["ind_out"] = spec.inductor.rfout_ph
    return found


def names(spec):
    return list(places(spec))


def geometries(spec):
    """The geometry of every inductor cell, picked by the equations from its value."""
    picked = {}
    for cell, value in places(spec).items():
        try:
            picked[cell] = inductor.pick(value, spec.inductor.width_um)
        except inductor.InductorError as error:
            raise PlanError(f"{cell}: {error}") from error
    return picked


def closest_pitch_um(geometry):
    """Centre pitch of two spirals whose outer turns sit at the TopMetal2 spacing."""
    return inductor.evaluate(geometry)["dout"] * 1e6 + SPIRAL_SPACE_UM


# ROWS OF THE CORE
def rows(order):
    """The spirals of the row above the band and of the row below it, each from the RFIN end; order is the
    steered bits' from RFIN."""
    return {"top": ["ind_in"] + [f"ind_t{label(weight)}_ref" for weight in order],
            "bottom": [f"ind_t{label(weight)}_att" for weight in order] + ["ind_out"]}


def pitch_um(spec):
    """Centre pitch of the spirals in both rows: the largest spiral's outer turn plus the spec's spacing."""
    found = geometries(spec)
    return max(closest_pitch_um(geometry) for geometry in found.values()) - SPIRAL_SPACE_UM + spec.inductor.spacing_um


def mutuals(spec, order):
    """Mutual inductance in pH of every two spirals of one row, by the model at their distance on the row's
    pitch, as (cell, cell, pH). Every cell has its A toward RFIN, so the two are traversed the same way
    and the model's sign holds. The rows' centres sit about 170 um apart across the band, where the drawn
    core gives under 0.02 pH, so no pair spans them."""
    found = geometries(spec)
    pitch = pitch_um(spec)
    pairs = []
    for names in rows(order).values():
        for first, a in enumerate(names):
            for second in range(first + 1, len(names)):
                b = names[second]
                pairs.append((a, b, inductor.mutual_ph(found[a], found[b], (second - first) * pitch)))
    return pairs
