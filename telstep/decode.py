DPDT_NAMES = ("a", "b", "c")        # dpdt_a sits after the first steered bit from RFIN
WEIGHTS = (0.5, 1, 2, 4, 8, 16)     # bit k of a code


class DecodeError(ValueError):
    pass


def label(weight):
    return f"{weight:g}".replace(".", "p")


# GATE LINES

def lines(design):
    """The 22 gate lines of the core, in port order."""
    names = ["S0P5", "S1"]
    for weight in sorted(design.order):
        names += [f"T{label(weight)}R", f"T{label(weight)}A"]
    for position in DPDT_NAMES[:len(design.order) - 1]:
        names += [f"D{position.upper()}{pair}" for pair in ("AC", "AD", "BC", "BD")]
    return names


def line_levels(design, code):
    """On (True) or off for every gate line at one code; bit k of the code is the bit of weight 0.5 x 2^k dB."""
    if not 0 <= code < 64:
        raise DecodeError(f"code {code} is outside 0 to 63")
    attenuating = {weight: bool(code >> index & 1) for index, weight in enumerate(WEIGHTS)}
    levels = {"S0P5": attenuating[0.5], "S1": attenuating[1]}
    for weight in design.order:
        levels[f"T{label(weight)}A"] = attenuating[weight]
        levels[f"T{label(weight)}R"] = not attenuating[weight]
    for position, (first, second) in zip(DPDT_NAMES, zip(design.order, design.order[1:])):
        for pair, (att_first, att_second) in (("AC", (False, False)), ("AD", (False, True)),
                                              ("BC", (True, False)), ("BD", (True, True))):
            levels[f"D{position.upper()}{pair}"] = (attenuating[first] == att_first
                                                   and attenuating[second] == att_second)
    return levels


