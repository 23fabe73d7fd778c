from telstep.bitcells import CellError
from telstep.layout import kit
from telstep.layout.composite import Composite
from telstep.layout.kit import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, TV1_M5, TV1_SIZE, TV1_SPACE,
                                TV1_TM1, VIA1, VIA1_SIZE, VIA1_SPACE, VIA2, VIA2_SIZE, VIA2_SPACE, VIA3, VIA3_SIZE,
                                VIA3_SPACE, VIA4, VIA4_SIZE, VIA4_SPACE, Drawer)
from telstep.layout.switch import BUS_W, RAIL_H

# FLOOR PLAN, um
HEAD = 0.43                 # rppd poly head beyond the body
HEAD_METAL = 0.13           # body edge to the head's Metal1
HEAD_GAP = 0.25             # poly between the two mid heads
IMPLANT = 0.61              # rppd pSD and EXTBlock beyond the body, along its length
SIDE_IMPLANT = 0.20         # the same across its width
MIM_EDGE = 0.60             # Metal5 plate beyond the MIM
CAP_GAP = 1.0               # TB line to a centre cap's plate, and the T's heads to it
ROW_GAP = 1.0               # R2 to the T
STACK_H = 1.64              # via stacks along a line, long enough for two TopVia1
TAP_W = 2.0
EDGE = 0.3
M5_SPACE = 0.24
RISE = (METAL2, METAL3, METAL4)     # under the cap's Via4
STRAP_FROM = 20.0           # heads at least this long get Metal2 along their Metal1

TM1_W = 1.64
CMIM_TM1_INSET = 0.295      # the cmim PCell's TopMetal1 inside its MIM

PLATES = ("TA", "TB"), ("mid", "VSS")   # bridge and centre; the top plate comes first
EXPECTED = {
    "R1A": ("rppd", ("TA", "mid", "VSS")),
    "R1B": ("rppd", ("mid", "TB", "VSS")),
    "R2": ("rppd", ("mid", "VSS", "VSS")),
    "C1": ("cap_cmim", None),
}


def _checked(name, parts):
    found = {}
    for part in parts:
        if part.name not in EXPECTED:
            raise CellError(f"{name}: no place for a part {part.name} ({part.kind}) in a T-network bit")
        kind, nodes = EXPECTED[part.name]
        if part.kind != kind:
            raise CellError(f"{name}: {part.name} is a {part.kind}, not a {kind}")
        if part.name in found:
            raise CellError(f"{name}: {part.name} is given twice")
        if nodes is not None and tuple(part.nodes) != nodes:
            raise CellError(f"{name}: {part.name} joins {' '.join(part.nodes)}, not {' '.join(nodes)}")
        if not (part.w_um > 0 and part.l_um > 0):
            raise CellError(f"{name}: {part.name} has no size (w {part.w_um} um, l {part.l_um} um)")
        found[part.name] = part
    missing = [part for part in EXPECTED if part not in found]
    if missing:
        raise CellError(f"{name}: the T-network bit has no {', '.join(missing)}")
    if (found["R1A"].w_um, found["R1A"].l_um) != (found["R1B"].w_um, found["R1B"].l_um):
        raise CellError(f"{name}: R1A and R1B differ, so the T is not symmetric")
    if tuple(found["C1"].nodes) not in PLATES:
        raise CellError(f"{name}: C1 joins {' '.join(found['C1'].nodes)}; a T-network bit takes the cap "
                        f"across TA TB (bridge) or mid VSS (centre)")
    return found



def _size(value):
    return f"{kit.um(value):g}u"


def _line(d, x0, y0, x1, y1):
    """Metal1 and Metal2 with Via1 along, as the switch cells' RF buses."""
    d.box(METAL1, x0, y0, x1, y1)
    d.box(METAL2, x0, y0, x1, y1)
    d.via_row(VIA1, VIA1_SIZE, VIA1_SPACE, min(x0, x1) + 0.06, min(y0, y1) + 0.06, max(x0, x1) - 0.06, max(y0, y1) - 0.06)


CUTS = {METAL2: (VIA1, VIA1_SIZE, VIA1_SPACE), METAL3: (VIA2, VIA2_SIZE, VIA2_SPACE),
        METAL4: (VIA3, VIA3_SIZE, VIA3_SPACE)}


