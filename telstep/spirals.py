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
