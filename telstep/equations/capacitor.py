import math

GRID_UM = 0.005
EPSILON_UM = 1e-9

# CMIM_CORE
# cap_carea of cornerCAP.lib and CJSW, TC1, TC2 and TNOM of cmim_core in capacitors_mod.lib.
# The subcircuit passes w and l in um with scale = 1, so CJ reads as F/um2 and CJSW as F/um.
AREA_FF_UM2 = {"typ": 1.5, "wcs": 1.1 * 1.5, "bcs": 0.9 * 1.5}
EDGE_FF_UM = 0.04
TC1 = 3.6e-6
TC2 = 2e-9
TNOM_C = 27.0

# PCELL LIMITS
# cmim_code.py declares Wmin = Lmin = cmim_minLW and Cmax = cmim_maxC from sg13g2_tech.json.
# Cmax applies to the PCell's own C figure (CbCapCalc in utility_functions.py: cmim_caspec,
# cmim_cpspec, sides grown by cmim_lwd), so the largest square is 72.965 um, inside the
# 5625 um2 per device of DRC rule MIM.g.
MIN_SIDE_UM = 1.14
PCELL_MAX_FF = 8000.0
# the kit's DRC wants 1.30 um2 of MIM per device (MIM.f), more than the PCell's smallest square
MIN_AREA_UM2 = 1.30
PCELL_AREA_FF_UM2 = 1.5
PCELL_EDGE_FF_UM = 0.04
PCELL_GROWTH_UM = 0.01

# The PCell draws the Metal5 plate Mim_c beyond the MIM layer on every side (cmim_code.py,
# bottomMetalBBox, Mim_c = 0.6 in sg13g2_tech.json).
PLATE_ENCLOSURE_UM = 0.6

# METAL5 TO SUBSTRATE
# ihp-sg13g2.tech extract section (file ihp-sg13g2-extract.tech), nominal variant (),
# "metal5->subs": defaultoverlap 7.136 aF/um2 and defaultsideoverlap 27.527 aF/um.
PLATE_AREA_FF_UM2 = 7.136e-3
PLATE_FRINGE_FF_UM = 27.527e-3


def _refuse(wanted, reason):
    raise ValueError(f"cap_cmim: {wanted}: {reason}")


def _number(wanted, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _refuse(wanted, f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        _refuse(wanted, f"{name} = {value!r} must be positive and finite")
    return float(value)


def _conditions(wanted, corner):
    """Area capacitance and temperature factor at a corner."""
    if not isinstance(corner, dict):
        _refuse(wanted, f"corner {corner!r} is not a corner")
    cap = corner.get("cap")
    if cap not in AREA_FF_UM2:
        _refuse(wanted, f"corner {corner.get('name')!r} has cap = {cap!r}, not one of {', '.join(AREA_FF_UM2)}")
    temp = corner.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        _refuse(wanted, f"corner {corner.get('name')!r} has temp = {temp!r}")
    delta = temp - TNOM_C
    return AREA_FF_UM2[cap], 1 + delta * (TC1 + delta * TC2)


def pcell_ff(w_um, l_um):
    """The C figure that the cmim PCell computes for itself."""
    w_um = w_um + PCELL_GROWTH_UM
    l_um = l_um + PCELL_GROWTH_UM
    return PCELL_AREA_FF_UM2 * w_um * l_um + 2 * PCELL_EDGE_FF_UM * (w_um + l_um)


def _check_size(wanted, w_um, l_um):
    for name, side in (("w", w_um), ("l", l_um)):
        if side < MIN_SIDE_UM - EPSILON_UM:
            _refuse(wanted, f"{name} = {side} um is under the PCell minimum of {MIN_SIDE_UM} um")
    if w_um * l_um < MIN_AREA_UM2 - EPSILON_UM:
        _refuse(wanted, f"{w_um} um x {l_um} um is {w_um * l_um:.4f} um2, under the {MIN_AREA_UM2} um2 of DRC rule MIM.f")
    figure = pcell_ff(w_um, l_um)
    if figure > PCELL_MAX_FF:
        _refuse(wanted, f"{w_um} um x {l_um} um is {figure:.1f} fF by the PCell's figure, "
                        f"over its Cmax of {PCELL_MAX_FF:.0f} fF")


def capacitance_ff(w_um, l_um, corner):
    """Capacitance of one cap_cmim (MIM layer w x l) at a corner."""
    wanted = f"w = {w_um!r} um, l = {l_um!r} um"
    w_um = _number(wanted, "w_um", w_um)
    l_um = _number(wanted, "l_um", l_um)
    area, temperature = _conditions(wanted, corner)
    _check_size(wanted, w_um, l_um)
    return (area * w_um * l_um + 2 * EDGE_FF_UM * (w_um + l_um)) * temperature


def smallest_side_um():
    """Side of the smallest square cap_cmim that the PCell draws and DRC passes."""
    side = max(MIN_SIDE_UM, math.sqrt(MIN_AREA_UM2))
    return round(math.ceil(round(side / GRID_UM, 6)) * GRID_UM, 3)


def side_um(c_ff, corner):
    """Side on the grid of a square cap_cmim of c_ff at a corner."""
    wanted = f"{c_ff!r} fF"
    c_ff = _number(wanted, "c_ff", c_ff)
    area, temperature = _conditions(wanted, corner)

    # area * s^2 + 4 * edge * s = c / temperature
    exact = (-4 * EDGE_FF_UM + math.sqrt((4 * EDGE_FF_UM) ** 2 + 4 * area * c_ff / temperature)) / (2 * area)
    snapped = round(round(exact / GRID_UM) * GRID_UM, 3)
    _check_size(f"{wanted} at {corner.get('name')}", snapped, snapped)
    return snapped


def bottom_plate_ff(w_um, l_um):
    """Capacitance of the drawn Metal5 plate to the substrate."""
    wanted = f"w = {w_um!r} um, l = {l_um!r} um"
    w_um = _number(wanted, "w_um", w_um)
    l_um = _number(wanted, "l_um", l_um)
    _check_size(wanted, w_um, l_um)
    plate_w = w_um + 2 * PLATE_ENCLOSURE_UM
    plate_l = l_um + 2 * PLATE_ENCLOSURE_UM
    return PLATE_AREA_FF_UM2 * plate_w * plate_l + PLATE_FRINGE_FF_UM * 2 * (plate_w + plate_l)


def parasitic_fraction(w_um, l_um, corner):
    """Bottom-plate capacitance over the cmim capacitance."""
    return bottom_plate_ff(w_um, l_um) / capacitance_ff(w_um, l_um, corner)
