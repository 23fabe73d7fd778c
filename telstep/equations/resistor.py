import math
from dataclasses import dataclass

GRID_UM = 0.005
TNOM_C = 27.0
EPSILON_UM = 1e-9

# r3_cmc clips the device temperature to tminclip and tmaxclip, refused here instead
TEMP_RANGE_C = (-100.0, 500.0)


@dataclass(frozen=True)
class Kind:
    sheet_ohm: dict             # res corner -> ohm per square
    width_offset_um: float      # added to the drawn width
    head_ohm_um: float          # rzspec, one head is head_ohm_um / w
    tc1: float
    tc2: float
    tc1_head: float
    tc2_head: float
    min_w_um: float
    min_l_um: float
    max_w_um: float
    max_l_um: float


# KIT RESISTORS
# Sheet values are from cornerRES.lib, the rest from resistors_mod.lib. The width offset is
# counted twice because the subcircuit passes W = w + dw to r3_cmc, whose xw adds dw again.
# PCell limits are {kind}_minW, _minL, _maxW and _maxL of sg13g2_tech.json in sg13g2_pycell_lib.
# rppd_code.py, rsil_code.py and rhigh_code.py declare Wmin and Lmin from them, and rppd_code.py
# quietly draws a smaller w or l at the minimum, so such a value is refused here.
KINDS = {
    "rppd": Kind(sheet_ohm={"typ": 260.0, "wcs": 286.0, "bcs": 234.0}, width_offset_um=2 * 0.006,
                 head_ohm_um=35.0, tc1=170e-6, tc2=0.4e-6, tc1_head=-950e-6, tc2_head=0.0,
                 min_w_um=0.5, min_l_um=0.5, max_w_um=1000.0, max_l_um=1000.0),
    "rsil": Kind(sheet_ohm={"typ": 7.0, "wcs": 7.98, "bcs": 6.02}, width_offset_um=2 * 0.01,
                 head_ohm_um=4.5, tc1=3100e-6, tc2=0.3e-6, tc1_head=3100e-6, tc2_head=0.3e-6,
                 min_w_um=0.5, min_l_um=0.5, max_w_um=1000.0, max_l_um=1000.0),
    "rhigh": Kind(sheet_ohm={"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}, width_offset_um=2 * -0.04,
                  head_ohm_um=80.0, tc1=-2300e-6, tc2=2.1e-6, tc1_head=-2300e-6, tc2_head=2.1e-6,
                  min_w_um=0.5, min_l_um=0.96, max_w_um=1000.0, max_l_um=1000.0),
}


def _refuse(kind, wanted, reason):
    raise ValueError(f"{kind}: {wanted}: {reason}")


def _kind(kind, wanted):
    if not isinstance(kind, str) or kind not in KINDS:
        _refuse(kind, wanted, f"not a kit resistor ({', '.join(KINDS)})")
    return KINDS[kind]


def _number(kind, wanted, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _refuse(kind, wanted, f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        _refuse(kind, wanted, f"{name} = {value!r} must be positive and finite")
    return float(value)


def _conditions(kind, wanted, corner):
    """Sheet resistance and the body and head temperature factors at a corner."""
    device = KINDS[kind]
    if not isinstance(corner, dict):
        _refuse(kind, wanted, f"corner {corner!r} is not a corner")
    res = corner.get("res")
    if res not in device.sheet_ohm:
        _refuse(kind, wanted, f"corner {corner.get('name')!r} has res = {res!r}, "
                              f"not one of {', '.join(device.sheet_ohm)}")
    temp = corner.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        _refuse(kind, wanted, f"corner {corner.get('name')!r} has temp = {temp!r}")
    if not TEMP_RANGE_C[0] <= temp <= TEMP_RANGE_C[1]:
        _refuse(kind, wanted, f"corner {corner.get('name')!r} at {temp} C is outside the model's "
                              f"{TEMP_RANGE_C[0]} to {TEMP_RANGE_C[1]} C")
    delta = temp - TNOM_C
    body = max(1 + delta * (device.tc1 + delta * device.tc2), 0.01)
    head = max(1 + delta * (device.tc1_head + delta * device.tc2_head), 0.01)
    return device.sheet_ohm[res], body, head


def _check_side(kind, wanted, name, value, low, high):
    if value < low - EPSILON_UM:
        _refuse(kind, wanted, f"{name} = {value} um is under the PCell minimum of {low} um")
    if value > high + EPSILON_UM:
        _refuse(kind, wanted, f"{name} = {value} um is over the PCell maximum of {high} um")


def heads_ohm(kind, w_um, corner):
    """Both head and end resistances of one straight resistor."""
    wanted = f"heads at w = {w_um!r} um"
    device = _kind(kind, wanted)
    w_um = _number(kind, wanted, "w_um", w_um)
    _, _, head = _conditions(kind, wanted, corner)
    _check_side(kind, wanted, "w", w_um, device.min_w_um, device.max_w_um)
    return 2 * device.head_ohm_um / w_um * head


def resistance_ohm(kind, w_um, l_um, corner):
    """DC resistance at zero bias of a straight kit resistor (b = 0) at a corner."""
    # The depletion (dfinf) and velocity saturation (ecrit) terms of r3_cmc vanish at zero bias.
    # With 1 V across the shortest rppd they lower the current by 0.07 %.
    wanted = f"w = {w_um!r} um, l = {l_um!r} um"
    device = _kind(kind, wanted)
    w_um = _number(kind, wanted, "w_um", w_um)
    l_um = _number(kind, wanted, "l_um", l_um)
    sheet, body, head = _conditions(kind, wanted, corner)
    _check_side(kind, wanted, "w", w_um, device.min_w_um, device.max_w_um)
    _check_side(kind, wanted, "l", l_um, device.min_l_um, device.max_l_um)
    return sheet * l_um / (w_um + device.width_offset_um) * body + 2 * device.head_ohm_um / w_um * head


def length_um(kind, r_ohm, w_um, corner):
    """Drawn length on the grid that gives r_ohm at a corner."""
    wanted = f"{r_ohm!r} ohm at w = {w_um!r} um"
    device = _kind(kind, wanted)
    r_ohm = _number(kind, wanted, "r_ohm", r_ohm)
    w_um = _number(kind, wanted, "w_um", w_um)
    sheet, body, head = _conditions(kind, wanted, corner)
    _check_side(kind, wanted, "w", w_um, device.min_w_um, device.max_w_um)

    heads = 2 * device.head_ohm_um / w_um * head
    if r_ohm <= heads:
        _refuse(kind, wanted, f"the head and end terms alone are {heads:.6g} ohm at {corner.get('name')}")

    exact = (r_ohm - heads) * (w_um + device.width_offset_um) / (sheet * body)
    snapped = round(round(exact / GRID_UM) * GRID_UM, 3)
    _check_side(kind, wanted, "l", snapped, device.min_l_um, device.max_l_um)
    return snapped