def _strap(d, x0, x1, y0, y1, cut_x0, cut_x1, layers):
    """Metals over a resistor head, each tied to the one below by a row of cuts over the head's Metal1."""
    for metal in layers:
        d.box(metal, x0, y0, x1, y1)
        d.via_row(*CUTS[metal], cut_x0 + 0.01, y0 + 0.06, cut_x1 - 0.01, y1 - 0.06)


def _stack(d, x0, y0, x1, y1, top_x=None):
    """Via2 to Via4 and their pads over a line, and a column of TopVia1 at top_x for a top plate."""
    for metal in (METAL3, METAL4, METAL5):
        d.box(metal, x0, y0, x1, y1)
    inner = (x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    d.via_row(VIA2, VIA2_SIZE, VIA2_SPACE, *inner)
    d.via_row(VIA3, VIA3_SIZE, VIA3_SPACE, *inner)
    d.via_row(VIA4, VIA4_SIZE, VIA4_SPACE, *inner)
    if top_x is None:
        return None
    count = max(1, int((y1 - y0 - 2 * TV1_M5 - TV1_SIZE) / (TV1_SIZE + TV1_SPACE) + 1e-9) + 1)
    span = count * TV1_SIZE + (count - 1) * TV1_SPACE
    cy, h = kit.um((y0 + y1) / 2), TV1_SIZE / 2
    d.box(METAL5, top_x - h - TV1_M5, cy - span / 2 - TV1_M5, top_x + h + TV1_M5, cy + span / 2 + TV1_M5)
    for k in range(count):
        bottom = cy - span / 2 + k * (TV1_SIZE + TV1_SPACE)
        d.box(TOPVIA1, top_x - h, bottom, top_x + h, bottom + TV1_SIZE)
    return cy - span / 2 - TV1_TM1, cy + span / 2 + TV1_TM1


def _top_plate(d, top_x, tv_y0, tv_y1, strap_x1, mim_cy):
    """A column of TopVia1 on a Metal5 pad from tv_y0 up to tv_y1, and TopMetal1 from it down to the cap's
    middle and across."""
    h = TV1_SIZE / 2
    count = max(1, int((tv_y1 - tv_y0 - TV1_SIZE) / (TV1_SIZE + TV1_SPACE) + 1e-9) + 1)
    span = count * TV1_SIZE + (count - 1) * TV1_SPACE
    d.box(METAL5, top_x - h - TV1_M5, tv_y0 - TV1_M5, top_x + h + TV1_M5, tv_y0 + span + TV1_M5)
    for k in range(count):
        bottom = tv_y0 + k * (TV1_SIZE + TV1_SPACE)
        d.box(TOPVIA1, top_x - h, bottom, top_x + h, bottom + TV1_SIZE)
    x0, top = top_x - h - TV1_TM1, tv_y0 + span + TV1_TM1
    d.box(TOPMETAL1, x0, min(tv_y0 - TV1_TM1, mim_cy - TM1_W / 2), x0 + TM1_W, max(top, mim_cy + TM1_W / 2))
    d.box(TOPMETAL1, x0, mim_cy - TM1_W / 2, strap_x1, mim_cy + TM1_W / 2)
    return top


def draw_tee(layout, name, parts):
    """R1A and R1B on their sides with their mid heads side by side, TA and TB on the outer heads,
    R2 under the mid heads down to the VSS rail. A bridge cap sits over the T, a centre cap to its right."""
    found = _checked(name, parts)
    r1, r2, cap = found["R1A"], found["R2"], found["C1"]
    bridge = tuple(cap.nodes) == PLATES[0]
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)

    # KIT DEVICES
    r1a_cell = kit.pcell(layout, "rppd", w=_size(r1.w_um), l=_size(r1.l_um))
    r1b_cell = kit.pcell(layout, "rppd", w=_size(found["R1B"].w_um), l=_size(found["R1B"].l_um))
    r2_cell = kit.pcell(layout, "rppd", w=_size(r2.w_um), l=_size(r2.l_um))
    cap_cell = kit.pcell(layout, "cmim", w=_size(cap.w_um), l=_size(cap.l_um))
    tap_cell = kit.pcell(layout, "ptap1", w=_size(TAP_W), l="0.5u")
    w1, l1 = kit.um(r1.w_um), kit.um(r1.l_um)
    w2, l2 = kit.um(r2.w_um), kit.um(r2.l_um)
    cap_w, cap_l = kit.um(cap.w_um), kit.um(cap.l_um)
    plate_w, plate_h = cap_w + 2 * MIM_EDGE, cap_l + 2 * MIM_EDGE

    # FLOOR PLAN along x: TA head, R1A, mid heads, R1B, TB head, centred in the cell
    t_w = 2 * (EDGE + IMPLANT + l1 + HEAD) + HEAD_GAP
    width = max(t_w, w2 + 2 * (EDGE + SIDE_IMPLANT))
    if bridge:
        width = max(width, plate_w + 2 * EDGE)
    width = kit.um(width)
    xa = kit.um((width - t_w) / 2 + EDGE + IMPLANT)
    xb = kit.um(xa + l1 + 2 * HEAD + HEAD_GAP)
    ta_x0, ta_x1 = xa - HEAD, xa
    tb_x0, tb_x1 = xb + l1, xb + l1 + HEAD
    mid_x0, mid_x1 = xa + l1 + HEAD_METAL, xb - HEAD_METAL

    # along y: rail, R2 under the mid heads, the T
    y2 = RAIL_H + 0.3 + IMPLANT
    x2 = kit.um((mid_x0 + mid_x1 - w2) / 2)
    r2_right = x2 + w2 + SIDE_IMPLANT
    r2_top = y2 + l2 + HEAD_METAL + BUS_W
    t_y0 = kit.um(r2_top + ROW_GAP)
    t_y1 = t_y0 + w1
    rf_y = kit.um(t_y0 + w1 / 2)
    height = t_y1 + SIDE_IMPLANT

    # CAP
    if bridge:
        # over the T, reaching the TB head; the TA pad for the top plate sits on the TA head above it
        plate_x1 = max(xa + l1 + HEAD + HEAD_GAP / 2 + plate_w / 2, tb_x1)
        pad_h = TV1_SIZE + 2 * TV1_M5
        plate_y1 = kit.um(min(rf_y + plate_h / 2, t_y1 - 0.06 - pad_h - M5_SPACE))
        plate_x0, plate_y0 = kit.um(plate_x1 - plate_w), kit.um(plate_y1 - plate_h)
        mim_x0, mim_y0 = plate_x0 + MIM_EDGE, plate_y0 + MIM_EDGE
        d.place(cap_cell, mim_x0, mim_y0)
        d.box(METAL5, plate_x0, plate_y0, tb_x1, plate_y1)
        _strap(d, tb_x0, tb_x1, plate_y0, plate_y1, tb_x0 + HEAD_METAL, tb_x1, RISE)
        # The top plate's pad takes the whole TA head above the plate, since one cut per level put about
        # 46 ohm in series with a large bridge cap.
        pad_y0 = plate_y1 + M5_SPACE
        pad_y1 = kit.um(max(pad_y0 + pad_h, t_y1 - 0.06))
        _strap(d, ta_x0, ta_x1, pad_y0, pad_y1, ta_x0, xa - HEAD_METAL, RISE)
        top_x = kit.um(max(ta_x0 + HEAD / 2, TV1_TM1 + TV1_SIZE / 2))
        d.box(METAL5, top_x - TV1_SIZE / 2 - TV1_M5, pad_y0, top_x + TV1_SIZE / 2 + TV1_M5, pad_y1)
        d.via_row(VIA4, VIA4_SIZE, VIA4_SPACE, tb_x0 + HEAD_METAL + 0.01, plate_y0 + 0.06, tb_x1 - 0.01, plate_y1 - 0.06)
        d.via_row(VIA4, VIA4_SIZE, VIA4_SPACE, ta_x0 + 0.01, pad_y0 + 0.06, xa - HEAD_METAL - 0.01, pad_y1 - 0.06)
        # the PCell's own TopMetal1 over the MIM is 2 x 0.295 um narrower than the MIM, and below TM1.a
        # it must be covered whole
        strap_x1 = mim_x0 + cap_w / 2 if cap_l - 2 * CMIM_TM1_INSET >= TM1_W else mim_x0 + cap_w + 0.06
        mim_cy = mim_y0 + cap_l / 2
        height = max(height, _top_plate(d, top_x, pad_y0 + TV1_M5, pad_y1 - TV1_M5, strap_x1, mim_cy))
    else:
        # right of the T at its foot; the TB line passes above it to the edge
        plate_x0 = kit.um(tb_x1 + BUS_W + CAP_GAP)
        plate_y0 = t_y0
        mim_x0, mim_y0 = plate_x0 + MIM_EDGE, plate_y0 + MIM_EDGE
        d.place(cap_cell, mim_x0, mim_y0)
        rf_y = kit.um(max(rf_y, plate_y0 + plate_h + CAP_GAP + BUS_W / 2))
        mim_cy = mim_y0 + cap_l / 2
        top_x = kit.um((mid_x0 + mid_x1) / 2)
        tm1_y0, tm1_y1 = _stack(d, mid_x0, mim_cy - STACK_H / 2, mid_x1, mim_cy + STACK_H / 2, top_x)
        tm1_y0, tm1_y1 = min(tm1_y0, mim_cy - TM1_W / 2), max(tm1_y1, mim_cy + TM1_W / 2)
        strap_x1 = mim_x0 + cap_w / 2 if cap_l + 0.12 >= tm1_y1 - tm1_y0 else mim_x0 + cap_w + 0.06
        d.box(TOPMETAL1, top_x - TV1_SIZE / 2 - TV1_TM1, tm1_y0, strap_x1, tm1_y1)
        plate_x1 = plate_x0 + plate_w
        vss_x0 = max(plate_x1 - STACK_H, r2_right + CAP_GAP)
        d.box(METAL5, plate_x0, plate_y0, vss_x0 + STACK_H, plate_y0 + BUS_W)
        d.box(METAL5, vss_x0, 0, vss_x0 + STACK_H, plate_y0 + BUS_W)
        d.box(METAL2, vss_x0, 0, vss_x0 + STACK_H, RAIL_H)
        d.via_row(VIA1, VIA1_SIZE, VIA1_SPACE, vss_x0 + 0.06, 0.06, vss_x0 + STACK_H - 0.06, RAIL_H - 0.06)
        _stack(d, vss_x0, 0, vss_x0 + STACK_H, RAIL_H)
        width = kit.um(max(width, vss_x0 + STACK_H + EDGE, plate_x1 + EDGE))
        height = max(height, plate_y0 + plate_h)

    # RESISTORS: R270 lays the PCell's length along x
    d.place(r1a_cell, xa, t_y1, rotation=270)
    d.place(r1b_cell, xb, t_y1, rotation=270)
    # Each metal along a head adds its own fringe to the substrate, so short heads keep only the
    # PCell's Metal1. Metal1 alone would put about 0.9 ohm in series on a 29.5 um head, hence Metal2 there.
    line_y1 = max(t_y1, rf_y + BUS_W / 2)
    strap = (METAL2,) if w1 >= STRAP_FROM else ()
    for x0, x1, cut_x0, cut_x1 in ((ta_x0, ta_x1, ta_x0, xa - HEAD_METAL), (tb_x0, tb_x1, tb_x0 + HEAD_METAL, tb_x1)):
        if line_y1 > t_y1:
            d.box(METAL1, cut_x0, t_y1 - 0.02, cut_x1, line_y1)
        _strap(d, x0, x1, t_y0, line_y1, cut_x0, cut_x1, strap)
    height = max(height, line_y1)

    # R2: mid line along its far head, near head straight down into the rail
    d.place(r2_cell, x2, y2)
    _line(d, mid_x0, y2 + l2 + HEAD_METAL, mid_x1, t_y1)
    _line(d, min(x2 + 0.02, mid_x0), y2 + l2 + HEAD_METAL, max(x2 + w2 - 0.02, mid_x1), r2_top)
    d.box(METAL1, x2 + 0.02, 0, x2 + w2 - 0.02, y2 - HEAD_METAL)

    # PORT LINES from the edges to the outer heads
    _line(d, 0, rf_y - BUS_W / 2, xa - HEAD_METAL, rf_y + BUS_W / 2)
    _line(d, tb_x0 + HEAD_METAL, rf_y - BUS_W / 2, width, rf_y + BUS_W / 2)

    # SUBSTRATE TAP AND VSS RAIL
    # the tap sits on the rail under the T's left half, where nothing else reaches down
    d.place(tap_cell, EDGE, (RAIL_H - 0.5) / 2)
    d.box(METAL1, 0, 0, width, RAIL_H)

    # PORTS
    d.port("TA", METAL1, 0, rf_y - BUS_W / 2, 0.5, rf_y + BUS_W / 2)
    d.port("TB", METAL1, width - 0.5, rf_y - BUS_W / 2, width, rf_y + BUS_W / 2)
    d.port("VSS", METAL1, 0, 0, width, RAIL_H)
    return Composite(cell, width, kit.um(height + EDGE), isolboxes=[], rf_y={"TA": rf_y, "TB": rf_y})
