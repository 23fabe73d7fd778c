from dataclasses import dataclass

import klayout.db as db

from telstep.layout import kit
from telstep.layout.kit import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2,
                                TV1_M5, TV1_SIZE, TV1_SPACE, TV1_TM1, VIA1, VIA1_SIZE, VIA2, VIA2_SIZE, VIA3, VIA3_SIZE,
                                VIA4, VIA4_SIZE, Drawer)
from telstep.layout.switch import RAIL_H

IND = (27, 0)
IND_TEXT = (27, 25)

TURNS = {"inductor2": 1, "inductor3": 2}
PIN_METAL = {"inductor2": TOPMETAL2, "inductor3": TOPMETAL1}

# FLOOR PLAN, um
PIN_DROP = 1.0              # the PCell's pins reach this far below its keep-out
RAIL_GAP = 1.0              # lowest lead metal to the VSS rail
TAP_W = 2.0
TAP_L = 0.5

# TOPVIA2 RULES, um
TV2_SIZE = 0.9
TV2_SPACE = 1.06
TV2_ENCLOSURE = 0.5         # TopMetal1 and TopMetal2 alike
TM2_W = 2.0

# LEAD STACK, um
# A lead's resistance is mostly its cuts (9 ohm for each Via1 to Via4, 2.2 for TopVia1, 1.1 for
# TopVia2), and every ohm in series costs about 0.09 dB in the 50 ohm line, while a fF of pad
# costs the match far less. The stack therefore takes three columns and five rows of TopVia2
# (0.28 ohm in all, against 0.74 ohm for two by three), reaches out from the pin's inner edge, and
# is filled with cuts at the array spacing of V1.b1.
TV2_ROWS = 5
TV2_COLUMNS = 3
ARRAY_SPACE = 0.29
VIA_END = 0.05              # endcap enclosure, kept on every side
TM1_PAD_MIN = 2 * TV1_SIZE + TV1_SPACE + 2 * TV1_TM1
STACK_H = TV2_ROWS * TV2_SIZE + (TV2_ROWS - 1) * TV2_SPACE + 2 * TV2_ENCLOSURE
STACK_W = TV2_COLUMNS * TV2_SIZE + (TV2_COLUMNS - 1) * TV2_SPACE + 2 * TV2_ENCLOSURE
M5_INSET = TV1_TM1 - TV1_M5
LOWER = ((METAL2, VIA1, VIA1_SIZE), (METAL3, VIA2, VIA2_SIZE), (METAL4, VIA3, VIA3_SIZE), (METAL5, VIA4, VIA4_SIZE))


@dataclass(frozen=True)
class Lead:
    """A lead from a spiral pin to its pad, in um from the keep-out's bottom centre: down on
    TopMetal2 to jog_y, across to pad_x, down to the pad's via stack centred at (pad_x, pad_y),
    and a Metal1 tongue (x0, y0, x1, y1) from the pad to the neighbour's port."""
    pad_x: float
    pad_y: float
    jog_y: float
    tongue: tuple = ()
    jog_w: float = 0.0      # width of the jog across; 0 takes the trace's width

    def jog_width(self, trace_um):
        return self.jog_w or trace_um


@dataclass(frozen=True)
class LeadPlan:
    a: Lead
    z: Lead
    tap_x: float            # centre of the VSS rail and substrate tap, below the keep-out
    tap_y: float


@dataclass
class InductorCell:
    cell: object
    width: float
    height: float
    isolboxes: list
    ports: dict             # port name -> (metal, box)
    keepout: tuple          # the IND octagon's bounding box
    pins: dict              # PCell pin name -> box


def draw_inductor(layout, name, device, w_um, s_um, d_um, turns, spiral=True, plan=None):
    """One kit spiral with its pins led straight down to Metal1 pads A (from LA) and Z (from LB), and
    a short VSS rail with a substrate tap under them. inductor3's centre tap LC stays open."""
    if device not in TURNS:
        raise ValueError(f"{name}: no inductor device {device}; the kit has {', '.join(TURNS)}")
    if turns != TURNS[device]:
        raise ValueError(f"{name}: {device} is drawn with {TURNS[device]} turns, not {turns}")
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)

    # KIT DEVICES
    params = {"w": _size(w_um), "s": _size(s_um), "d": _size(d_um), "nr_r": turns}
    spiral_cell = layout.create_cell(device, "SG13_dev", params)
    if spiral_cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {device}")
    octagon = db.Region(spiral_cell.shapes(layout.layer(*IND))).bbox().to_dtype(layout.dbu)
    pin_metal = PIN_METAL[device]
    pins = _pins(layout, spiral_cell, device)
    tap_cell = kit.pcell(layout, "ptap1", w=_size(TAP_W), l=_size(TAP_L))

    # FLOOR PLAN: rail, gap, lead stacks, then the keep-out from the PCell's origin up
    origin_x = kit.um(-octagon.left)
    origin_y = kit.um(RAIL_H + RAIL_GAP + STACK_H + PIN_DROP)
    width = kit.um(octagon.width())
    height = kit.um(origin_y + octagon.top)
    keepout = (0.0, origin_y, width, height)
    pins = {pin: (kit.um(x0 + origin_x), kit.um(y0 + origin_y), kit.um(x1 + origin_x), kit.um(y1 + origin_y))
            for pin, (x0, y0, x1, y1) in pins.items()}

    # The variant is shared by every cell of the layout with the same sizes, so only an unused one goes.
    if spiral:
        d.place(spiral_cell, origin_x, origin_y)
    elif spiral_cell.parent_cells() == 0:
        layout.delete_cell(spiral_cell.cell_index())

    if plan is not None:
        return _planned(d, cell, width, height, keepout, pins, pin_metal, w_um, plan)

    # LEADS
    ports = {}
    top = origin_y - PIN_DROP
    width_of_stack = kit.um(max(w_um, STACK_W))
    for port, pin, outward in (("A", "LA", -1), ("Z", "LB", 1)):
        x0, _, x1, _ = pins[pin]
        inner = x1 if outward < 0 else x0
        ports[port] = (METAL1, _lead(d, kit.um(inner + outward * width_of_stack / 2), top, pin_metal, width_of_stack))

    # SUBSTRATE TAP AND VSS RAIL
    # The rail spans the leads only, so that switch cells can sit beside the leads under the keep-out.
    rail_x0 = ports["A"][1][0]
    rail_x1 = ports["Z"][1][2]
    d.place(tap_cell, kit.um(width / 2 - TAP_W / 2), (RAIL_H - TAP_L) / 2)
    ports["VSS"] = (METAL1, (rail_x0, 0, rail_x1, RAIL_H))

    for port, (metal, box) in ports.items():
        d.port(port, metal, *box)
    return InductorCell(cell=cell, width=width, height=height, isolboxes=[], ports=ports, keepout=keepout, pins=pins)


def _size(value):
    return f"{kit.um(value):g}u"


def _pins(layout, spiral_cell, device):
    """LA, LB and LC boxes in the PCell's coordinates: the pin shape under each IND text."""
    found = {}
    for shape in spiral_cell.shapes(layout.layer(*IND_TEXT)).each():
        if not shape.is_text():
            continue
        metal = TOPMETAL2 if shape.text_string == "LC" else PIN_METAL[device]
        pins = db.Region(spiral_cell.shapes(layout.layer(metal[0], kit.PIN_DATATYPE))).merged()
        for polygon in pins.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            if box.contains(db.DPoint(shape.dtext.x, shape.dtext.y)):
                found[shape.text_string] = (box.left, box.bottom, box.right, box.top)
    wanted = {"LA", "LB", "LC"} if device == "inductor3" else {"LA", "LB"}
    if set(found) != wanted:
        raise RuntimeError(f"{device} PCell gave pins {', '.join(sorted(found))}")
    return found


def _lead(d, x, top, pin_metal, width):
    """Via stack under one pin, hanging from its foot at top, down to a Metal1 pad; returns the pad."""
    bottom = top - STACK_H

    # TopMetal2 pins go down through columns of TopVia2 as wide as the pin allows
    if pin_metal == TOPMETAL2:
        stub = max(width, TM2_W)
        d.box(TOPMETAL2, x - stub / 2, bottom, x + stub / 2, top)
        d.via_row(TOPVIA2, TV2_SIZE, TV2_SPACE, x - stub / 2 + TV2_ENCLOSURE, bottom + TV2_ENCLOSURE,
                  x + stub / 2 - TV2_ENCLOSURE, top - TV2_ENCLOSURE)

    tm1 = d.box(TOPMETAL1, x - width / 2, bottom, x + width / 2, top)
    d.via_row(TOPVIA1, TV1_SIZE, TV1_SPACE, tm1.left + TV1_TM1, tm1.bottom + TV1_TM1, tm1.right - TV1_TM1,
              tm1.top - TV1_TM1)
    m5 = d.box(METAL5, tm1.left + M5_INSET, tm1.bottom + M5_INSET, tm1.right - M5_INSET, tm1.top - M5_INSET)

    pad = d.box(METAL1, m5.left, m5.bottom, m5.right, m5.top)
    for metal, via, size in LOWER:
        if metal != METAL5:
            d.box(metal, pad.left, pad.bottom, pad.right, pad.top)
        d.via_row(via, size, ARRAY_SPACE, pad.left + VIA_END, pad.bottom + VIA_END, pad.right - VIA_END,
                  pad.top - VIA_END)
    return (pad.left, pad.bottom, pad.right, pad.top)


def _planned(d, cell, width, height, keepout, pins, pin_metal, w_um, plan):
    """Leads laid out by the core's floor plan, each ending in a pad beside the port that it joins."""
    if pin_metal != TOPMETAL2:
        raise ValueError(f"{cell.name}: planned leads are drawn for inductor2 only")
    centre_x, bottom = (keepout[0] + keepout[2]) / 2, keepout[1]
    half = w_um / 2
    width_of_stack = kit.um(max(w_um, STACK_W))
    ports = {}
    for port, pin, lead in (("A", "LA", plan.a), ("Z", "LB", plan.z)):
        x0, y0, x1, _ = pins[pin]
        pin_x = (x0 + x1) / 2
        pad_x, pad_y, jog_y = centre_x + lead.pad_x, bottom + lead.pad_y, bottom + lead.jog_y
        across = lead.jog_width(w_um) / 2
        stack_top = pad_y + STACK_H / 2
        if not stack_top + across <= jog_y <= y0 - across:
            raise ValueError(f"{cell.name}: lead {port} jogs at {lead.jog_y:g} um, outside its pin and pad")
        d.box(TOPMETAL2, pin_x - half, jog_y - across, pin_x + half, y0 + 0.5)
        d.box(TOPMETAL2, min(pin_x - half, pad_x - across), jog_y - across, max(pin_x + half, pad_x + across),
              jog_y + across)
        # the drop into the stack is as wide as the stack, so no notch opens under the jog (TM2.b)
        d.box(TOPMETAL2, pad_x - width_of_stack / 2, stack_top - 0.5, pad_x + width_of_stack / 2, jog_y + across)
        pad = _lead(d, kit.um(pad_x), kit.um(stack_top), pin_metal, width_of_stack)
        if lead.tongue:
            tx0, ty0, tx1, ty1 = lead.tongue
            d.box(METAL1, centre_x + tx0, bottom + ty0, centre_x + tx1, bottom + ty1)
        ports[port] = (METAL1, pad)

    # SUBSTRATE TAP AND VSS RAIL
    rail_x, rail_y = centre_x + plan.tap_x, bottom + plan.tap_y
    tap_cell = kit.pcell(d.layout, "ptap1", w=_size(TAP_W), l=_size(TAP_L))
    d.place(tap_cell, kit.um(rail_x - TAP_W / 2), kit.um(rail_y - TAP_L / 2))
    rail = d.box(METAL1, rail_x - TAP_W / 2 - 0.5, rail_y - RAIL_H / 2, rail_x + TAP_W / 2 + 0.5, rail_y + RAIL_H / 2)
    ports["VSS"] = (METAL1, (rail.left, rail.bottom, rail.right, rail.top))

    for port, (metal, box) in ports.items():
        d.port(port, metal, *box)
    bbox = cell.dbbox()
    return InductorCell(cell=cell, width=bbox.width(), height=bbox.height(), isolboxes=[], ports=ports,
                        keepout=keepout, pins=pins)
